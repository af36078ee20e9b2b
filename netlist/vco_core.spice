* Kohtune drawn core: Colpitts pair, varactor with its bias, two band-switch cells, tail mirror, centre tap
.include colpitts_pair.spice
.include varactor.spice
.include band_switch.spice
.include tail_mirror.spice

.subckt vco_core tankp tankn ct vtune a_on a_off b_on b_off en_hv en_hvb iref outp outn vdd vss

* oscillator
XPAIR tankp tankn emitp emitn vdd vss colpitts_pair
XVAR tankp tankn vtune ref iref en_hv vdd vss
+ gatep_top gaten_top gatep_high gaten_high gatep_middle gaten_middle gatep_low gaten_low
+ quiet_top quiet_high quiet_middle quiet_low varactor
* two equal band-switch cells in thermometer order: A in for band 0, B for bands 0 and 1
XBANDA tankp tankn a_on a_off en_hv vss band_switch
XBANDB tankp tankn b_on b_off en_hv vss band_switch

* core tails on the emitters, buffer tails on outp and outn
XMIRROR iref ref en_hv en_hvb emitp emitn outp outn ctbias vdd vss tail_mirror

* centre tap
* The 50 ohm damps the common mode into a bypassed node. The mirror's 200 uA through XRDROP
* holds the tank's DC level below the collectors, so the bases do not forward-bias their
* collector junctions at the top of the swing.
XRCM ct ctbias vss rppd w=10u l=1.6u b=0
XRDROP vdd ctbias vss rppd w=4u l=4.8u b=0 $ about 330 ohm
XCCT ctbias vss cap_cmim w=36u l=36u $ 1.9 pF
.ends vco_core
