Kohtune tuning point: steady frequency, swing and stress at one band and tuning input
.include netlist/kohtune_vco.spice
.include tb/bench_fixture.sp
.include tb/iref_source.sp
.include tb/divider_input.sp

.param band_sel = 0
.param tune_sel = 0.5

* Supplies: macro pins apart from the bench's own drivers, bias generator and load
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VBIAS vbias 0 {vdd}
VDRV vdrv 0 {vddd}
VLOAD vload 0 {vdd}

* Controls through real drivers and source impedances, enabled from the start
VENSRC en_src 0 {vddd}
XENDRV en_src en vdrv 0 logic_driver
VBAND0SRC band0_src 0 {(band_sel - 2 * floor(band_sel / 2)) * vddd}
VBAND1SRC band1_src 0 {floor(band_sel / 2) * vddd}
XBAND0DRV band0_src band0 vdrv 0 logic_driver
XBAND1DRV band1_src band1 vdrv 0 logic_driver
VTUNESRC vtune_src 0 {0.1 + tune_sel * (vdd - 0.2)}
XFILTER vtune_src vtune 0 loop_filter
XIREF iref_gen vbias 0 iref_source
VIREF iref_gen iref 0

XVCO vdd 0 vddd en band0 band1 vtune iref outp outn kohtune_vco
XDIV outp outn vload 0 divider_input

* a differential start, so that the run settles within a few nanoseconds
.ic v(xvco.tankp)={vdd - 0.05} v(xvco.tankn)={vdd - 0.25}
.options method=gear reltol=1e-4
.control
save v(outp) v(outn) v(xvco.tankp) v(xvco.tankn) v(xvco.ct) v(vdd) v(vtune) v(xvco.xcore.gatep_high) v(xvco.xcore.gatep_middle) v(xvco.xcore.gatep_low)
tran 1p 12n 0 1p
let vout = v(outp) - v(outn)
meas tran period trig vout val=0 rise=1 td=7n targ vout val=0 rise=41 td=7n
meas tran out_max max vout from=10n to=12n
meas tran out_min min vout from=10n to=12n
meas tran tank_max max v(xvco.tankp) from=10n to=12n
meas tran tank_min min v(xvco.tankp) from=10n to=12n
meas tran gate_high max v(xvco.xcore.gatep_high) from=10n to=12n
meas tran gate_middle max v(xvco.xcore.gatep_middle) from=10n to=12n
meas tran gate_low max v(xvco.xcore.gatep_low) from=10n to=12n
meas tran vtune_dc avg v(vtune) from=10n to=12n
let f_ghz = 40 / period / 1e9
let swing_mv = 500 * (out_max - out_min)
let tank_mv = 500 * (tank_max - tank_min)
let vbc_max_mv = 1000 * (tank_max - vdd[0])
let vgb_max_mv = 1000 * gate_high
echo "f_ghz = $&f_ghz"
echo "swing_mv = $&swing_mv"
echo "tank_mv = $&tank_mv"
echo "vbc_max_mv = $&vbc_max_mv"
echo "vgb_max_mv = $&vgb_max_mv"
.endc
.end
