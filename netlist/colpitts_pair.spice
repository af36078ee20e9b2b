* Differential common-collector Colpitts pair
.subckt colpitts_pair tankp tankn emitp emitn vdd vss

* Nx = 10 keeps re near 3 ohm and rb near 12 ohm at about 3.3 mA a side
XQ1 vdd tankp emitp vss npn13G2 Nx=10
XQ2 vdd tankn emitn vss npn13G2 Nx=10

* C1 base to emitter, n = C2/(C1 + C2) near 0.40 with the HBT's own Cbe counted in C1
XC1P tankp emitp cap_cmim w=23.8u l=23.8u
XC1N tankn emitn cap_cmim w=23.8u l=23.8u

* One C2 between the emitters, 2 x C2 per half for the differential mode only,
* so that the common mode sees no Colpitts feedback
XC2 emitp emitn cap_cmim w=14.1u l=14.1u
.ends colpitts_pair
