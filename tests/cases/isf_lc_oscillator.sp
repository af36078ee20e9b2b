Van der Pol LC tank for the ISF pipeline test
* Fields in braces are filled in by tests/test_isf_closed_form.py

* tank, started on its cycle at the positive peak
L1 tank 0 {inductance!r} ic={inductor_current!r}
C1 tank 0 {capacitance!r} ic={amplitude!r}

* limiter, i = -g1 v + g3 v^3 out of the tank
B1 tank 0 i = -{g1!r} * v(tank) + {g3!r} * v(tank) * v(tank) * v(tank)

* charge pulses into the tank
IIMP 0 tank pwl({pwl})

* same integration as the macro's impulse runs
.options method=gear reltol=1e-4

.control
save v(tank)
tran {step:.3e} {stop!r} 0 {step:.3e} uic
let vt = v(tank)
set wr_singlescale
set wr_vecnames
wrdata {wrdata} vt
.endc
.end
