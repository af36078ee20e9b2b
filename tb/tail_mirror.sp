tail_mirror bench: currents, headroom, capacitance, gate noise and enable settling
.include netlist/tail_mirror.spice
.include tb/iref_source.sp

.options method=gear reltol=1e-4

* en0 = 1 holds the enable high for the DC and AC runs, en0 = 0 gives the rising edge at 5 ns
.param en0=1

Vvdd vdd 0 {vdd}
* emitter DC level, for the operating-point readings
Vemit emit 0 {vdd-1.0}

* generator and enable drive
Xsource irefsrc vdd 0 iref_source
Vmeter irefsrc iref 0
Ven ensrc 0 pwl(0 {vdd*en0} 5n {vdd*en0} 5.1n {vdd})
Venb enbsrc 0 pwl(0 {vdd*(1-en0)} 5n {vdd*(1-en0)} 5.1n 0)
Ren ensrc en 1k
Renb enbsrc enb 1k

* tails held at DC
Vtailp tailp 0 dc 0.4 ac 0
Vtailn tailn 0 dc 0.4
Vbufp bufp 0 dc 0.4
Vbufn bufn 0 dc 0.4

Vct ctsink 0 dc {vdd-0.15}
* own supply for the window timer, so its current is read apart from the generator's
Vtimer vdd_timer 0 {vdd}
Xdut iref ref en enb tailp tailn bufp bufn ctsink vdd_timer 0 tail_mirror

* copy with an ideal 200 uA, for the small-signal capacitances
* Its switches are all open, so the filter stays off the reading, and a 100 kohm feed from the
* reference holds the gate line at its operating point. The feed is real, so it does not change
* the imaginary part that is read.
Iac 0 iref2 dc 200u
Ven2 en2 0 0
Venb2 enb2 0 0
Egate2 gbias2 0 ref2 0 1
Rgate2 gbias2 xcap.gate 100k
Igate2 0 xcap.gate dc 0 ac 1
Vtailp2 tailp2 0 dc {vdd-1.0} ac 0
Vtailn2 tailn2 0 dc {vdd-1.0}
Vbufp2 bufp2 0 dc {vdd-1.0}
Vbufn2 bufn2 0 dc {vdd-1.0}
Vct2 ctsink2 0 dc {vdd-0.15}
Xcap iref2 ref2 en2 enb2 tailp2 tailn2 bufp2 bufn2 ctsink2 vdd 0 tail_mirror

.control
* enabled operating point, drains at 0.4 V
op
let iref_ua = i(vmeter)*1e6
let i_tail = -i(vtailp)*1e3
let i_tailn = -i(vtailn)*1e3
let i_buf = -i(vbufp)*1e3
let ratio_t = i_tail*1e3/iref_ua
let ratio_b = i_buf*1e3/iref_ua
let v_iref = v(iref)*1e3
let vdsat = @n.xdut.xmtailp.nsg13_lv_nmos[vdss]*1e3
let vemit = v(emit)
let vtrough = v(emit) - 0.3
let vhalf = v(vdd)/2
set vemit = "$&vemit"
set vtrough = "$&vtrough"
set vhalf = "$&vhalf"
echo "i_ref_ua = $&iref_ua"
echo "v_iref_mv = $&v_iref"
echo "i_tail_ma = $&i_tail"
echo "i_tailn_ma = $&i_tailn"
echo "i_buf_ma = $&i_buf"
echo "ratio_tail = $&ratio_t"
echo "ratio_buf = $&ratio_b"
echo "vdsat_mv = $&vdsat"

* gate line against the reference, and the final values for the enable edge
let g_op = v(xdut.gate)
let g_offset = (v(xdut.gate) - v(ref))*1e3
echo "gate_offset_mv = $&g_offset"
let i_op = i_tail
set g_op = "$&g_op"
set i_op = "$&i_op"

* gate-line noise, generator included
noise v(xdut.gate) vtailp dec 1 100k 1meg
setplot noise1
let n100k = onoise_spectrum[0]*1e9
let n1m = onoise_spectrum[1]*1e9
echo "gate_noise_100k_nv = $&n100k"
echo "gate_noise_1m_nv = $&n1m"
setplot op1

* headroom: sweep the core tail drain
dc vtailp 0 0.8 5m
let itail = -i(vtailp)
let i600 = itail[120]
let target = 0.95*i600
meas dc vhead when itail=$&target cross=1
let v_head = vhead*1e3
echo "v_headroom_mv = $&v_head"
meas dc iemit find itail at=$vemit
let i_emit = iemit*1e3
echo "i_tail_emit_ma = $&i_emit"
meas dc itrough find itail at=$vtrough
let i_trough = itrough*1e3
echo "i_tail_trough_ma = $&i_trough"

* gate line capacitance, 10 MHz
ac lin 1 10meg 10meg
let cgate = imag(1/v(xcap.gate))/(2*pi*10e6)*1e15
echo "c_gate_ff = $&cgate"

* core tail drain capacitance at the emitter level, 10 GHz
alter @igate2[acmag] = 0
alter @vtailp2[acmag] = 1
ac lin 1 10g 10g
let cdrain = -imag(i(vtailp2))/(2*pi*10e9)*1e15
echo "c_drain_ff = $&cdrain"

* enable edge at 5 ns
alterparam en0=0
reset
tran 10p 80n
let itail = -i(vtailp)
meas tran ten when v(en)=$vhalf rise=1
meas tran ioff avg itail from=1n to=4.5n
meas tran itimer_off avg i(vtimer) from=1n to=4.5n
meas tran itimer_on avg i(vtimer) from=70n to=80n
meas tran twin when v(xdut.window)=$vhalf fall=1
let gerr = 100*abs(v(xdut.gate)/$g_op - 1)
meas tran tg1 when gerr=1 fall=last
meas tran gend find v(xdut.gate) at=80n
meas tran fend find v(xdut.filt) at=80n
meas tran iend find itail at=80n
let t_window = (twin - ten)*1e9
let t_gate_1pct = (tg1 - ten)*1e9
let gate_err = (gend - $g_op)*1e3
let filt_err = (fend - $g_op)*1e3
let tail_err = 100*(iend*1e3/$i_op - 1)
let i_timer_off = abs(itimer_off)*1e9
let i_timer_on = abs(itimer_on)*1e9
echo "t_window_ns = $&t_window"
echo "t_gate_1pct_ns = $&t_gate_1pct"
echo "gate_err_mv = $&gate_err"
echo "filt_err_mv = $&filt_err"
echo "tail_err_pct = $&tail_err"
echo "i_timer_off_na = $&i_timer_off"
echo "i_timer_on_na = $&i_timer_on"
meas tran ifinal find itail at=80n
meas tran gfinal find v(xdut.gate) at=80n
let i90 = 0.9*ifinal
let g90 = 0.9*gfinal
meas tran t90 when itail=$&i90 rise=1
meas tran tg90 when v(xdut.gate)=$&g90 rise=1
let t_settle = (t90 - ten)*1e9
let t_gate = (tg90 - ten)*1e9
let i_off = ioff*1e6
echo "t_settle_ns = $&t_settle"
echo "t_gate_ns = $&t_gate"
echo "i_off_ua = $&i_off"
.endc

.end
