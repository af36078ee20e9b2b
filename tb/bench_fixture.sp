* Bench fixture around the macro: control drivers, loop-filter source, bias generator

* Standard-cell-sized driver on vddd, two inverters, for en and band
.subckt logic_driver in out vddd vss
XP1 mid in vddd vddd sg13_lv_pmos w=1.12u l=0.13u
XN1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u
XP2 out mid vddd vddd sg13_lv_pmos w=1.12u l=0.13u
XN2 out mid vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends logic_driver

* Loop filter output seen by vtune: 2 kohm behind the filter's 10 pF
.subckt loop_filter in out vss
RSER in filt 1k
XCF filt vss cap_cmim w=80u l=80u
RPIN filt out 1k
.ends loop_filter
