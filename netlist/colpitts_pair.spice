* Differential common-collector Colpitts pair
.subckt colpitts_pair tankp tankn emitp emitn vdd vss

* Nx = 8 keeps re near 3.6 ohm and rb near 15 ohm at about 2 mA a side
XQ1 vdd tankp emitp vss npn13G2 Nx=8
XQ2 vdd tankn emitn vss npn13G2 Nx=8

* C1 base to emitter, n = C2/(C1 + C2) = 0.4 with the HBT's own Cbe counted in C1. The series
* value of about 0.35 pF centres the band plan between the ss top and the ff bottom.
XC1P tankp emitp cap_cmim w=23.2u l=23.2u
XC1N tankn emitn cap_cmim w=23.2u l=23.2u

* One C2 between the emitters, about 2 x 0.25 pF per half for the differential mode only,
* so that the common mode sees no Colpitts feedback
XC2 emitp emitn cap_cmim w=12.75u l=12.75u
.ends colpitts_pair
