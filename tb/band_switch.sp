Kohtune band switch bench: on and off capacitance, Q and oxide voltage
.include netlist/band_switch.spice

* control levels through the shifter output resistance
Von onsource 0 {vdd}
Vonb onbsource 0 0
Ron onsource on 1k
Ronb onbsource onb 1k

* tank drive, 0.3 V peak per side for the transient
Vtankp tankp 0 dc {vdd - 0.1} ac 0.5 sin({vdd - 0.1} 0.3 10g 0 0 0)
Vtankn tankn 0 dc {vdd - 0.1} ac -0.5 sin({vdd - 0.1} 0.3 10g 0 0 180)
Ven en 0 {vdd}
Xdut tankp tankn on onb en 0 band_switch

.options method=gear reltol=1e-4

.control
op
setplot const
let vdd_v = op1.v(onsource)
let c_on = 0
let q_on = 0
let c_off = 0
let q_off = 0
let vox_on = 0
let vox_off = 0
let off_ua = 0
let vsw_min = 0

* switch on (low band)
ac lin 1 10g 10g
let y = -i(vtankp)/0.5
let const.c_on = imag(y)/(2*pi*1e10)*1e15
let const.q_on = imag(y)/real(y)
tran 0.5p 1n
* The window starts at 0.1 ns, which skips the first cycle of the drive.
let late = time ge 0.1n
let worst = vecmax(abs(v(on) - v(xdut.swp))*late)
let other = vecmax(abs(v(on) - v(xdut.swn))*late)
if other > worst
  let worst = other
end
let const.vox_on = worst

* switch off (high band)
setplot const
alter von dc = 0
alter vonb dc = $&vdd_v
op
let const.off_ua = -i(vonb)*1e6
ac lin 1 10g 10g
let y = -i(vtankp)/0.5
let const.c_off = imag(y)/(2*pi*1e10)*1e15
let const.q_off = imag(y)/real(y)
tran 0.5p 1n
let late = time ge 0.1n
let worst = vecmax(abs(v(on) - v(xdut.swp))*late)
let other = vecmax(abs(v(on) - v(xdut.swn))*late)
if other > worst
  let worst = other
end
let sw_lo = vecmin(v(xdut.swp)*late + (1 - late)*10)
let const.vox_off = worst
let const.vsw_min = sw_lo

setplot const
let step = c_on - c_off
let vox_on_mv = vox_on*1e3
let vox_off_mv = vox_off*1e3
let vsw_min_mv = vsw_min*1e3
echo "c_on_ff = $&c_on"
echo "c_off_ff = $&c_off"
echo "step_ff = $&step"
echo "q_on = $&q_on"
echo "q_off = $&q_off"
echo "vox_on_mv = $&vox_on_mv"
echo "vox_off_mv = $&vox_off_mv"
echo "vsw_min_off_mv = $&vsw_min_mv"
echo "onb_current_ua = $&off_ua"
.endc
.end
