# Kohtune

Kohtune is a 10 GHz differential LC VCO hard macro in IHP SG13G2 for the clock PLL of an
accelerator chip. A common-collector Colpitts pair on npn13G2 drives a tank whose inductor sits
outside the drawn core. MOS varactors tune within a band, a switched MIM capacitor selects one of
two bands, a tail mirror copies the PLL's 200 uA reference, and emitter followers drive the
divider. The capacitive ratio n of the Colpitts core was chosen by the impulse sensitivity
function (ISF). The macro runs from a 1.40 to 1.60 V analog rail over 0 to 85 C.

```
                 vdd
                  |
                 XRCM (rppd, about 50 ohm): damps the common mode
                  |  ct
          +--- tank_inductor (coupled halves, k = 0.5, 0.4 nH per half, Q 12) ---+
          |                                                                      |
  tankp --+-- varactor (vtune, three gate groups) --- band_switch (band) --------+-- tankn
          |                                                                      |
     colpitts_pair: Q1, Q2 (Nx = 8), C1 base to emitter, one C2 between the emitters
          |  emitp                                                      emitn  |
     tail_mirror (iref, en): core tails 1 : 8.75, buffer tails 1 : 5
          |
     vco_buffer: followers on tankp, tankn -> outp, outn -> divider input
```

This is the first cut. Every block is transistors on the schematic, the core is not drawn yet,
and the phase-noise model is not built yet, so the phase-noise and model rows are open.

## Results

All figures are from the schematic with estimated wire loads (nothing is extracted yet), from the
CI run of commit e38304b (`bash .ci/run` on a clean clone, recorded under "Verification" below).
"Worst" is the worst value over both bands, both tuning ends where the row asks for them, and the
corners of the row, and the corner column names where it fell.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| function_tt, steady output at mid-tune | at least 200 mV | 547 mV | tt | schematic |
| function | at least 200 mV | 466 mV | ss | schematic |
| startup, output 30 ns after en | at least 200 mV | 467 mV | ss | schematic |
| startup_mismatch, 20 samples | at least 150 mV | 439 mV | ss | schematic |
| coverage_low | at most 9.7 GHz | 9.515 GHz | ff | schematic |
| coverage_high | at least 10.3 GHz | 10.474 GHz | ss | schematic |
| band_tuning | at least 5 % | 8.9 % | ss | schematic |
| band_overlap | at least 150 MHz | 321 MHz | ss | schematic |
| power | at most 19 mW | 11.6 mW | tt | schematic |
| varactor_oxide (own row) | at most 1650 mV | 1628 mV | ff | schematic |
| phase_noise | at most -98 dBc/Hz | not measured, the model is not built | | |
| model_agreement | at most 2 % | not measured, the model is not built | | |
| startup_1v35 (stretch) | at least 200 mV | 445 mV | ss | schematic |
| phase_noise_stretch (stretch) | at most -104 dBc/Hz | not measured | | |

In the same run the output crossed 200 mV peak differential 4.3 to 8.2 ns after en over all
corners, bands and tuning ends, well inside the 30 ns. The common-mode swing at the tank stayed at
53 to 76 mV against 467 to 646 mV differential at the output, so the oscillation is differential.
Before en rises the macro draws about 0.41 mA at tt, nearly all of it the varactor bias divider.

Phase noise will be an estimate from `.noise` through the ISF, because ngspice has no periodic
noise analysis and its devices are silent in transient.

The impulse runs (`make isf`, schematic at tt, `doc/isf_tt_16.txt` and `doc/isf_tt_16.png`)
measure the oscillator's ISF with charge impulses on the tank, and their result is under
"Verification" below. The choice of n by eq. 32 of "Phase noise of a
common-collector Colpitts VCO by the impulse sensitivity function" (section 3) is in
`doc/n_choice.png`, and the reasons behind the sizes are in `doc/design_notes.rst`.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.40 to 1.60 V | analog rail |
| vss | ground | 0 V | substrate |
| vddd | supply | 1.08 to 1.32 V | core-logic rail, feeds only the input level shifters |
| en | input | vddd CMOS | 1 runs the macro, 0 stops the core and buffer currents |
| band | input | vddd CMOS | 0 selects the low band, 1 the high band |
| vtune | input | 0.1 V to vdd - 0.1 V | frequency rises with vtune |
| iref | input | 200 uA sunk | about 0.45 V at tt when enabled, pulled to vss while en is 0 |
| outp, outn | output | common mode near vdd - 0.9 V | into the divider input |

While en is 0 the varactor bias divider still draws about 0.33 to 0.46 mA from vdd, and the PLL's
200 uA flows to vss through the iref pin unless the PLL gates its generator. With vddd absent,
both shifted controls read 0.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` here), ngspice 45 or later,
GNU make, Python 3.11 or later, and the `signoff` command. `signoff` is the project's sign-off
tool. It is installed on the build machines, not by this repository, and only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

On a fresh machine, from the repository's root:

```
make setup     # Python environment in build/venv with numpy, scipy, matplotlib and pytest
make check     # pytest, then signoff run on every configuration in signoff/
```

`bash .ci/run` does the same two steps and is what CI runs. `make check` prints the pending list
before the sign-off run. Other targets:

| Target | What it does |
|---|---|
| `make isf` | impulse runs at tt, 16 phases a band, and the linearity check; writes `doc/isf_tt_16.*` |
| `make isf64` | the same with 64 phases, into `build/isf64` |
| `make n-choice` | eq. 32 against n for the design's values; writes `doc/n_choice.png` |
| `signoff sim signoff/kohtune.toml BENCH --corner tt` | one bench at one corner, while designing |

The block benches (`pair`, `varactor`, `band_switch`, `mirror`, `level_shift`, `buffer`) are run
by hand with `signoff sim`. No row uses them, so `signoff run` does not run them.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a block, and the top level `kohtune_vco` |
| `tb/` | ngspice benches and the bench fixtures (drivers, loop filter, bias generator, divider input) |
| `kohtune/` | Python: ISF extraction, eq. 32, the impulse runs, the tuning figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, and planted faults in `tests/faults/` |
| `doc/` | design review, design notes, generated plots and the ISF record |

## Verification

`bash .ci/run` on a clean clone of commit e38304b, with an empty HOME, took 438 s on 8 cores
(the spec check most of it, 13 s for the planted fault), against the 30 minutes that CI aims at.
pytest gave 97 passed and 1 expected failure, and `signoff run` ended SIGNOFF OPEN: every binding
row that has a bench is met, and the two rows that need the model are on the pending list. An
earlier CI run of commit 36ca272 gave the same figures to the last digit.

Block benches, run by hand with `signoff sim signoff/kohtune.toml BENCH --corner C` on the same
netlists (schematic, mid-tune of the high band for the pair):

| Bench | Figure | tt | ss | ff |
|---|---|---|---|---|
| pair | start-up ratio at 10 GHz (negative conductance over tank loss) | 2.68 | 2.95 | 2.20 |
| pair | common-mode loop gain, worst over 1 to 40 GHz | 0.18 | 0.12 | 0.24 |
| mirror | core tail current at the emitters' DC level | 2.00 mA | 1.75 mA | 2.28 mA |
| mirror | gate line to 90 % after en | 2.0 ns | 2.2 ns | 1.8 ns |
| band_switch | Q with the switch on | 24.2 | 21.8 | 23.5 |
| varactor | bias noise alone at the steepest point, 1 MHz | -99.5 dBc/Hz | -98.0 dBc/Hz | -100.5 dBc/Hz |

The ISF record (`make isf` at tt on the schematic, `doc/isf_tt_16.txt`, run after the pulse
charge fix in the design notes) gives an rms of the extracted ISF per tank half of 0.414 in the
low band and 0.415 in the high band, against 0.354 for the ideal tank's sin/N. The extracted ISF leads the ideal one by about
0.6 rad, as the plot shows. At one phase of the high band, -dq and 2 dq gave steps within 0.3 %
and 1.7 % of the expected ones. The run took 3 minutes on 8 cores.

Known misses among the tests: `test_letter_example_optimum_near_the_letter_value` is marked as an
expected failure, because eq. 32 as printed gives n = 0.48 for the letter's own example, not the
0.3 of its figure.

The planted fault `tests/faults/swapped_enable.patch` swaps the enable and its complement at the
tail mirror, and must turn `function_tt` from met to missed.

Open items are in `signoff/pending`, which CI prints. They include the model, the drawn core, the
layout fault, the model fault, the crossing runs and the varactor's RF-form loss.
