* Tank inductor, lumped model of the off-core coil
.subckt tank_inductor tankp tankn ct vss

* Differential mode sees L(1 + k) = 0.290 nH per half, common mode L(1 - k) = 0.097 nH
L1 tankp sp 0.1934n
L2 sn tankn 0.1934n
K12 L1 L2 0.5

* Q of 12 at 10 GHz and 27 C in the differential mode, copper TC1
R1 sp ct 1.518 tc1=3.9e-3
R2 ct sn 1.518 tc1=3.9e-3

* Start kick: the coil's thermal noise in transient, where ngspice devices are silent, as its
* parallel equivalent across the tank. It stays silent here, with one corner at time zero, so
* benches without a kick get no breakpoints from it. The startup and function benches size it
* from .noise and fill its PWL from the run's seed (design notes, "The start kick never fired").
* It is a current source because a series voltage source stopped transients at its corners.
IKICK tankp tankn dc 0 pwl(0 0)

* Winding capacitance
C1 tankp vss 15f
C2 tankn vss 15f
.ends tank_inductor
