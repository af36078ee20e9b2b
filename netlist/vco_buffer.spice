* Kohtune output buffer: npn13G2 emitter followers from the tank to the divider input
.subckt vco_buffer tankp tankn outp outn vdd vss

* The 1 mA tails come from the tail mirror's bufp and bufn outputs outside this block.
XQp vdd tankp outp vss npn13G2 Nx=1    ; 1 mA is near peak fT for one emitter, least load on the tank
XQn vdd tankn outn vss npn13G2 Nx=1

.ends vco_buffer
