* Kohtune varactor, three MIM-coupled nMOS gate groups per tank node with staggered gate bias
.subckt varactor tankp tankn vtune vdd vss

* gate bias divider
* Taps at 0.74, 0.58 and 0.42 vdd put the three C-V steps near vtune 0.68, 0.46 and 0.26 V, so
* the sum tunes from 0.1 to about 0.85 V without one steep step. The top tap leaves gate to
* substrate near 1.55 V with 0.45 V of tank swing at ff, under the 1.6 V limit.
XRDIV1 vdd bias_high vss rppd w=4u l=15.16u b=0 $ 1.00 kohm, 3.85 kohm in all for 390 uA at 1.50 V to keep the shared divider noise low
XRDIV2 bias_high bias_middle vss rppd w=4u l=9.23u b=0 $ 616 ohm, 0.16 vdd between taps
XRDIV3 bias_middle bias_low vss rppd w=4u l=9.23u b=0 $ 616 ohm
XRDIV4 bias_low vss vss rppd w=4u l=24.68u b=0 $ 1.62 kohm, bottom tap at 0.42 vdd

* The LV nMOS sits in the grounded p-substrate and has no n-well form, so each group tunes
* between inversion (low vtune) and depletion (high vtune). The gates use the kit's standard
* model form (rfmode=0) because the RF form's NQS channel makes the macro transients about five
* times slower. That form leaves out the channel loss and reads the Q high.

* high group, step near vtune 0.68 V
XCP_HIGH tankp gatep_high cap_cmim w=13u l=13u $ 254 fF, 4.7 times the depleted gate C keeps most of the 3:1 gate ratio
XCN_HIGH tankn gaten_high cap_cmim w=13u l=13u
XRFP_HIGH gatep_high bias_high vss rppd w=1u l=15.3u b=0 $ 4 kohm, upper end of the feed range because the feeds set the varactor Q
XRFN_HIGH gaten_high bias_high vss rppd w=1u l=15.3u b=0
XMP_HIGH vtune gatep_high vtune vss sg13_lv_nmos w=54u l=0.25u ng=18 $ 18 x 3u/0.25u, L=0.25u gives a 3:1 gate C-V ratio where 0.18u gives only 2.4:1
XMN_HIGH vtune gaten_high vtune vss sg13_lv_nmos w=54u l=0.25u ng=18

* middle group, step near vtune 0.46 V
XCP_MIDDLE tankp gatep_middle cap_cmim w=15.6u l=15.6u $ 365 fF, 10 times the depleted gate C for more swing per finger in this smaller group
XCN_MIDDLE tankn gaten_middle cap_cmim w=15.6u l=15.6u
XRFP_MIDDLE gatep_middle bias_middle vss rppd w=1u l=15.3u b=0 $ 4 kohm
XRFN_MIDDLE gaten_middle bias_middle vss rppd w=1u l=15.3u b=0
XMP_MIDDLE vtune gatep_middle vtune vss sg13_lv_nmos w=36u l=0.25u ng=12 $ 12 x 3u/0.25u, fewer fingers because both neighbour steps overlap this one
XMN_MIDDLE vtune gaten_middle vtune vss sg13_lv_nmos w=36u l=0.25u ng=12

* low group, step near vtune 0.26 V
XCP_LOW tankp gatep_low cap_cmim w=12.25u l=12.25u $ 225 fF, 4.7 times the depleted gate C
XCN_LOW tankn gaten_low cap_cmim w=12.25u l=12.25u
XRFP_LOW gatep_low bias_low vss rppd w=1u l=15.3u b=0 $ 4 kohm
XRFN_LOW gaten_low bias_low vss rppd w=1u l=15.3u b=0
XMP_LOW vtune gatep_low vtune vss sg13_lv_nmos w=48u l=0.25u ng=16 $ 16 x 3u/0.25u
XMN_LOW vtune gaten_low vtune vss sg13_lv_nmos w=48u l=0.25u ng=16

.ends varactor
