level_shift bench: edges, levels, fail-safe and static current
.include netlist/level_shift.spice

.options method=gear reltol=1e-4

* Three shifters run side by side. Xedge sees both rails and a toggling input. Xramp sees vddd at
* 0 V while vdd ramps up in 1 us. Xloss is high when vddd collapses at 300 ns with vdd up.

* edges and static current, both rails up
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Vdrive vdrive 0 {vddd}
Vstim stim 0 pwl(0 0 1n 0 1.05n {vddd} 4n {vddd} 4.05n 0)
XMdrvp in stim vdrive vdrive sg13_lv_pmos w=1u l=0.13u
XMdrvn in stim 0 0 sg13_lv_nmos w=0.5u l=0.13u
Xedge in out outb vddd vdd 0 level_shift

* loads like the mirror's enable switches
XMloadp 0 out 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
XMloadn 0 outb 0 0 sg13_lv_nmos w=6u l=0.13u ng=2

* vdd ramp with vddd absent, input held low by the unpowered logic
Vvddramp vddramp 0 pwl(0 0 1u {vdd})
Rinramp inramp 0 1k
Xramp inramp outramp outbramp 0 vddramp 0 level_shift
XMrampp 0 outramp 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
XMrampn 0 outbramp 0 0 sg13_lv_nmos w=6u l=0.13u ng=2

* vddd collapses under a high input
Vvddloss vddloss 0 pwl(0 {vddd} 300n {vddd} 400n 0)
Vvddloss2 vddloss2 0 {vdd}
Rinloss vddloss inloss 1k
Xloss inloss outloss outbloss vddloss vddloss2 0 level_shift
XMlossp 0 outloss 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
XMlossn 0 outbloss 0 0 sg13_lv_nmos w=6u l=0.13u ng=2

.control
* edges: in falls at 1 ns and rises at 4 ns
* Each time runs from in at half of vddd to out at 90 % (rise) or 10 % (fall) of vdd.
tran 1p 8n
let vhi = v(vdd)[0]
let vhalf = v(vddd)[0]/2
let v90 = 0.9*vhi
let v10 = 0.1*vhi
meas tran tinfall when v(in)=$&vhalf fall=1
meas tran toutfall when v(out)=$&v10 fall=1
meas tran tinrise when v(in)=$&vhalf rise=1
meas tran toutrise when v(out)=$&v90 rise=1
let t_rise = (toutrise - tinrise)*1e12
let t_fall = (toutfall - tinfall)*1e12
echo "t_rise_ps = $&t_rise"
echo "t_fall_ps = $&t_fall"

* levels and static current, settled states
meas tran vlow avg v(out) from=3n to=3.9n
meas tran vhigh avg v(out) from=7n to=8n
meas tran ilowvdd avg i(vvdd) from=3n to=3.9n
meas tran ilowvddd avg i(vvddd) from=3n to=3.9n
meas tran ihighvdd avg i(vvdd) from=7n to=8n
meas tran ihighvddd avg i(vvddd) from=7n to=8n
let v_low = vlow*1e3
let v_high = vhigh*1e3
let i_low = -(ilowvdd + ilowvddd)*1e6
let i_high = -(ihighvdd + ihighvddd)*1e6
echo "v_out_high_mv = $&v_high"
echo "v_out_low_mv = $&v_low"
echo "i_static_low_ua = $&i_low"
echo "i_static_high_ua = $&i_high"
set ilow = "$&i_low"
set ihigh = "$&i_high"

* vdd ramp with vddd absent, and loss of vddd under a high input
tran 1n 1.2u
meas tran vramp find v(outramp) at=1.2u
meas tran vrampmax max v(outramp) from=0 to=1.2u
meas tran vloss find v(outloss) at=1.2u
meas tran vlossbefore find v(outloss) at=290n
meas tran iramp avg i(vvddramp) from=1.1u to=1.2u
let v_failsafe = vramp*1e3
let v_loss = vloss*1e3
let v_before = vlossbefore*1e3
let i_failsafe = -iramp*1e6
let v_peak = vrampmax*1e3
echo "v_failsafe_mv = $&v_failsafe"
echo "v_failsafe_peak_mv = $&v_peak"
echo "v_loss_before_mv = $&v_before"
echo "v_loss_after_mv = $&v_loss"
echo "i_static_failsafe_ua = $&i_failsafe"
let i_low = $ilow
let i_high = $ihigh
let i_max = i_failsafe
if i_low > i_max
  let i_max = i_low
end
if i_high > i_max
  let i_max = i_high
end
echo "i_static_ua = $&i_max"
.endc

.end
