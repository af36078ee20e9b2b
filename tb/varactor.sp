Kohtune varactor bench: C-V, Q, gate bias noise and oxide voltage
.include netlist/varactor.spice

* supply, tuning and tank drive
Vdd vdd 0 {vdd}
Vtune vtune 0 0.1
Vtankp tankp 0 dc {vdd - 0.1} ac 0.5 sin({vdd - 0.1} 0.25 10g 0 0 0)
Vtankn tankn 0 dc {vdd - 0.1} ac -0.5 sin({vdd - 0.1} 0.25 10g 0 0 180)

* reference diode as in the tail mirror, fed by an ideal 200 uA
Iref 0 pin dc 200u
XMref ref ref 0 0 sg13_lv_nmos w=28u l=0.2u ng=4
XRSTACK pin ref 0 rppd w=2u l=9.35u b=0
Xdut tankp tankn vtune ref pin vdd 0 varactor

* frequency noise sum
* The gains are set to each gate's frequency sensitivity before the noise run, so the stacked
* output is the frequency noise in Hz/rtHz, with the bias noise that the gates share added
* with its correlation.
Ep_high sum1 0 xdut.gatep_high 0 0
En_high sum2 sum1 xdut.gaten_high 0 0
Ep_middle sum3 sum2 xdut.gatep_middle 0 0
En_middle sum4 sum3 xdut.gaten_middle 0 0
Ep_low sum5 sum4 xdut.gatep_low 0 0
En_low fnoise sum5 xdut.gaten_low 0 0

.options method=gear reltol=1e-4

.control
op
setplot const
let vdd_v = op1.v(vdd)
let bias_mv = op1.v(xdut.quiet_high)*1e3
let bias_middle_mv = op1.v(xdut.quiet_middle)*1e3
let bias_low_mv = op1.v(xdut.quiet_low)*1e3
let bias_ua = -op1.i(vdd)*1e6

* C-V and Q at 10 GHz from vtune = 0.1 V to vdd - 0.1 V
* Each group's share is read across the 55 mohm series resistor R1 inside the kit's cap_cmim,
* because ngspice keeps no device currents in an AC run.
let step = 0.025
let points = 1 + floor((vdd_v - 0.2)/step + 0.5)
let tune = vector(points)
let cap = vector(points)
let cap_high = vector(points)
let cap_middle = vector(points)
let cap_low = vector(points)
let qual = vector(points)
let rpar = vector(points)
let k = 0
while const.k < const.points
  let vt = 0.1 + (const.vdd_v - 0.2)*const.k/(const.points - 1)
  alter vtune dc = $&vt
  ac lin 1 10g 10g
  let y = -i(vtankp)/0.5
  let y_high = (v(tankp) - v(xdut.xcp_high.1))/(0.055*0.5)
  let y_middle = (v(tankp) - v(xdut.xcp_middle.1))/(0.055*0.5)
  let y_low = (v(tankp) - v(xdut.xcp_low.1))/(0.055*0.5)
  let const.tune[const.k] = vt
  let const.cap[const.k] = imag(y)/(2*pi*1e10)*1e15
  let const.cap_high[const.k] = imag(y_high)/(2*pi*1e10)*1e15
  let const.cap_middle[const.k] = imag(y_middle)/(2*pi*1e10)*1e15
  let const.cap_low[const.k] = imag(y_low)/(2*pi*1e10)*1e15
  let const.qual[const.k] = imag(y)/real(y)
  let const.rpar[const.k] = 1/real(y)
  let const.k = const.k + 1
end
setplot const
let c_max = cap[0]
let c_min = cap[points - 1]
let c_swing = c_max - c_min
let q_min = vecmin(qual)
let q_at_cmax = qual[0]
let q_at_cmin = qual[points - 1]
let rp_min = vecmin(rpar)

* steepest step of the total C-V
let slope = 0
let steep = 1
let k = 1
while k < points
  let s = abs(cap[k] - cap[k - 1])/(tune[k] - tune[k - 1])
  if s > slope
    let slope = s
    let steep = k
  end
  let k = k + 1
end
let slope_vtune_mv = (tune[steep] + tune[steep - 1])/2*1e3
print tune cap cap_high cap_middle cap_low qual

* frequency sensitivity of each gate at the steepest point
* One gate moves only its own side, so it sees half of df/dC = -f/(2 C_total), with f = 10 GHz
* and C_total = 0.633 pF per side.
let dfdc = 0.5*1e10/(2*0.633e-12)*1e-15/(tune[steep] - tune[steep - 1])
let k_high = dfdc*abs(cap_high[steep - 1] - cap_high[steep])
let k_middle = dfdc*abs(cap_middle[steep - 1] - cap_middle[steep])
let k_low = dfdc*abs(cap_low[steep - 1] - cap_low[steep])
let kvco_peak_ghz_per_v = 1e10/(2*0.633e-12)*slope*1e-15*1e-9
alter ep_high gain = $&k_high
alter en_high gain = $&k_high
alter ep_middle gain = $&k_middle
alter en_middle gain = $&k_middle
alter ep_low gain = $&k_low
alter en_low gain = $&k_low

* gate bias noise at 1 MHz at the steepest point
let vt = slope_vtune_mv*1e-3
alter vtune dc = $&vt
let df_noise = 0
noise v(fnoise) vtankp lin 1 1meg 1meg
let const.df_noise = onoise_spectrum
setplot const
let pn_bias = 10*log10(df_noise^2/(2*1e12))

let vn_gate = 0
let vn_feed = 0
let vn_divider = 0
noise v(xdut.gatep_high) vtankp lin 1 1meg 1meg 1
let const.vn_gate = onoise_spectrum*1e9
let const.vn_feed = onoise_n.xdut.xrfp_high.nr1*1e9
let const.vn_divider = sqrt(onoise_n.xdut.xrf_high.nr1^2 + onoise_n.xdut.xrs_top.nr1^2 + onoise_n.xdut.xrs_middle.nr1^2 + onoise_n.xdut.xrs_low.nr1^2)*1e9
noise v(xdut.gatep_middle) vtankp lin 1 1meg 1meg 1
if onoise_spectrum*1e9 > const.vn_gate
  let const.vn_gate = onoise_spectrum*1e9
  let const.vn_feed = onoise_n.xdut.xrfp_middle.nr1*1e9
  let const.vn_divider = sqrt(onoise_n.xdut.xrf_high.nr1^2 + onoise_n.xdut.xrs_top.nr1^2 + onoise_n.xdut.xrs_middle.nr1^2 + onoise_n.xdut.xrs_low.nr1^2)*1e9
end
noise v(xdut.gatep_low) vtankp lin 1 1meg 1meg 1
if onoise_spectrum*1e9 > const.vn_gate
  let const.vn_gate = onoise_spectrum*1e9
  let const.vn_feed = onoise_n.xdut.xrfp_low.nr1*1e9
  let const.vn_divider = sqrt(onoise_n.xdut.xrf_high.nr1^2 + onoise_n.xdut.xrs_top.nr1^2 + onoise_n.xdut.xrs_middle.nr1^2 + onoise_n.xdut.xrs_low.nr1^2)*1e9
end

* oxide voltage with 0.25 V peak per side at both tuning ends
setplot const
let vox = 0
let vgb = 0
let ends = vector(2)
let ends[0] = 0.1
let ends[1] = vdd_v - 0.1
let k = 0
while const.k < 2
  let vt = const.ends[const.k]
  alter vtune dc = $&vt
  tran 0.5p 1n
  let late = time ge 0.1n
  let gates = vector(6)
  let gates[0] = vecmax(v(xdut.gatep_high)*late)
  let gates[1] = vecmax(v(xdut.gaten_high)*late)
  let gates[2] = vecmax(v(xdut.gatep_middle)*late)
  let gates[3] = vecmax(v(xdut.gaten_middle)*late)
  let gates[4] = vecmax(v(xdut.gatep_low)*late)
  let gates[5] = vecmax(v(xdut.gaten_low)*late)
  let oxide = vector(6)
  let oxide[0] = vecmax(abs(v(xdut.gatep_high) - v(vtune))*late)
  let oxide[1] = vecmax(abs(v(xdut.gaten_high) - v(vtune))*late)
  let oxide[2] = vecmax(abs(v(xdut.gatep_middle) - v(vtune))*late)
  let oxide[3] = vecmax(abs(v(xdut.gaten_middle) - v(vtune))*late)
  let oxide[4] = vecmax(abs(v(xdut.gatep_low) - v(vtune))*late)
  let oxide[5] = vecmax(abs(v(xdut.gaten_low) - v(vtune))*late)
  if vecmax(gates) > const.vgb
    let const.vgb = vecmax(gates)
  end
  if vecmax(oxide) > const.vox
    let const.vox = vecmax(oxide)
  end
  let const.k = const.k + 1
end

setplot const
let vox_mv = vox*1e3
let vgb_mv = vgb*1e3
echo "c_max_ff = $&c_max"
echo "c_min_ff = $&c_min"
echo "c_swing_ff = $&c_swing"
echo "q_min = $&q_min"
echo "q_at_cmax = $&q_at_cmax"
echo "q_at_cmin = $&q_at_cmin"
echo "rp_min_ohm = $&rp_min"
echo "slope_max_ff_per_v = $&slope"
echo "slope_vtune_mv = $&slope_vtune_mv"
echo "kvco_peak_ghz_per_v = $&kvco_peak_ghz_per_v"
echo "vn_gate_nv = $&vn_gate"
echo "vn_feed_nv = $&vn_feed"
echo "vn_bias_nv = $&vn_divider"
echo "df_noise_hz = $&df_noise"
echo "pn_bias_dbc_hz = $&pn_bias"
echo "vox_max_mv = $&vox_mv"
echo "vgb_max_mv = $&vgb_mv"
echo "bias_mv = $&bias_mv"
echo "bias_middle_mv = $&bias_middle_mv"
echo "bias_low_mv = $&bias_low_mv"
echo "bias_ua = $&bias_ua"
.endc
.end
