Kohtune pair: negative conductance and common-mode loop gain against the tank
.include netlist/colpitts_pair.spice
.include netlist/tail_mirror.spice
.include netlist/varactor.spice
.include netlist/band_switch.spice
.include netlist/tank_inductor.spice
.include netlist/vco_buffer.spice
.include netlist/kohtune_vco.spice
.include tb/iref_source.sp
.include tb/divider_input.sp

.param band_sel = 1
.param tune_sel = 0.5
.param mode = 1

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0

* Pair with its own tails, driven at the bases: mode 1 differential, mode 0 common
VPP basep 0 dc {vdd - 0.1} ac 0.5
VPN basen 0 dc {vdd - 0.1} ac {mode > 0.5 ? -0.5 : 0.5}
XIREF iref vdd 0 iref_source
XPAIR basep basen emitp emitn vdd 0 colpitts_pair
XMIR iref ref en enb emitp emitn bufp bufn ctbias vdd 0 tail_mirror
VBUFP bufp 0 {vdd - 0.9}
VBUFN bufn 0 {vdd - 0.9}

* The rest of the tank, driven the same way
VTP tankp 0 dc {vdd - 0.1} ac 0.5
VTN tankn 0 dc {vdd - 0.1} ac {mode > 0.5 ? -0.5 : 0.5}
VTUNE vtune 0 {0.1 + tune_sel * (vdd - 0.2)}
VON on 0 {(1 - band_sel) * vdd}
VOFF off 0 {band_sel * vdd}
XCOIL tankp tankn ct 0 tank_inductor
* centre tap as in vco_core
XRCM ct ctbias 0 rppd w=10u l=1.6u b=0
XRDROP vdd ctbias 0 rppd w=4u l=4.8u b=0
XCCT ctbias 0 cap_cmim w=36u l=36u
XVAR tankp tankn vtune ref iref vdd vdd 0
+ gatep_top gaten_top gatep_high gaten_high gatep_middle gaten_middle gatep_low gaten_low
+ quiet_top quiet_high quiet_middle quiet_low varactor
XBAND tankp tankn on off en 0 band_switch
XBUF tankp tankn outp outn vdd 0 vco_buffer
XWIRE tankp tankn ct outp outn vtune iref_pin 0 kohtune_wires
RIREFPIN iref_pin 0 1meg
XBUFTAILP outp bias 0 0 sg13_lv_nmos w=140u l=0.2u ng=20
XBUFTAILN outn bias 0 0 sg13_lv_nmos w=140u l=0.2u ng=20
VBIAS bias 0 0.55
XDIV outp outn vdd 0 divider_input

.options method=gear reltol=1e-4
.control
set values = ( )
foreach mode_value 1 0
  alterparam mode = $mode_value
  reset
  ac lin 391 1e9 40e9
  let y_pair = -i(VPP) / v(basep)
  let y_tank = -i(VTP) / v(tankp)
  let g_pair = real(y_pair)
  let g_tank = real(y_tank)
  let b_total = imag(y_pair + y_tank)
  let ratio = -g_pair / g_tank

  * resonances: susceptance of pair and tank together rising through zero
  let n = length(frequency)
  let k = 1
  let best = -1e9
  let f_best = 0
  while k < n
    if b_total[k - 1] < 0 & b_total[k] >= 0
      if ratio[k] > best
        let best = ratio[k]
        let f_best = real(frequency[k])
      end
    end
    let k = k + 1
  end
  if $mode_value = 1
    let f10 = 9
    while real(frequency[f10]) < 10e9
      let f10 = f10 + 1
    end
    let g_dm_ms = -1000 * g_pair[f10]
    let g_tank_dm_ms = 1000 * g_tank[f10]
    let ratio_dm = ratio[f10]
    let f_dm = f_best / 1e9
    set dm_values = ( "$&g_dm_ms" "$&g_tank_dm_ms" "$&ratio_dm" "$&f_dm" )
  else
    * worst ratio over the whole sweep, resonant or not, and the resonance if there is one
    let cm_loop = vecmax(ratio)
    let f_cm = f_best / 1e9
    set cm_values = ( "$&cm_loop" "$&f_cm" )
  end
end
echo "g_neg_dm_ms = $dm_values[1]"
echo "g_tank_dm_ms = $dm_values[2]"
echo "startup_ratio = $dm_values[3]"
echo "f_dm_ghz = $dm_values[4]"
echo "cm_loop_gain = $cm_values[1]"
echo "f_cm_resonance_ghz = $cm_values[2]"
.endc
.end
