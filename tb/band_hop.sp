Kohtune band hop: band code stepped 0, 1, 2, 1, 0 every 20 ns with the macro running at mid-tune
.include netlist/kohtune_vco.spice
.include tb/bench_fixture.sp
.include tb/iref_source.sp
.include tb/divider_input.sp

.param tune_mid = 0.5

* Supplies: macro pins apart from the bench's own drivers, bias generator and load
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VBIAS vbias 0 {vdd}
VDRV vdrv 0 {vddd}
VLOAD vload 0 {vdd}

* Controls through real drivers, enabled from the start
* Each band bit is a static level (the code of a steady run) in series with the hop sequence,
* and the control section switches between them with alterparam. The bits change together at
* 40 ns and 60 ns, as a counter's outputs would, so the decoder may pass through code 0 or 3
* for a moment.
.param hop = 1
.param band_steady = 0
VENSRC en_src 0 {vddd}
XENDRV en_src en vdrv 0 logic_driver
VBAND0HOP band0_src band0_static pwl(0 0 20n 0 20.1n {hop * vddd} 40n {hop * vddd} 40.1n 0
+ 60n 0 60.1n {hop * vddd} 80n {hop * vddd} 80.1n 0)
VBAND1HOP band1_src band1_static pwl(0 0 40n 0 40.1n {hop * vddd} 60n {hop * vddd} 60.1n 0)
VBAND0SRC band0_static 0 {(1 - hop) * (band_steady - 2 * floor(band_steady / 2)) * vddd}
VBAND1SRC band1_static 0 {(1 - hop) * floor(band_steady / 2) * vddd}
XBAND0DRV band0_src band0 vdrv 0 logic_driver
XBAND1DRV band1_src band1 vdrv 0 logic_driver
VTUNESRC vtune_src 0 {0.1 + tune_mid * (vdd - 0.2)}
XFILTER vtune_src vtune 0 loop_filter
XIREF iref_gen vbias 0 iref_source
VIREF iref_gen iref 0

XVCO vdd 0 vddd en band0 band1 vtune iref outp outn kohtune_vco
XDIV outp outn vload 0 divider_input

* differential start as in tb/tuning_point.sp, settled long before the first step at 20 ns
* The 2 ps maximum step of tb/function.sp reads every frequency about 0.4 % low, the same in the
* steady runs and after the steps, so the errors agree with 1 ps within 0.01 %. The smallest
* swing reads 2 mV lower (tt).
.ic v(xvco.tankp)={vdd - 0.05} v(xvco.tankn)={vdd - 0.25}
.options method=gear reltol=1e-3
.control
save v(outp) v(outn) v(xvco.tankp) v(xvco.tankn)

* Steady runs of the middle and high bands, 20 cycles from 7 ns. The band switch's bias
* nodes settle with a time constant of about 10 ns, so the end of a 20 ns dwell is not yet
* steady. Band 0 is steady at the end of the hop run's first dwell, which starts from the
* operating point as these do.
alterparam hop = 0
alterparam band_steady = 1
reset
tran 1p 10n 0 2p
let vout = v(outp) - v(outn)
meas tran steady_1 trig vout val=0 rise=1 td=7n targ vout val=0 rise=21 td=7n
set span_band1 = "$&steady_1"
alterparam band_steady = 2
reset
tran 1p 10n 0 2p
let vout = v(outp) - v(outn)
meas tran steady_2 trig vout val=0 rise=1 td=7n targ vout val=0 rise=21 td=7n
set span_band2 = "$&steady_2"

alterparam hop = 1
alterparam band_steady = 0
reset
tran 1p 100n 0 2p
let vout = v(outp) - v(outn)
let vcm = (v(xvco.tankp) + v(xvco.tankn)) / 2
meas tran steady_0 trig vout val=0 rise=1 td=17n targ vout val=0 rise=21 td=17n

* frequency over 10 cycles from 5 ns after each step
meas tran settle_1 trig vout val=0 rise=1 td=25n targ vout val=0 rise=11 td=25n
meas tran settle_2 trig vout val=0 rise=1 td=45n targ vout val=0 rise=11 td=45n
meas tran settle_3 trig vout val=0 rise=1 td=65n targ vout val=0 rise=11 td=65n
meas tran settle_4 trig vout val=0 rise=1 td=85n targ vout val=0 rise=11 td=85n

let f_ghz = 0 * vector(5)
let f_ghz[0] = 20e-9 / steady_0
let f_ghz[1] = 20e-9 / $span_band1
let f_ghz[2] = 20e-9 / $span_band2
let f_ghz[3] = f_ghz[1]
let f_ghz[4] = f_ghz[0]
let settled_ghz = 0 * vector(5)
let settled_ghz[1] = 10e-9 / settle_1
let settled_ghz[2] = 10e-9 / settle_2
let settled_ghz[3] = 10e-9 / settle_3
let settled_ghz[4] = 10e-9 / settle_4
let error_pct = 100 * abs(settled_ghz / f_ghz - 1)
let error_pct[0] = 0
let hop_freq_error_pct = vecmax(error_pct)
echo "hop_freq_error_pct = $&hop_freq_error_pct"
let f_band0_ghz = f_ghz[0]
let f_band1_ghz = f_ghz[1]
let f_band2_ghz = f_ghz[2]
let error_pct_1 = error_pct[1]
let error_pct_2 = error_pct[2]
let error_pct_3 = error_pct[3]
let error_pct_4 = error_pct[4]
echo "f_band0_ghz = $&f_band0_ghz"
echo "f_band1_ghz = $&f_band1_ghz"
echo "f_band2_ghz = $&f_band2_ghz"
echo "error_pct_1 = $&error_pct_1"
echo "error_pct_2 = $&error_pct_2"
echo "error_pct_3 = $&error_pct_3"
echo "error_pct_4 = $&error_pct_4"

* Envelope: the peak of |vout| over each 100 ps window from 2 ns after a step to the next
* step, on a 1 ps grid. A window is longer than half a period at any frequency above 5 GHz,
* so it always holds a peak of one sign or the other. The tank's common mode is taken over
* the same stretches.
linearize vout vcm
let vout_abs = abs(vout)
let swing_mv = 1e6 + 0 * vector(5)
let cm_mv = 0 * vector(5)
let step = 1
while step <= 4
  let first = step * 20000 + 2000
  let last = step * 20000 + 20000
  let cm_mv[step] = 500 * (vecmax(vcm[first, last]) - vecmin(vcm[first, last]))
  let smallest = 1e3
  while first + 100 <= last
    let peak = vecmax(vout_abs[first, first + 99])
    if peak < smallest
      let smallest = peak
    end
    let first = first + 100
  end
  let swing_mv[step] = 1000 * smallest
  let step = step + 1
end
let hop_swing_mv = vecmin(swing_mv)
let hop_cm_mv = vecmax(cm_mv)
echo "hop_swing_mv = $&hop_swing_mv"
echo "hop_cm_mv = $&hop_cm_mv"
let swing_mv_1 = swing_mv[1]
let swing_mv_2 = swing_mv[2]
let swing_mv_3 = swing_mv[3]
let swing_mv_4 = swing_mv[4]
echo "swing_mv_1 = $&swing_mv_1"
echo "swing_mv_2 = $&swing_mv_2"
echo "swing_mv_3 = $&swing_mv_3"
echo "swing_mv_4 = $&swing_mv_4"
.endc
.end
