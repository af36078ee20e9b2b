* Kohtune VCO macro, top level with estimated wire loads
* band1 and band0 are the two bits of the band code band[1:0]: 0 low, 1 middle, 2 and 3 high.
.subckt kohtune_vco vdd vss vddd en band0 band1 vtune iref outp outn
XCTRL en band0 band1 en_hv en_hvb a_on a_off b_on b_off vddd vdd vss vco_controls
XCORE tankp tankn ct vtune a_on a_off b_on b_off en_hv en_hvb iref outp outn vdd vss vco_core
XCOIL tankp tankn ct vss tank_inductor
XBUF tankp tankn outp outn vdd vss vco_buffer
XWIRE tankp tankn ct outp outn vtune iref vss kohtune_wires
.ends kohtune_vco

* Wire loads, estimated until the core is drawn: coil leads, buffer feed, output route, pins
.subckt kohtune_wires tankp tankn ct outp outn vtune iref vss
XWTP tankp vss cparasitic c=12f
XWTN tankn vss cparasitic c=12f
XWCT ct vss cparasitic c=5f
XWOP outp vss cparasitic c=10f
XWON outn vss cparasitic c=10f
XWVT vtune vss cparasitic c=20f
XWIR iref vss cparasitic c=20f
.ends kohtune_wires
