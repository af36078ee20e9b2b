* Kohtune drawn core: Colpitts pair, varactor, band switch, tail mirror, level shifters
.include colpitts_pair.spice
.include varactor.spice
.include band_switch.spice
.include tail_mirror.spice
.include level_shift.spice

.subckt vco_core tankp tankn ct outp outn vtune band en iref vdd vddd vss

* Oscillator
XPAIR tankp tankn emitp emitn vdd vss colpitts_pair
XVAR tankp tankn vtune vdd vss varactor

* Band 0 switches the capacitors in, so the switch gate is the shifted band's complement
XBAND tankp tankn band_on band_off vss band_switch
XSHIFTBAND band band_off band_on vddd vdd vss level_shift

* Bias: core tails on the emitters, buffer tails on outp and outn
XSHIFTEN en en_hv en_hvb vddd vdd vss level_shift
XMIRROR iref en_hv en_hvb emitp emitn outp outn vdd vss tail_mirror

* Centre-tap damping for the common mode, carries only base current
XRCM ct vdd vss rppd w=10u l=1.6u b=0
.ends vco_core
