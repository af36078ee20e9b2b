* Kohtune varactor, four MIM-coupled nMOS gate groups per tank node on a ground-referred bias
* The gate and filtered bias nets are ports, so that testbenches reach them by one name in
* the schematic and in the extracted core.
.subckt varactor tankp tankn vtune ref cascode vdd vss
+ gatep_top gaten_top gatep_high gaten_high gatep_middle gaten_middle gatep_low gaten_low
+ quiet_top quiet_high quiet_middle quiet_low

* bias current
* The sink is degenerated, so its current is the difference of two gate voltages over an rhigh
* resistor, near 0.37 uA, and the pMOS mirror copies it into the string. The taps are that
* current times rhigh, a ratio of two rhigh resistors times that difference, so they do not
* follow the resistor corner. The short sink makes the difference rise with temperature, which
* offsets part of the tank's drift. The sink is cascoded from the reference stack and the
* mirror has long channels, because every 10 mV on the taps moves the tank by 10
* to 15 MHz and vdd must not. The currents are small because they flow in standby too.
XMcascode mirror cascode drain vss sg13_lv_nmos w=8u l=1u
XMsink drain ref sink vss sg13_lv_nmos w=8u l=0.2u ng=2
XRSINK sink vss vss rhigh w=0.5u l=150u b=0 $ 490 kohm
XMpd mirror mirror vdd vdd sg13_lv_pmos w=12u l=6u ng=2
XMpo bias_top mirror vdd vdd sg13_lv_pmos w=12u l=6u ng=2

* string, taps near 1.24, 1.02, 0.86 and 0.69 V at tt
XRS_TOP bias_top bias_high vss rhigh w=0.5u l=159u b=0 $ 520 kohm
XRS_HIGH bias_high bias_middle vss rhigh w=0.5u l=144u b=0
XRS_MIDDLE bias_middle bias_low vss rhigh w=0.5u l=146u b=0
XRS_LOW bias_low vss vss rhigh w=0.5u l=592u b=0 $ 1.9 Mohm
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

* The LV nMOS sits in the grounded p-substrate and has no n-well form, so each group tunes
* between inversion (low vtune) and depletion (high vtune). Four groups on taps 0.16 to 0.22 V apart
* overlap, so the gain at any tuning point is shared and the feeds' noise adds in power. The
* gates use the kit's standard model form (rfmode=0) because the RF form's NQS channel makes the
* macro transients about five times slower. Each group is split into two or three equal
* instances, one PCell each in the layout, because the RF form puts a fixed gate resistance on
* every instance.

* top group
XCP_TOP tankp gatep_top cap_cmim w=12.65u l=12.65u
XCN_TOP tankn gaten_top cap_cmim w=12.65u l=12.65u
XRFP_TOP gatep_top quiet_top vss rppd w=1u l=7.5u b=0 $ 2 kohm, feeds set both the gate noise and the varactor Q
XRFN_TOP gaten_top quiet_top vss rppd w=1u l=7.5u b=0
XMP_TOP1 vtune gatep_top vtune vss sg13_lv_nmos w=12u l=0.25u ng=4
XMP_TOP2 vtune gatep_top vtune vss sg13_lv_nmos w=12u l=0.25u ng=4
XMP_TOP3 vtune gatep_top vtune vss sg13_lv_nmos w=12u l=0.25u ng=4
XMN_TOP1 vtune gaten_top vtune vss sg13_lv_nmos w=12u l=0.25u ng=4
XMN_TOP2 vtune gaten_top vtune vss sg13_lv_nmos w=12u l=0.25u ng=4
XMN_TOP3 vtune gaten_top vtune vss sg13_lv_nmos w=12u l=0.25u ng=4

* high group
XCP_HIGH tankp gatep_high cap_cmim w=12.1u l=12.1u
XCN_HIGH tankn gaten_high cap_cmim w=12.1u l=12.1u
XRFP_HIGH gatep_high quiet_high vss rppd w=1u l=7.5u b=0
XRFN_HIGH gaten_high quiet_high vss rppd w=1u l=7.5u b=0
XMP_HIGH1 vtune gatep_high vtune vss sg13_lv_nmos w=15u l=0.25u ng=5
XMP_HIGH2 vtune gatep_high vtune vss sg13_lv_nmos w=15u l=0.25u ng=5
XMN_HIGH1 vtune gaten_high vtune vss sg13_lv_nmos w=15u l=0.25u ng=5
XMN_HIGH2 vtune gaten_high vtune vss sg13_lv_nmos w=15u l=0.25u ng=5

* middle group
XCP_MIDDLE tankp gatep_middle cap_cmim w=12.1u l=12.1u
XCN_MIDDLE tankn gaten_middle cap_cmim w=12.1u l=12.1u
XRFP_MIDDLE gatep_middle quiet_middle vss rppd w=1u l=7.5u b=0
XRFN_MIDDLE gaten_middle quiet_middle vss rppd w=1u l=7.5u b=0
XMP_MIDDLE1 vtune gatep_middle vtune vss sg13_lv_nmos w=9u l=0.25u ng=3
XMP_MIDDLE2 vtune gatep_middle vtune vss sg13_lv_nmos w=9u l=0.25u ng=3
XMP_MIDDLE3 vtune gatep_middle vtune vss sg13_lv_nmos w=9u l=0.25u ng=3
XMN_MIDDLE1 vtune gaten_middle vtune vss sg13_lv_nmos w=9u l=0.25u ng=3
XMN_MIDDLE2 vtune gaten_middle vtune vss sg13_lv_nmos w=9u l=0.25u ng=3
XMN_MIDDLE3 vtune gaten_middle vtune vss sg13_lv_nmos w=9u l=0.25u ng=3

* low group
XCP_LOW tankp gatep_low cap_cmim w=11.15u l=11.15u
XCN_LOW tankn gaten_low cap_cmim w=11.15u l=11.15u
XRFP_LOW gatep_low quiet_low vss rppd w=1u l=7.5u b=0
XRFN_LOW gaten_low quiet_low vss rppd w=1u l=7.5u b=0
XMP_LOW1 vtune gatep_low vtune vss sg13_lv_nmos w=15u l=0.25u ng=5
XMP_LOW2 vtune gatep_low vtune vss sg13_lv_nmos w=15u l=0.25u ng=5
XMN_LOW1 vtune gaten_low vtune vss sg13_lv_nmos w=15u l=0.25u ng=5
XMN_LOW2 vtune gaten_low vtune vss sg13_lv_nmos w=15u l=0.25u ng=5

.ends varactor
