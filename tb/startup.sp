Kohtune start-up: enable at a band and tuning end, output 30 ns later
.include netlist/kohtune_vco.spice
.include tb/bench_fixture.sp
.include tb/iref_source.sp
.include tb/divider_input.sp

.param tune = 0
.param t_en = 2n
.param en_on = 0

* Supplies: macro pins apart from the bench's own drivers, bias generator and load
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VBIAS vbias 0 {vdd}
VDRV vdrv 0 {vddd}
VLOAD vload 0 {vdd}

* Controls through real drivers and source impedances
VENSRC en_src 0 pwl(0 {en_on * vddd} {t_en} {en_on * vddd} {t_en + 100p} {vddd})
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

* varactor gate bias with en high, its final value
alterparam en_on = 1
reset
op
let final_top = v(xvco.xcore.quiet_top)
let final_high = v(xvco.xcore.quiet_high)
let final_middle = v(xvco.xcore.quiet_middle)
let final_low = v(xvco.xcore.quiet_low)
set bias_top = "$&final_top"
set bias_high = "$&final_high"
set bias_middle = "$&final_middle"
set bias_low = "$&final_low"
alterparam en_on = 0
reset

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
* 15 ns after en, well after the slowest start (200 mV at 9 ns). Noise after the start moves
* the output 30 ns after en by less than 0.3 mV.
let kick_sigma = density / sqrt(2 * 8e-12)
let kick_samples = kick_sigma * sgauss(vector(1875))
let kick_points = 0 * vector(3756)
let kick_points[2] = 2e-9
let kick_index = 1
while kick_index <= 1875
  let kick_points[2 * kick_index + 2] = 2e-9 + kick_index * 8e-12
  let kick_points[2 * kick_index + 3] = kick_samples[kick_index - 1]
  let kick_index = kick_index + 1
end
let kick_points[3754] = 2e-9 + 1876 * 8e-12
alter @i.xvco.xcoil.ikick[pwl] = kick_points
set kick_value = $&kick_sigma
save v(outp) v(outn) v(xvco.tankp) v(xvco.tankn) v(iref) i(VDD) i(VDDD) i(VIREF) v(vdd) v(vddd) v(vbias)
save v(xvco.xcore.quiet_top) v(xvco.xcore.quiet_high) v(xvco.xcore.quiet_middle) v(xvco.xcore.quiet_low)

* With a 2 ps maximum step and the shorter kick the run takes half the time points of 1 ps.
* Gear then damps and slows the tank a little more per cycle, which reads the amplitude 1 to
* 2 mV lower and f_ghz 0.3 to 0.5 % lower.
tran 1p 32.2n 0 2p
let vout = v(outp) - v(outn)
let vout_abs = abs(vout)
let vcm = (v(xvco.tankp) + v(xvco.tankn)) / 2
let vtank = v(xvco.tankp) - v(xvco.tankn)

* before en: supply current and the iref pin held low
let i_macro = -(i(VDD) + i(VDDD))
meas tran i_off avg i_macro from=1n to=1.9n
meas tran v_iref_off avg v(iref) from=1n to=1.9n
meas tran i_iref_off avg i(VIREF) from=1n to=1.9n

* 30 ns after en: peak differential over the last two cycles
meas tran vout_max max vout from=31.8n to=32n
meas tran vout_min min vout from=31.8n to=32n
meas tran cm_max max vcm from=31n to=32n
meas tran cm_min min vcm from=31n to=32n
* a run that never starts has no period and no 200 mV crossing, so those print only when found
let period = 0
let t_200 = 0
meas tran period trig vout val=0 rise=1 td=31n targ vout val=0 rise=6 td=31n
meas tran t_200 when vout_abs=0.2 rise=1

* the kick on the tank before the pair has current
meas tran tank_early rms vtank from=2.5n to=3n

* gate bias 10 ns after en against its final value
meas tran bias_top_10 find v(xvco.xcore.quiet_top) at=12n
meas tran bias_high_10 find v(xvco.xcore.quiet_high) at=12n
meas tran bias_middle_10 find v(xvco.xcore.quiet_middle) at=12n
meas tran bias_low_10 find v(xvco.xcore.quiet_low) at=12n
let bias_err = abs(bias_top_10 - $bias_top)
let bias_err = (bias_err + abs(bias_high_10 - $bias_high) + abs(bias_err - abs(bias_high_10 - $bias_high))) / 2
let bias_err = (bias_err + abs(bias_middle_10 - $bias_middle) + abs(bias_err - abs(bias_middle_10 - $bias_middle))) / 2
let bias_err = (bias_err + abs(bias_low_10 - $bias_low) + abs(bias_err - abs(bias_low_10 - $bias_low))) / 2
let bias_err_mv = 1000 * bias_err

let amp_mv = 500 * (vout_max - vout_min)
let cm_mv = 500 * (cm_max - cm_min)
let i_off_ua = i_off * 1e6
let i_iref_off_ua = i_iref_off * 1e6
let v_iref_off_mv = v_iref_off * 1000
let kick_ua = 1e6 * $kick_value
let tank_early_uv = 1e6 * tank_early
echo "amp_mv = $&amp_mv"
echo "cm_mv = $&cm_mv"
echo "bias_err_mv = $&bias_err_mv"
echo "i_off_ua = $&i_off_ua"
echo "i_iref_off_ua = $&i_iref_off_ua"
echo "v_iref_off_mv = $&v_iref_off_mv"
echo "kick_ua = $&kick_ua"
echo "tank_early_uv = $&tank_early_uv"
if period > 0
  let f_ghz = 5 / period / 1e9
  echo "f_ghz = $&f_ghz"
end
if t_200 > 0
  let t_start_ns = (t_200 - 2e-9) * 1e9
  echo "t_start_ns = $&t_start_ns"
end
.endc
.end
