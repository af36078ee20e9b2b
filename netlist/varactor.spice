* Kohtune varactor, three MIM-coupled nMOS gate groups per tank node on a ground-referred bias
.subckt varactor tankp tankn vtune ref vdd vss

* bias current
* The sink is degenerated, so its current is the difference of two gate voltages over an rhigh
* resistor, near 0.5 uA, and the pMOS mirror doubles it into the string. The taps are that
* current times rhigh, a ratio of two rhigh resistors times that difference, so they follow
* neither vdd nor the resistor corner. They rise with temperature, which offsets part of the
* tank's drift. The currents are small because they flow in standby too.
XMsink mirror ref sink vss sg13_lv_nmos w=4u l=0.2u
XRSINK sink vss vss rhigh w=0.5u l=100u b=0 $ 324 kohm
XMpd mirror mirror vdd vdd sg13_lv_pmos w=4u l=2u
XMpo bias_high mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* string, taps near 1.15, 0.90 and 0.66 V at tt
XRS_TOP bias_high bias_middle vss rhigh w=0.5u l=74u b=0 $ 240 kohm
XRS_MIDDLE bias_middle bias_low vss rhigh w=0.5u l=73u b=0
XRS_LOW bias_low vss vss rhigh w=0.5u l=197u b=0 $ 640 kohm
XCS_TOP bias_high vss cap_cmim w=36.5u l=36.5u $ 2 pF, takes the mirror's noise current off the string

* tap filters
* 1 Mohm and 10 pF, about 16 kHz. At 1 MHz the filter resistor's own noise, not the string's,
* is what is left, and it stays under the feed resistors'.
XRF_HIGH bias_high quiet_high vss rhigh w=0.5u l=368u b=0
XCF_HIGH quiet_high vss cap_cmim w=81.6u l=81.6u
XRF_MIDDLE bias_middle quiet_middle vss rhigh w=0.5u l=368u b=0
XCF_MIDDLE quiet_middle vss cap_cmim w=81.6u l=81.6u
XRF_LOW bias_low quiet_low vss rhigh w=0.5u l=368u b=0
XCF_LOW quiet_low vss cap_cmim w=81.6u l=81.6u

* The LV nMOS sits in the grounded p-substrate and has no n-well form, so each group tunes
* between inversion (low vtune) and depletion (high vtune). The gates use the kit's standard
* model form (rfmode=0) because the RF form's NQS channel makes the macro transients about five
* times slower.

* high group
XCP_HIGH tankp gatep_high cap_cmim w=13u l=13u
XCN_HIGH tankn gaten_high cap_cmim w=13u l=13u
XRFP_HIGH gatep_high quiet_high vss rppd w=1u l=5.5u b=0 $ 1.5 kohm, feeds set both the gate noise and the varactor Q
XRFN_HIGH gaten_high quiet_high vss rppd w=1u l=5.5u b=0
XMP_HIGH vtune gatep_high vtune vss sg13_lv_nmos w=45u l=0.25u ng=15
XMN_HIGH vtune gaten_high vtune vss sg13_lv_nmos w=45u l=0.25u ng=15

* middle group
XCP_MIDDLE tankp gatep_middle cap_cmim w=15.6u l=15.6u
XCN_MIDDLE tankn gaten_middle cap_cmim w=15.6u l=15.6u
XRFP_MIDDLE gatep_middle quiet_middle vss rppd w=1u l=5.5u b=0
XRFN_MIDDLE gaten_middle quiet_middle vss rppd w=1u l=5.5u b=0
XMP_MIDDLE vtune gatep_middle vtune vss sg13_lv_nmos w=30u l=0.25u ng=10
XMN_MIDDLE vtune gaten_middle vtune vss sg13_lv_nmos w=30u l=0.25u ng=10

* low group
XCP_LOW tankp gatep_low cap_cmim w=12.25u l=12.25u
XCN_LOW tankn gaten_low cap_cmim w=12.25u l=12.25u
XRFP_LOW gatep_low quiet_low vss rppd w=1u l=5.5u b=0
XRFN_LOW gaten_low quiet_low vss rppd w=1u l=5.5u b=0
XMP_LOW vtune gatep_low vtune vss sg13_lv_nmos w=39u l=0.25u ng=13
XMN_LOW vtune gaten_low vtune vss sg13_lv_nmos w=39u l=0.25u ng=13

.ends varactor
