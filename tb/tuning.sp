Kohtune tuning: the three bands at both ends of the tuning input
.include netlist/kohtune_vco.spice
.include tb/bench_fixture.sp
.include tb/iref_source.sp
.include tb/divider_input.sp

.param band_sel = 0
.param tune_sel = 0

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

* a differential start, so that each run settles within a few nanoseconds
.ic v(xvco.tankp)={vdd + 0.15} v(xvco.tankn)={vdd - 0.15}
.options method=gear reltol=1e-4
.control
save v(outp) v(outn)
let f = vector(6)
let index = 0
foreach band_value 0 1 2
  foreach tune_value 0 1
    alterparam band_sel = $band_value
    alterparam tune_sel = $tune_value
    reset
    tran 1p 12n 0 1p
    let vout = v(outp) - v(outn)
    meas tran period trig vout val=0 rise=1 td=10n targ vout val=0 rise=11 td=10n
    let f[index] = 10 / period / 1e9
    let index = index + 1
    destroy
  end
end

* f holds band 0 tune 0, band 0 tune 1, band 1 tune 0, band 1 tune 1, band 2 tune 0, band 2 tune 1
let f_b0_min = f[0]
let f_b0_max = f[1]
let f_b1_min = f[2]
let f_b1_max = f[3]
let f_b2_min = f[4]
let f_b2_max = f[5]
echo "f_b0_min_ghz = $&f_b0_min"
echo "f_b0_max_ghz = $&f_b0_max"
echo "f_b1_min_ghz = $&f_b1_min"
echo "f_b1_max_ghz = $&f_b1_max"
echo "f_b2_min_ghz = $&f_b2_min"
echo "f_b2_max_ghz = $&f_b2_max"
.endc
.end
