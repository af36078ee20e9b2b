* Kohtune varactor, three MIM-coupled nMOS gate groups per tank node on a ground-referred bias
.subckt varactor tankp tankn vtune ref vdd vss

* bias current
* The sink is degenerated, so its current is the difference of two gate voltages over an rppd
* resistor, near 2.8 uA. The taps are that current times rppd, so they follow neither vdd nor the
* resistor corner, and they rise with temperature, which offsets part of the tank's drift.
XMsink mirror ref sink vss sg13_lv_nmos w=4u l=0.2u
XRSINK sink vss vss rppd w=0.5u l=80u b=0 $ 41 kohm
XMpd mirror mirror vdd vdd sg13_lv_pmos w=4u l=2u
XMpo bias_high mirror vdd vdd sg13_lv_pmos w=4u l=2u

* string, taps near 1.22, 0.90 and 0.58 V at tt
XRS_TOP bias_high bias_middle vss rppd w=0.5u l=221u b=0 $ 114 kohm
XRS_MIDDLE bias_middle bias_low vss rppd w=0.5u l=221u b=0 $ 114 kohm
XRS_LOW bias_low vss vss rppd w=0.5u l=400u b=0 $ 206 kohm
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
XRFP_HIGH gatep_high quiet_high vss rppd w=1u l=3.6u b=0 $ 1 kohm, feeds set both the gate noise and the varactor Q
XRFN_HIGH gaten_high quiet_high vss rppd w=1u l=3.6u b=0
XMP_HIGH vtune gatep_high vtune vss sg13_lv_nmos w=54u l=0.25u ng=18
XMN_HIGH vtune gaten_high vtune vss sg13_lv_nmos w=54u l=0.25u ng=18

* middle group
XCP_MIDDLE tankp gatep_middle cap_cmim w=15.6u l=15.6u
XCN_MIDDLE tankn gaten_middle cap_cmim w=15.6u l=15.6u
XRFP_MIDDLE gatep_middle quiet_middle vss rppd w=1u l=3.6u b=0
XRFN_MIDDLE gaten_middle quiet_middle vss rppd w=1u l=3.6u b=0
XMP_MIDDLE vtune gatep_middle vtune vss sg13_lv_nmos w=36u l=0.25u ng=12
XMN_MIDDLE vtune gaten_middle vtune vss sg13_lv_nmos w=36u l=0.25u ng=12

* low group
XCP_LOW tankp gatep_low cap_cmim w=12.25u l=12.25u
XCN_LOW tankn gaten_low cap_cmim w=12.25u l=12.25u
XRFP_LOW gatep_low quiet_low vss rppd w=1u l=3.6u b=0
XRFN_LOW gaten_low quiet_low vss rppd w=1u l=3.6u b=0
XMP_LOW vtune gatep_low vtune vss sg13_lv_nmos w=48u l=0.25u ng=16
XMN_LOW vtune gaten_low vtune vss sg13_lv_nmos w=48u l=0.25u ng=16

.ends varactor
