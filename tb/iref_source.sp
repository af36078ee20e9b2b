* Bench model of the PLL bias generator: a 200 uA pMOS source from vdd
.subckt iref_source out vdd vss

* The 200 uA set current stands for the generator's own reference, which is not modelled.
Iset bias vss dc 200u

* mirror
XMdiode bias bias vdd vdd sg13_lv_pmos w=20u l=1u ng=2   ; Vsg near 0.6 V, long for output resistance
XMout out bias vdd vdd sg13_lv_pmos w=20u l=1u ng=2      ; same, compliance to about vdd - 0.3 V

* route from the PLL
XCroute out vss cap_cmim w=8u l=8u                      ; about 0.1 pF

.ends iref_source
