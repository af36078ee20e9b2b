* Kohtune controls: en and band shifted from vddd to vdd
.include level_shift.spice

.subckt vco_controls en band en_hv en_hvb band_on band_off vddd vdd vss
XSHIFTEN en en_hv en_hvb vddd vdd vss level_shift

* Band 0 switches the capacitors in, so the switch gate is the shifted band's complement
XSHIFTBAND band band_off band_on vddd vdd vss level_shift
.ends vco_controls
