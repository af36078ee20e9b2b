* Kohtune varactor, four MIM-coupled nMOS gate groups per tank node on a ground-referred bias
* The gate and filtered bias nets are ports, so that testbenches reach them by one name in
* the schematic and in the extracted core.
.subckt varactor tankp tankn vtune ref cascode en vdd vss
+ gatep_top gaten_top gatep_high gaten_high gatep_middle gaten_middle gatep_low gaten_low
+ quiet_top quiet_high quiet_middle quiet_low

* bias current
* The sink is degenerated, so its current is the difference of two gate voltages over an rhigh
* resistor, near 0.33 uA, and the pMOS mirror copies it into the string. The taps are that
* current times rhigh, a ratio of two rhigh resistors times that difference, so they do not
* follow the resistor corner. At 4/0.5 um the sink's gate voltage falls with temperature as the
* reference's does, so the taps stay within 10 mV from 0 to 85 C and the top gate does not climb
* toward its oxide limit at ff. The sink is cascoded from the reference stack and the mirror has
* long channels, because every 10 mV on the taps moves the tank by 10 to 15 MHz and vdd must
* not. The currents are small because they flow in standby too.
XMcascode mirror cascode drain vss sg13_lv_nmos w=8u l=1u
XMsink drain ref sink vss sg13_lv_nmos w=4u l=0.5u
XRSINK sink vss vss rhigh w=0.5u l=163u b=0 $ 530 kohm
XMpd mirror mirror vdd vdd sg13_lv_pmos w=12u l=6u ng=2
XMpo bias_top mirror vdd vdd sg13_lv_pmos w=12u l=6u ng=2

* string, taps near 1.06 (top), 1.01 (middle), 0.82 (high) and 0.62 V (low) at tt
XRS_TOP bias_top bias_middle vss rhigh w=0.5u l=36.5u b=0 $ 125 kohm
XRS_MIDDLE bias_middle bias_high vss rhigh w=0.5u l=145u b=0
XRS_HIGH bias_high bias_low vss rhigh w=0.5u l=145u b=0
XRS_LOW bias_low vss vss rhigh w=0.5u l=471u b=0 $ 1.6 Mohm
XCS_TOP bias_top vss cap_cmim w=57.7u l=57.7u $ 5 pF, takes the mirror's noise current off the string

* tap filters
* 1 Mohm and 12 pF, about 13 kHz. At 1 MHz the filter resistor's own noise, not the string's,
* is what is left, and it stays under the feed resistors'. The gates leak up to about 30 nA at
* ff and 85 C, which drops about 30 mV here, so the filter resistor cannot be much larger.
XRF_TOP bias_top quiet_top vss rhigh w=0.5u l=368u b=0
XCF_TOP quiet_top vss cap_cmim w=89.4u l=89.4u
XRF_HIGH bias_high quiet_high vss rhigh w=0.5u l=368u b=0
XCF_HIGH quiet_high vss cap_cmim w=89.4u l=89.4u
XRF_MIDDLE bias_middle quiet_middle vss rhigh w=0.5u l=368u b=0
XCF_MIDDLE quiet_middle vss cap_cmim w=89.4u l=89.4u
XRF_LOW bias_low quiet_low vss rhigh w=0.5u l=368u b=0
XCF_LOW quiet_low vss cap_cmim w=89.4u l=89.4u

* shifted tuning input
* A gate can sit at most about 1.3 V above ground before the swing takes it past the oxide limit,
* and the channel with its source at vtune only inverts up to vtune = gate - Vth(vtune), so no group
* on vtune itself tunes above about 1.0 V. The top and high groups' channels sit instead on vshift, a
* follower's copy of vtune one Vgs lower, so their C-V lies over the top half of the input. The node is a
* virtual ground for the differential swing and the bypass takes the common-mode harmonics; 1/gm
* and the bypass put its pole near 100 MHz, far above any loop bandwidth.
XMfollow vdd vtune vshift vss sg13_lv_nmos w=4u l=2u
XRfollow vshift follow_foot vss rhigh w=0.5u l=8u b=0 $ 20 kohm, 20 to 40 uA over the top half of vtune
XMfollow_en follow_foot en vss vss sg13_lv_nmos w=2u l=0.13u

* With en low a keeper holds the follower near its running level. Left floating, vshift rose
* under the gates' leakage, and the tap filters then had to follow the leakage change at en with
* their 12 us time constant. On the reference's gate at 1/700 of its W/L it sinks at most about
* 0.3 uA, and near 0 V it is about 100 kohm.
XMfollow_keep follow_foot ref vss vss sg13_lv_nmos w=0.15u l=2u
XCshift vshift vss cap_cmim w=25.8u l=25.8u $ 1 pF

* The LV nMOS sits in the grounded p-substrate and has no n-well form, so each group tunes
* between inversion (low vtune) and depletion (high vtune). Four groups on taps 0.16 to 0.22 V apart
* overlap, so the gain at any tuning point is shared and the feeds' noise adds in power. The
* gates use the kit's standard model form (rfmode=0) because the RF form's NQS channel makes the
* macro transients about five times slower. Each group is split into two or three equal
* instances, one PCell each in the layout, because the RF form puts a fixed gate resistance on
* every instance.

* top group, on the shifted input
XCP_TOP tankp gatep_top cap_cmim w=14.48u l=14.48u
XCN_TOP tankn gaten_top cap_cmim w=14.48u l=14.48u
XRFP_TOP gatep_top quiet_top vss rppd w=1u l=5.67u b=0 $ 1.5 kohm, feeds set both the gate noise and the varactor Q
XRFN_TOP gaten_top quiet_top vss rppd w=1u l=5.67u b=0
XMP_TOP1 vshift gatep_top vshift vss sg13_lv_nmos w=15.6u l=0.25u ng=4
XMP_TOP2 vshift gatep_top vshift vss sg13_lv_nmos w=15.6u l=0.25u ng=4
XMP_TOP3 vshift gatep_top vshift vss sg13_lv_nmos w=15.6u l=0.25u ng=4
XMN_TOP1 vshift gaten_top vshift vss sg13_lv_nmos w=15.6u l=0.25u ng=4
XMN_TOP2 vshift gaten_top vshift vss sg13_lv_nmos w=15.6u l=0.25u ng=4
XMN_TOP3 vshift gaten_top vshift vss sg13_lv_nmos w=15.6u l=0.25u ng=4

* high group, on the shifted input
XCP_HIGH tankp gatep_high cap_cmim w=13.84u l=13.84u
XCN_HIGH tankn gaten_high cap_cmim w=13.84u l=13.84u
XRFP_HIGH gatep_high quiet_high vss rppd w=1u l=5.67u b=0
XRFN_HIGH gaten_high quiet_high vss rppd w=1u l=5.67u b=0
XMP_HIGH1 vshift gatep_high vshift vss sg13_lv_nmos w=19.5u l=0.25u ng=5
XMP_HIGH2 vshift gatep_high vshift vss sg13_lv_nmos w=19.5u l=0.25u ng=5
XMN_HIGH1 vshift gaten_high vshift vss sg13_lv_nmos w=19.5u l=0.25u ng=5
XMN_HIGH2 vshift gaten_high vshift vss sg13_lv_nmos w=19.5u l=0.25u ng=5

* middle group
XCP_MIDDLE tankp gatep_middle cap_cmim w=13.84u l=13.84u
XCN_MIDDLE tankn gaten_middle cap_cmim w=13.84u l=13.84u
XRFP_MIDDLE gatep_middle quiet_middle vss rppd w=1u l=5.67u b=0
XRFN_MIDDLE gaten_middle quiet_middle vss rppd w=1u l=5.67u b=0
XMP_MIDDLE1 vtune gatep_middle vtune vss sg13_lv_nmos w=11.7u l=0.25u ng=3
XMP_MIDDLE2 vtune gatep_middle vtune vss sg13_lv_nmos w=11.7u l=0.25u ng=3
XMP_MIDDLE3 vtune gatep_middle vtune vss sg13_lv_nmos w=11.7u l=0.25u ng=3
XMN_MIDDLE1 vtune gaten_middle vtune vss sg13_lv_nmos w=11.7u l=0.25u ng=3
XMN_MIDDLE2 vtune gaten_middle vtune vss sg13_lv_nmos w=11.7u l=0.25u ng=3
XMN_MIDDLE3 vtune gaten_middle vtune vss sg13_lv_nmos w=11.7u l=0.25u ng=3

* low group
XCP_LOW tankp gatep_low cap_cmim w=12.76u l=12.76u
XCN_LOW tankn gaten_low cap_cmim w=12.76u l=12.76u
XRFP_LOW gatep_low quiet_low vss rppd w=1u l=5.67u b=0
XRFN_LOW gaten_low quiet_low vss rppd w=1u l=5.67u b=0
XMP_LOW1 vtune gatep_low vtune vss sg13_lv_nmos w=19.5u l=0.25u ng=5
XMP_LOW2 vtune gatep_low vtune vss sg13_lv_nmos w=19.5u l=0.25u ng=5
XMN_LOW1 vtune gaten_low vtune vss sg13_lv_nmos w=19.5u l=0.25u ng=5
XMN_LOW2 vtune gaten_low vtune vss sg13_lv_nmos w=19.5u l=0.25u ng=5

.ends varactor
