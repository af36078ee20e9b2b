Kohtune function: steady oscillation of the whole macro at mid-tune
.include netlist/kohtune_vco.spice
.include tb/bench_fixture.sp
.include tb/iref_source.sp
.include tb/divider_input.sp

.param tune_mid = 0.5
.param t_en = 1n

* Supplies: macro pins apart from the bench's own drivers, bias generator and load
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VBIAS vbias 0 {vdd}
VDRV vdrv 0 {vddd}
VLOAD vload 0 {vdd}

* Controls through real drivers and source impedances
VENSRC en_src 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vddd})
XENDRV en_src en vdrv 0 logic_driver
VBAND0SRC band0_src 0 {(band - 2 * floor(band / 2)) * vddd}
VBAND1SRC band1_src 0 {floor(band / 2) * vddd}
XBAND0DRV band0_src band0 vdrv 0 logic_driver
XBAND1DRV band1_src band1 vdrv 0 logic_driver
VTUNESRC vtune_src 0 {0.1 + tune_mid * (vdd - 0.2)}
XFILTER vtune_src vtune 0 loop_filter
XIREF iref_gen vbias 0 iref_source
VIREF iref_gen iref 0

XVCO vdd 0 vddd en band0 band1 vtune iref outp outn kohtune_vco
XDIV outp outn vload 0 divider_input

.options method=gear reltol=1e-3
.control

* start kick sized from the passive tank's noise, en low at the operating point
alter i.xvco.xcoil.ikick acmag=1
noise v(xvco.tankp, xvco.tankn) i.xvco.xcoil.ikick lin 2 9.99e9 10.01e9
setplot noise1
let density = inoise_spectrum[0]
alter i.xvco.xcoil.ikick acmag=0

* Samples from the run's seed every 8 ps for 15 ns from the enable edge, joined by straight
* lines so that the current has no steps. Each sample carries the density over its own 8 ps,
* and the lines low-pass them by 2 % at 10 GHz. The corners go to alter as a vector, because
* ngspice cuts a command of more than about 1000 words.
* Every corner is a breakpoint that costs the transient a few short steps, so the kick stops
* 15 ns after en, long after the oscillator has started (tb/startup.sp).
let kick_sigma = density / sqrt(2 * 8e-12)
let kick_samples = kick_sigma * sgauss(vector(1875))
let kick_points = 0 * vector(3756)
let kick_points[2] = 1e-9
let kick_index = 1
while kick_index <= 1875
  let kick_points[2 * kick_index + 2] = 1e-9 + kick_index * 8e-12
  let kick_points[2 * kick_index + 3] = kick_samples[kick_index - 1]
  let kick_index = kick_index + 1
end
let kick_points[3754] = 1e-9 + 1876 * 8e-12
alter @i.xvco.xcoil.ikick[pwl] = kick_points
set kick_value = $&kick_sigma
save v(outp) v(outn) v(xvco.tankp) v(xvco.tankn) i(VDD) i(VDDD) i(VIREF) v(vdd) v(vddd) v(vbias)
save v(xvco.xcore.gatep_top) v(xvco.xcore.gaten_top) v(xvco.xcore.gatep_high) v(xvco.xcore.gaten_high) v(xvco.xcore.gatep_middle) v(xvco.xcore.gaten_middle) v(xvco.xcore.gatep_low) v(xvco.xcore.gaten_low)

* With a 2 ps maximum step and the shorter kick the run takes about half the time points of
* 1 ps. Gear then damps and slows the tank a little more per cycle, which reads the swing and
* the stress figures 1 to 4 mV lower and f_ghz 0.3 to 0.5 % lower.
tran 1p 25n 0 2p
let vout = v(outp) - v(outn)
let vcm = (v(xvco.tankp) + v(xvco.tankn)) / 2
* the reference counts at the generator's supply, its own set branch does not
let p_macro = -(v(vdd) * i(VDD) + v(vddd) * i(VDDD)) + v(vbias) * i(VIREF)
meas tran swing_v max vout from=23n to=25n
meas tran swing_neg min vout from=23n to=25n
meas tran cm_max max vcm from=23n to=25n
meas tran tankp_max max v(xvco.tankp) from=23n to=25n
meas tran tankp_min min v(xvco.tankp) from=23n to=25n
meas tran cm_min min vcm from=23n to=25n
* a stopped oscillator has no period, so f_ghz is printed only when there is one
let period = 0
meas tran period trig vout val=0 rise=1 td=23n targ vout val=0 rise=11 td=23n
meas tran p_avg avg p_macro from=23n to=25n

* stress in steady oscillation: every varactor gate to substrate, HBT bases above their collectors
let gates = v(xvco.xcore.gatep_top)
let gates = (gates + v(xvco.xcore.gaten_top) + abs(gates - v(xvco.xcore.gaten_top))) / 2
let gates = (gates + v(xvco.xcore.gatep_high) + abs(gates - v(xvco.xcore.gatep_high))) / 2
let gates = (gates + v(xvco.xcore.gaten_high) + abs(gates - v(xvco.xcore.gaten_high))) / 2
let gates = (gates + v(xvco.xcore.gatep_middle) + abs(gates - v(xvco.xcore.gatep_middle))) / 2
let gates = (gates + v(xvco.xcore.gaten_middle) + abs(gates - v(xvco.xcore.gaten_middle))) / 2
let gates = (gates + v(xvco.xcore.gatep_low) + abs(gates - v(xvco.xcore.gatep_low))) / 2
let gates = (gates + v(xvco.xcore.gaten_low) + abs(gates - v(xvco.xcore.gaten_low))) / 2
let bases = (v(xvco.tankp) + v(xvco.tankn) + abs(v(xvco.tankp) - v(xvco.tankn))) / 2
let out_common = (v(outp) + v(outn)) / 2
meas tran gate_max max gates from=23n to=25n
meas tran base_max max bases from=23n to=25n
meas tran out_cm avg out_common from=23n to=25n
let vgb_max_mv = 1000 * gate_max
let vbc_max_mv = 1000 * (base_max - vdd[0])
let out_cm_mv = 1000 * out_cm
let swing_mv = 500 * (swing_v - swing_neg)
let cm_mv = 500 * (cm_max - cm_min)
let tank_swing_mv = 500 * (tankp_max - tankp_min)
let power_mw = 1000 * p_avg
let kick_ua = 1e6 * $kick_value
echo "swing_mv = $&swing_mv"
echo "cm_mv = $&cm_mv"
echo "tank_swing_mv = $&tank_swing_mv"
echo "power_mw = $&power_mw"
echo "vgb_max_mv = $&vgb_max_mv"
echo "vbc_max_mv = $&vbc_max_mv"
echo "out_cm_mv = $&out_cm_mv"
if period > 0
  let f_ghz = 10 / period / 1e9
  echo "f_ghz = $&f_ghz"
end
echo "kick_ua = $&kick_ua"
.endc
.end
