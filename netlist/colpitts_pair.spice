* Differential common-collector Colpitts pair
.subckt colpitts_pair tankp tankn emitp emitn vdd vss

* Nx = 8 keeps re near 3.6 ohm and rb near 15 ohm at about 2 mA a side
XQ1 vdd tankp emitp vss npn13G2 Nx=8
XQ2 vdd tankn emitn vss npn13G2 Nx=8

* C1 base to emitter, n = C2/(C1 + C2) near 0.6 with the HBT's own Cbe counted in C1
XC1P tankp emitp cap_cmim w=19.4u l=19.4u
XC1N tankn emitn cap_cmim w=19.4u l=19.4u

* One C2 between the emitters, 2 x C2 per half for the differential mode only,
* so that the common mode sees no Colpitts feedback
XC2 emitp emitn cap_cmim w=17.55u l=17.55u
.ends colpitts_pair
