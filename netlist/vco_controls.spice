* Kohtune controls: en, band0 and band1 shifted from vddd to vdd, and the band code decoded into
* the two band-switch controls in thermometer order
.include level_shift.spice

.subckt vco_controls en band0 band1 en_hv en_hvb a_on a_off b_on b_off vddd vdd vss
XSHIFTEN en en_hv en_hvb vddd vdd vss level_shift
XSHIFT0 band0 b0 b0b vddd vdd vss level_shift
XSHIFT1 band1 b_off b_on vddd vdd vss level_shift

* decoder, vdd domain
* Code 0 is the low band with both cells in, 1 the middle band with cell B in, 2 and 3 the high
* band with neither. Cell B follows band1 alone, so its switch gate is the shifter's complement,
* as the single switch's was, and b_off is the shifted band1. Cell A is in for code 0 only, a NOR
* of the two shifted bits. With vddd absent the shifters force b0 and b_off low, so both cells
* read on, and en reads low.
XMap1 a_nor b_off vdd vdd sg13_lv_pmos w=2u l=0.13u      ; two in series, each twice the shifter's 1 um pull-up
XMap0 a_on b0 a_nor vdd sg13_lv_pmos w=2u l=0.13u
XMan1 a_on b_off vss vss sg13_lv_nmos w=1u l=0.13u
XMan0 a_on b0 vss vss sg13_lv_nmos w=1u l=0.13u
XMaip a_off a_on vdd vdd sg13_lv_pmos w=1u l=0.13u    ; the complement feeds only the switch's bias divider
XMain a_off a_on vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends vco_controls
