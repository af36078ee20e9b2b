Kohtune drawn core: start-up ratio at 10 GHz against the tank inductor's loss
.include netlist/vco_core.spice
.include netlist/tank_inductor.spice
.include tb/iref_source.sp

.param tune = 0

* supplies and controls, low band, enabled
VDD vdd 0 {vdd}
VEN en_hv 0 {vdd}
VENB en_hvb 0 0
VAON a_on 0 {vdd}
VAOFF a_off 0 0
VBON b_on 0 {vdd}
VBOFF b_off 0 0
VTUNE vtune 0 {0.1 + tune * (vdd - 0.2)}
XIREF iref vdd 0 iref_source

* buffer outputs held at their DC level
VOUTP outp 0 {vdd - 0.9}
VOUTN outn 0 {vdd - 0.9}

* core with its coil, driven differentially
* The coil stays in place so that the tank sits at its own DC level through the centre-tap
* network. Its admittance is taken off again with the second coil below.
XCORE tankp tankn ct vtune a_on a_off b_on b_off en_hv en_hvb iref outp outn vdd 0 vco_core
XCOIL tankp tankn ct 0 tank_inductor
ITANK tankn tankp dc 0 ac 1

* coil alone, same drive
XREF coilp coiln coilct 0 tank_inductor
VREFDC coilct 0 {vdd}
IREF coiln coilp dc 0 ac 1

.options method=gear reltol=1e-4
.control
foreach tune_value 0 1
  alterparam tune = $tune_value
  reset
  ac lin 3 9.9e9 10.1e9
  let y_total = 1 / v(tankp, tankn)
  let y_coil = 1 / v(coilp, coiln)
  let g_core = real(y_total - y_coil)
  let g_coil = real(y_coil)
  let ratio = -g_core[1] / g_coil[1]
  let g_core_ms = 1000 * g_core[1]
  let g_coil_ms = 1000 * g_coil[1]
  print g_core_ms g_coil_ms
  echo "startup_ratio = $&ratio"
  destroy all
end
.endc
.end
