Kohtune standby: supply current with en low, at the operating point
.include netlist/kohtune_vco.spice
.include tb/bench_fixture.sp
.include tb/iref_source.sp
.include tb/divider_input.sp

* The macro is static with en low, so the operating point is its standby state. The start-up
* deck reads the same current as an average over 1 to 1.9 ns of its transient before en rises.
.param tune = 0

* Supplies: macro pins apart from the bench's own drivers, bias generator and load
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VBIAS vbias 0 {vdd}
VDRV vdrv 0 {vddd}
VLOAD vload 0 {vdd}

* Controls through the same drivers as the start-up deck, en held low
VENSRC en_src 0 0
XENDRV en_src en vdrv 0 logic_driver
VBAND0SRC band0_src 0 {(band - 2 * floor(band / 2)) * vddd}
VBAND1SRC band1_src 0 {floor(band / 2) * vddd}
XBAND0DRV band0_src band0 vdrv 0 logic_driver
XBAND1DRV band1_src band1 vdrv 0 logic_driver
VTUNESRC vtune_src 0 {0.1 + tune * (vdd - 0.2)}
XFILTER vtune_src vtune 0 loop_filter
XIREF iref_gen vbias 0 iref_source
VIREF iref_gen iref 0

XVCO vdd 0 vddd en band0 band1 vtune iref outp outn kohtune_vco
XDIV outp outn vload 0 divider_input

.options method=gear reltol=1e-3
.control
op
* current from vdd and vddd into the macro, the iref pin apart
let i_off_ua = -(i(VDD) + i(VDDD)) * 1e6
let i_iref_off_ua = i(VIREF) * 1e6
let v_iref_off_mv = v(iref) * 1000
echo "i_off_ua = $&i_off_ua"
echo "i_iref_off_ua = $&i_iref_off_ua"
echo "v_iref_off_mv = $&v_iref_off_mv"
.endc
.end
