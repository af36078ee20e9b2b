* Kohtune tail mirror: 200 uA reference to two core tails near 2 mA and two 1 mA buffer tails
.subckt tail_mirror iref en enb tailp tailn bufp bufn vdd vss

* The unit finger is W = 7 um, L = 0.2 um at 50 uA, which puts Vdsat just under 0.15 V.
* We keep L short because the drain overlap sets the tail capacitance on the emitters and the
* gate line grows roughly as L squared (3.0 pF at L = 0.3 um). Longer fingers buy almost no
* headroom on this kit, since the output slope comes from DIBL. Layout interdigitates the
* fingers with the reference in the centre. vdd has no device in this block.

* reference
XMref gate gate vss vss sg13_lv_nmos w=28u l=0.2u ng=4       ; 4 fingers, 200 uA

* core tails, 1 : 8.75
* At 1 : 12.5 the tank swung 0.74 V per side at ff, which put 1.70 V on the varactor gates and
* 0.74 V of forward bias on the pair's base-collector junctions. DIBL adds about 15 % at the
* emitters' level, so 35 fingers give about 2 mA at tt.
XMtailp tailp gate vss vss sg13_lv_nmos w=245u l=0.2u ng=35  ; 35 fingers, 1.75 mA by ratio
XMtailn tailn gate vss vss sg13_lv_nmos w=245u l=0.2u ng=35  ; 35 fingers, 1.75 mA by ratio

* buffer tails, 1 : 5
XMbufp bufp gate vss vss sg13_lv_nmos w=140u l=0.2u ng=20    ; 20 fingers, 1 mA
XMbufn bufn gate vss vss sg13_lv_nmos w=140u l=0.2u ng=20    ; 20 fingers, 1 mA

* enable
* The pin has its own pull-down ahead of the series switch, so the 200 uA of a disabled macro
* never flows in the gate-line switch and the gate line rests at vss rather than at I x Ron.
XMen iref en gate vss sg13_lv_nmos w=8u l=0.13u ng=2      ; 20 to 40 mV in the reference path at 200 uA
XMpin iref enb vss vss sg13_lv_nmos w=4u l=0.13u          ; holds the pin under 30 mV with 200 uA
XMoff gate enb vss vss sg13_lv_nmos w=2u l=0.13u          ; discharges the gate line, carries no DC

.ends tail_mirror
