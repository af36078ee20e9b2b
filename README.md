# Kohtune

Kohtune is a 10 GHz differential LC VCO hard macro in IHP SG13G2 for the clock PLL of an
accelerator chip. A common-collector Colpitts pair on npn13G2 drives a tank whose inductor sits
outside the drawn core. Four groups of MOS varactors tune within a band, a switched MIM capacitor
selects one of two bands, a tail mirror copies the PLL's 200 uA reference, and emitter followers
drive the divider. The capacitive ratio n of the Colpitts core was chosen by the impulse
sensitivity function (ISF) under a bound on the tank swing. The macro runs from a 1.40 to
1.60 V analog rail over 0 to 85 C.

```
                 vdd
                  |
                 XRDROP (330 ohm) with 200 uA from the mirror, 1.9 pF to vss: tank DC 0.1 V below vdd
                  |  ctbias
                 XRCM (rppd, about 50 ohm): damps the common mode
                  |  ct
          +--- tank_inductor (coupled halves, k = 0.5, 0.366 nH per half, Q 12) ---+
          |                                                                        |
  tankp --+-- varactor (vtune, four gate groups on a quiet bias) --- band_switch ---+-- tankn
          |                                                                        |
     colpitts_pair: Q1, Q2 (Nx = 8), C1 base to emitter, one C2 between the emitters, n near 0.6
          |  emitp                                                        emitn  |
     tail_mirror (iref, en): core tails 1 : 8.75, buffer tails 1 : 5, centre-tap sink 1 : 1
          |
     vco_buffer: followers on tankp, tankn -> outp, outn -> divider input
```

The drawn core `vco_core` holds the pair with C1 and C2, the varactor with its bias network,
the band switch, the tail mirror and the centre-tap network. It is drawn by
`layout/vco_core.py` (`doc/vco_core.png`, 198 um by 322 um), and every row below is judged on its
extraction. The level shifters (`vco_controls`), the buffer and the coil model stay schematics,
so the sign-off prints "met on the schematic" for rows that also use them.

The varactor gates sit on four taps of an rhigh string (1.24, 1.02, 0.86 and 0.69 V at tt),
each filtered by 1 Mohm and 12 pF and fed to its gates through 2 kohm. The string current is the
difference of two gate voltages over an rhigh resistor, so the taps follow neither vdd nor the
resistor corner, and the current source is cascoded so that supply pushing stays small. The
bias stays up while en is low, so the gates are at their final bias when the oscillator starts.

## Results

Figures from two runs of commit COMMIT. The extracted column is from `signoff run
signoff/kohtune.toml` in `bash .ci/run` on a clean clone (the core extracted, the rest
schematic). The schematic column is from `signoff sim signoff/kohtune.toml function startup
tuning tuning_gain tuning_rf --schematic` (every block a schematic, the same corners and
samples). "Worst" is the worst value over both bands, both tuning ends and both rail ends where
the row asks for them, and the corners of the row.

RESULTS

Phase noise is an estimate from `.noise` through the ISF, because ngspice has no periodic noise
analysis and its devices are silent in transient. The model that gives it comes next and is on
the pending list. Eq. 32 of "Phase noise of a common-collector Colpitts VCO by the impulse
sensitivity function" (section 3), evaluated with the measured tank swing, tank resistance and
tail current, gives EQ32 (details under Verification).

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.40 to 1.60 V | analog rail |
| vss | ground | 0 V | substrate |
| vddd | supply | 1.08 to 1.32 V | core-logic rail, feeds only the input level shifters |
| en | input | vddd CMOS | 1 runs the macro, 0 stops the core and buffer currents |
| band | input | vddd CMOS | 0 selects the low band, 1 the high band |
| vtune | input | 0.1 V to vdd - 0.1 V | frequency rises with vtune |
| iref | input | 200 uA sunk | 0.58 to 0.77 V over the corners, with en high or low |
| outp, outn | output | common mode 0.55 to 0.72 V (about vdd - 0.95 V) | into the divider input |

The reference diode stays on while en is 0, so the PLL's 200 uA keeps flowing into the iref pin
at its normal level and the varactor bias stays ready. With en low the macro draws at most
STANDBY from vdd and vddd together. With vddd absent, both shifted controls read 0. After
power-up the varactor bias needs about 50 us (its 1 Mohm, 12 pF filters) before the first enable.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` here), ngspice 45 or later,
KLayout, Magic and Netgen, GNU make, Python 3.11 or later, and the `signoff` command. `signoff`
is the project's sign-off tool. It is installed on the build machines, not by this repository,
and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

On a fresh machine, from the repository's root:

```
make setup     # Python environment in build/venv with numpy, scipy, matplotlib and pytest
make check     # pytest, the drawn core and its extraction, then signoff run on every configuration
```

`bash .ci/run` does the same two steps and is what CI runs. `make check` prints the pending list
before the sign-off runs. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core into `build/layout/vco_core.gds` |
| `make extracted` | extracts the core and writes the reduced netlist that the rows simulate |
| `make layout-png` | writes `doc/vco_core.png` from the GDS |
| `make tuning-curve` | both bands in 11 steps of vtune at tt, ss and ff on the extracted core; writes `doc/tuning_curve.*` |
| `make crossings` | startup, function, tuning and the pair, mirror and varactor benches at the corner crossings; writes `doc/crossings.txt` |
| `make n-choice` | eq. 32 against n, free and with the swing bound; writes `doc/n_choice.png` |
| `make isf`, `make isf64` | impulse runs at tt on the schematic, 16 or 64 phases a band |
| `signoff sim signoff/kohtune.toml BENCH --corner tt` | one bench at one corner, while designing |

The block benches (`tuning_point`, `pair`, `varactor`, `band_switch`, `mirror`, `level_shift`,
`buffer`) are run by hand with `signoff sim`. No row uses them, so `signoff run` does not run
them.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a block, and the top level `kohtune_vco` |
| `layout/` | the klayout.db script of the drawn core and its PNG writer |
| `tb/` | ngspice benches and the bench fixtures (drivers, loop filter, bias generator, divider input) |
| `kohtune/` | Python: ISF extraction, eq. 32, the impulse runs, the tuning figures, the gain, pushing and bias-noise bench, the RF-form bench, the extraction reduction, the crossing runs |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the corner crossings, kept out of `signoff/` |
| `tests/` | pytest tests, and planted faults in `tests/faults/` |
| `doc/` | design review, design notes, generated plots and records |

## Verification

VERIFICATION
