* Kohtune tail mirror: 200 uA reference to the core tails, buffer tails and centre-tap sink
.subckt tail_mirror iref ref en enb tailp tailn bufp bufn ctsink vdd vss

* The unit finger is W = 5.25 um, L = 0.2 um at 50 uA, which puts Vdsat near 0.17 V. Each finger
* leaks about 40 nA at ff and 85 C with the gate line at 0 V, and the mirror holds 150 of them, so
* the unit is no wider than the emitters' headroom at ss needs.
* We keep L short because the drain overlap sets the tail capacitance on the emitters and the
* gate line grows roughly as L squared (3.0 pF at L = 0.3 um). Longer fingers buy almost no
* headroom on this kit, since the output slope comes from DIBL.

* reference
* The reference stays on while en is low. The varactor bias copies it, so its filters never
* have to settle after en, and the PLL's generator stays in compliance. The resistor lifts the
* pin 0.25 V above the gate line, a quiet, ground-referred gate for the varactor bias cascode.
XMref ref ref vss vss sg13_lv_nmos w=21u l=0.2u ng=4         ; 4 fingers, 200 uA
XRSTACK iref ref vss rppd w=2u l=9.35u b=0 $ 1.25 kohm

* gate-line filter
* The filter node follows the reference through the resistor and never shares its charge with
* the empty gate line, because the diode would then refill 14 pF with a 6 ns time constant.
* While en is low, charge sits at the reference too, so XMjoin sees no voltage and cannot leak
* the filter node down.
XRFIL ref filt vss rhigh w=0.5u l=368u b=0 $ 1 Mohm
XCFIL filt vss cap_cmim w=89.4u l=89.4u $ 12 pF, 13 kHz with the gate line
XMjoin filt delayed charge vss sg13_lv_nmos w=8u l=0.13u ng=2

* enable
* Neither the filter resistor nor the switches carry DC, so the gate line sits exactly at the
* reference.
XMen charge en gate vss sg13_lv_nmos w=8u l=0.13u ng=2
XMoff gate enb vss vss sg13_lv_nmos w=2u l=0.13u             ; discharges the gate line

* start-up window
* For the first 11 ns after en (7 at ff, 16 at ss) the diode charges the gate line directly
* through XMwindow and XMen, as fast as before the filter. XMjoin closes while XMwindow is
* still on, so the gate line never floats.
XMwindow ref window charge vss sg13_lv_nmos w=8u l=0.13u ng=2

* window timer, no static current with en steady
XRDLY en delayed vss rhigh w=0.5u l=20u b=0 $ 50 kohm
XCDLY delayed vss cap_cmim w=12u l=12u
XMinvp window delayed vdd vdd sg13_lv_pmos w=2u l=0.13u
XMinvn window delayed vss vss sg13_lv_nmos w=1u l=0.13u

* core tails, 1 : 15.5, about 3.2 mA each at tt with DIBL
XMtailp tailp gate vss vss sg13_lv_nmos w=325.5u l=0.2u ng=62
XMtailn tailn gate vss vss sg13_lv_nmos w=325.5u l=0.2u ng=62

* buffer tails, 1 : 5
XMbufp bufp gate vss vss sg13_lv_nmos w=105u l=0.2u ng=20
XMbufn bufn gate vss vss sg13_lv_nmos w=105u l=0.2u ng=20

* centre-tap sink, 1 : 1
XMct ctsink gate vss vss sg13_lv_nmos w=21u l=0.2u ng=4

.ends tail_mirror
