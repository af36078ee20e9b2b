* Differential common-collector Colpitts pair
.subckt colpitts_pair tankp tankn emitp emitn vdd vss

* Nx = 8 keeps re near 3.6 ohm and rb near 15 ohm at 2.5 mA
XQ1 vdd tankp emitp vss npn13G2 Nx=8
XQ2 vdd tankn emitn vss npn13G2 Nx=8

* C1 base to emitter, n = C2/(C1 + C2) = 0.4 with the HBT's own Cbe counted in C1
XC1P tankp emitp cap_cmim w=22.2u l=22.2u
XC1N tankn emitn cap_cmim w=22.2u l=22.2u

* One C2 between the emitters, 2 x 0.227 pF per half for the differential mode only,
* so that the common mode sees no Colpitts feedback
XC2 emitp emitn cap_cmim w=12.2u l=12.2u
.ends colpitts_pair
