* Kohtune band switch, one differential nMOS switch behind two MIM capacitors
.subckt band_switch tankp tankn on onb en vss

* switched capacitors, trimmed with the band overlap at ss
XCP tankp swp cap_cmim w=9.8u l=9.8u $ 144 fF
XCN tankn swn cap_cmim w=9.8u l=9.8u

* switch between the two sides
* The switch sits on the differential virtual ground, so each side sees half its on-resistance.
* The standard model form, because the RF form's non-quasi-static charges do not start at
* the operating point and their jolt stopped a mismatch transient at its first step.
XM swp on swn vss sg13_lv_nmos w=36u l=0.13u ng=4 rfmode=0 $ 36u for Q above 20 at ss, its drain capacitance sets the 18 fF off state

* ground switches
* When the cell switches in, these pull both switch nodes to ground at once. Through the bias
* divider alone the nodes took about 10 ns to fall from vdd/2, and until then the switch had only
* about 0.7 V of gate drive and put a large resistance across the tank.
XMGP swp on vss vss sg13_lv_nmos w=4u l=0.13u
XMGN swn on vss vss sg13_lv_nmos w=4u l=0.13u

* source and drain bias
* With onb high the switch nodes sit one diode drop up, 0.73 V at ff and 85 C to about 0.9 V at
* ss and 0 C, which keeps the junctions reverse-biased under the coupled swing and gate to drain
* under 1.2 V at 1.60 V. The diode holds that level within 2 mV per 50 mV of vdd: a divider's
* vdd/2 moved the idle cells' junction capacitance with the supply, a quarter of the high band's
* pushing at ff. With onb low they sit at 0 V. The foot opens while en is low, so the cell draws
* nothing in standby. The feeds are low enough that an idle cell's nodes follow the swing's
* rectification within a nanosecond or so: at 20 kohm the high band's phase took about 7 ns at ss
* to settle after an impulse, at 5 kohm about 3.8 ns, and the model read -96.7 and -100.9 dBc/Hz
* there; at 2.5 kohm -104.3, for 4 % less swing in that band.
XRP swp bias vss rppd w=0.5u l=4.875u b=0 $ 2.5 kohm
XRN swn bias vss rppd w=0.5u l=4.875u b=0
XRT onb bias vss rppd w=0.5u l=19.6u b=0 $ 10 kohm, 90 uA from onb in the high band at 1.60 V
XQB bias bias foot vss npn13G2 Nx=1 $ the level: 370 ohm at 70 uA against the 10 kohm above
XMfoot foot en vss vss sg13_lv_nmos w=1u l=0.13u $ about 0.4 kohm on, 30 mV

.ends band_switch
