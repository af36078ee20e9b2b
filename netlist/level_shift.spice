* Kohtune level shifter: vddd CMOS input to a vdd-level output pair, low while vddd is absent
.subckt level_shift in out outb vddd vdd vss

* input inverse, vddd domain
XMinvp inb in vddd vddd sg13_lv_pmos w=0.6u l=0.13u     ; drives one pull-down gate only
XMinvn inb in vss vss sg13_lv_nmos w=0.3u l=0.13u

* pull-downs driven from vddd
XMdnb outb in vss vss sg13_lv_nmos w=2u l=0.13u          ; beats the 1 um pMOS with 1.08 V on the gate
XMdn out inb vss vss sg13_lv_nmos w=2u l=0.13u

* cross-coupled loads
XMupb outb out vdd vdd sg13_lv_pmos w=1u l=0.13u         ; sets the output edges into about 15 fF
XMup out outb vdd vdd sg13_lv_pmos w=1u l=0.13u

* fail-safe
* vddabsent follows vdd while vddd is below about 0.5 V, and its pull-down then forces out low
* whatever state the latch powered up in or held when vddd went away. With vddd up the pull-down
* is off, so a valid input never fights it and only leakage flows.
XMdetp vddabsent vddd vdd vdd sg13_lv_pmos w=0.15u l=1u  ; weak, so 0.5 V of vdd - vddd costs under 1 uA
XMdetn vddabsent vddd vss vss sg13_lv_nmos w=0.3u l=0.13u ; vddabsent falls once vddd passes 0.5 to 0.6 V
XMsafe out vddabsent vss vss sg13_lv_nmos w=1u l=0.13u   ; pulls out to 0.4 V or less even against a fully-on 1 um pMOS

.ends level_shift
