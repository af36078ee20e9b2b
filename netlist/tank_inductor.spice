* Tank inductor, lumped model of the off-core coil
.subckt tank_inductor tankp tankn ct vss kick=0

* Differential mode sees L(1 + k) = 0.363 nH per half, common mode L(1 - k) = 0.121 nH
L1 tankp sp 0.2418n
L2 sn tankn 0.2418n
K12 L1 L2 0.5

* Q of 12 at 10 GHz and 27 C in the differential mode, copper TC1
R1 sp ct 1.897 tc1=3.9e-3
R2 ct sn 1.897 tc1=3.9e-3

* The coil's thermal noise in transient, where ngspice devices are silent, as its parallel
* equivalent across the tank. The bench sizes kick (amperes rms per sample) from a .noise run
* and leaves it at 0 elsewhere. A current source keeps every node voltage continuous at the
* sample steps; a series voltage source stopped the transient with "timestep too small" at
* its breakpoints. The sample time is 2^-37 s, so that the breakpoints are exact in binary.
* Note that ngspice 45 gives no output from a trrandom source with a delay, so this kick does
* not fire (design notes, "The start kick never fired").
IKICK tankp tankn dc 0 trrandom(2 7.275957614183426e-12 3.637978807091713e-12 {kick})

* Winding capacitance
C1 tankp vss 15f
C2 tankn vss 15f
.ends tank_inductor
