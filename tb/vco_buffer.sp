vco_buffer bench: swing into the divider input, gain, input capacitance and common mode
.include netlist/vco_buffer.spice
.include tb/divider_input.sp

.options method=gear reltol=1e-4

Vvdd vdd 0 {vdd}

* tank drive as the macro's tank swings at tt, 0.27 V peak per side at 10 GHz, 0.1 V below vdd
Vsrcp srcp 0 dc {vdd - 0.1} ac 0.5 sin({vdd - 0.1} 0.27 10g 0 0 0)
Vsrcn srcn 0 dc {vdd - 0.1} ac 0.5 180 sin({vdd - 0.1} 0.27 10g 0 0 180)
Rsrcp srcp tankp 20
Rsrcn srcn tankn 20

Xbuf tankp tankn outp outn vdd 0 vco_buffer
Xdiv outp outn vdd 0 divider_input

* 1 mA sinks with the geometry of the mirror's buffer outputs, so the drain capacitance is real
Iset 0 gate dc 200u
XMref gate gate 0 0 sg13_lv_nmos w=28u l=0.2u ng=4
XMsinkp outp gate 0 0 sg13_lv_nmos w=140u l=0.2u ng=20
XMsinkn outn gate 0 0 sg13_lv_nmos w=140u l=0.2u ng=20

.control
* quiescent point
op
let vcm_dc = (v(outp) + v(outn))/2*1e3
let i_sink = @n.xmsinkp.nsg13_lv_nmos[ids]*1e3
echo "vcm_out_dc_mv = $&vcm_dc"
echo "i_sink_ma = $&i_sink"

* input admittance per side in the differential mode, 10 GHz
ac lin 1 10g 10g
let yin = (v(srcp) - v(tankp))/20/v(tankp)
let cin = imag(yin)/(2*pi*10e9)*1e15
let rin = 1/real(yin)
echo "cin_ff = $&cin"
echo "r_in_ohm = $&rin"

* large signal, read over the last 5 cycles
tran 0.2p 2n 0 0.5p
let vdout = v(outp) - v(outn)
let vdin = v(tankp) - v(tankn)
let vcm = (v(outp) + v(outn))/2
meas tran outmax max vdout from=1.5n to=2n
meas tran outmin min vdout from=1.5n to=2n
meas tran inmax max vdin from=1.5n to=2n
meas tran inmin min vdin from=1.5n to=2n
meas tran cmavg avg vcm from=1.5n to=2n
let swing = (outmax - outmin)/2*1e3
let gain = (outmax - outmin)/(inmax - inmin)
let vcm_out = cmavg*1e3
echo "swing_mv = $&swing"
echo "gain = $&gain"
echo "vcm_out_mv = $&vcm_out"
.endc

.end
