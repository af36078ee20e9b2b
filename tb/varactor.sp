Kohtune varactor bench: C-V and Q at 10 GHz, bias levels, oxide voltage under the tank swing
.include netlist/varactor.spice

* supply, tuning and tank drive, 0.25 V peak per side on the tank's DC level
Vdd vdd 0 {vdd}
Vtune vtune 0 0.1
Vtankp tankp 0 dc {vdd - 0.1} ac 0.5 sin({vdd - 0.1} 0.25 10g 0 0 0)
Vtankn tankn 0 dc {vdd - 0.1} ac -0.5 sin({vdd - 0.1} 0.25 10g 0 0 180)

* reference as in the tail mirror, fed by an ideal 200 uA
Iref 0 pin dc 200u
XRSTACK pin ref 0 rppd w=2u l=9.35u b=0
XMref ref ref 0 0 sg13_lv_nmos w=28u l=0.2u ng=4

Xdut tankp tankn vtune ref pin vdd vdd 0
+ gatep_top gaten_top gatep_high gaten_high gatep_middle gaten_middle gatep_low gaten_low
+ quiet_top quiet_high quiet_middle quiet_low varactor

.options method=gear reltol=1e-4

.control
op
setplot const
let vdd_v = op1.v(vdd)
let bias_top_mv = op1.v(quiet_top)*1e3
let bias_high_mv = op1.v(quiet_high)*1e3
let bias_middle_mv = op1.v(quiet_middle)*1e3
let bias_low_mv = op1.v(quiet_low)*1e3
let bias_ua = -op1.i(vdd)*1e6

* C-V and Q at 10 GHz from vtune = 0.1 V to vdd - 0.1 V, per side
let step = 0.05
let points = 1 + floor((vdd_v - 0.2)/step + 0.5)
let tune = vector(points)
let cap = vector(points)
let qual = vector(points)
let k = 0
while const.k < const.points
  let vt = 0.1 + (const.vdd_v - 0.2)*const.k/(const.points - 1)
  alter vtune dc = $&vt
  ac lin 1 10g 10g
  let y = -i(vtankp)/0.5
  let const.tune[const.k] = vt
  let const.cap[const.k] = imag(y)/(2*pi*1e10)*1e15
  let const.qual[const.k] = imag(y)/real(y)
  let const.k = const.k + 1
end
setplot const
print tune cap qual
let c_max = cap[0]
let c_min = cap[points - 1]
let c_swing = c_max - c_min
let q_min = vecmin(qual)

* highest gate in steady drive at both tuning ends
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
  let gates = vector(8)
  let gates[0] = vecmax(v(gatep_top)*late)
  let gates[1] = vecmax(v(gaten_top)*late)
  let gates[2] = vecmax(v(gatep_high)*late)
  let gates[3] = vecmax(v(gaten_high)*late)
  let gates[4] = vecmax(v(gatep_middle)*late)
  let gates[5] = vecmax(v(gaten_middle)*late)
  let gates[6] = vecmax(v(gatep_low)*late)
  let gates[7] = vecmax(v(gaten_low)*late)
  if vecmax(gates) > const.vgb
    let const.vgb = vecmax(gates)
  end
  let const.k = const.k + 1
end

setplot const
let vgb_mv = vgb*1e3
echo "c_max_ff = $&c_max"
echo "c_min_ff = $&c_min"
echo "c_swing_ff = $&c_swing"
echo "q_min = $&q_min"
echo "vgb_max_mv = $&vgb_mv"
echo "bias_top_mv = $&bias_top_mv"
echo "bias_high_mv = $&bias_high_mv"
echo "bias_middle_mv = $&bias_middle_mv"
echo "bias_low_mv = $&bias_low_mv"
echo "bias_ua = $&bias_ua"
.endc
.end
