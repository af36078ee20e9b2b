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

Figures from two runs of the same netlists (commits 0616528 and 7e38c9f differ only in docs and
records). The extracted column is from `signoff run signoff/kohtune.toml` in `bash .ci/run` on a
clean clone of 7e38c9f (the core extracted, the rest schematic). The schematic column is from
`signoff sim signoff/kohtune.toml function startup tuning tuning_gain tuning_rf --schematic` on
0616528 (every block a schematic, the same corners and samples). Each figure is the worst over
both bands, both tuning ends and both rail ends where the row asks for them, and over the
corners of the row, and the last column says where the extracted figure fell.

| Row | Limit | Schematic | Extracted core | Worst at |
|---|---|---|---|---|
| function_tt, steady output at mid-tune | at least 200 mV | 340 mV | 299 mV | tt, band 0 |
| function | at least 200 mV | 283 mV | 249 mV | ss, band 0 |
| startup, output 30 ns after en at 1.40 V | at least 200 mV | 277 mV | 246 mV | ss, band 0, vtune 0.1 V |
| startup_mismatch, 20 samples | at least 150 mV | 263 mV | 217 mV | ss, band 0, vtune 0.1 V |
| coverage_low | at most 9.7 GHz | 9.719 GHz, missed | 9.511 GHz | ff |
| coverage_high | at least 10.3 GHz | 10.820 GHz | 10.405 GHz | ss |
| band_tuning | at least 5 % | 9.05 % | 8.31 % | ss |
| band_overlap | at least 150 MHz | 162 MHz | 170 MHz | ss |
| power | at most 19 mW | 10.4 mW | 10.3 mW | tt, band 1 |
| phase_noise | at most -98 dBc/Hz | not measured, the model is not built | | |
| model_agreement | at most 2 % | not measured, the model is not built | | |
| varactor_oxide (own) | at most 1650 mV | 1621 mV | 1575 mV | ff, band 1, top of vtune, 1.60 V |
| junction_forward (own) | at most 500 mV | 240 mV | 199 mV | tt, band 1, top of vtune, 1.60 V |
| standby (own) | at most 10 uA | 7.9 uA | 7.9 uA | ff, 1.60 V |
| bias_ready (own) | at most 10 mV | 4.2 mV | 4.1 mV | tt, band 1, top of vtune, 1.40 V |
| bias_noise (own) | at most -108 dBc/Hz | -108.9 dBc/Hz | -110.3 dBc/Hz | ff |
| pushing (own) | at most 100 MHz/V | 68 MHz/V | 59 MHz/V | ss |
| gain_ratio (own) | at most 2 | 1.90 | 1.90 | tt |
| coverage_low_rf (own) | at most 9.7 GHz | 9.885 GHz, missed | 9.653 GHz | ff |
| coverage_high_rf (own) | at least 10.3 GHz | 10.864 GHz | 10.434 GHz | ss |
| startup_1v35 (stretch) | at least 200 mV | 259 mV | 230 mV | ss, band 0, vtune 0.1 V |
| phase_noise_stretch (stretch) | at most -104 dBc/Hz | not measured | | |

The band plan is centred on the extracted core, which runs 2 to 5 % lower in frequency than the
schematic, so the two coverage rows that the schematic misses are expected there and are judged
on the extracted core. On the extracted core the coverage margins are 189 MHz at the ff bottom
and 105 MHz at the ss top in the standard model form, and 47 and 134 MHz in the RF form. The
worst mismatch sample of `startup_mismatch` is sample 1 of the fixed-seed draw.

In the kit's RF model form the macro stops oscillating at the bottom of the tuning range at ff
(function bench run once at ss and ff in that form, see the design notes), although the core's
small-signal start-up ratio there stays near 1.7. The RF coverage rows at that point read the
frequency of a decaying tank. This is open and on the pending list.

Phase noise is an estimate from `.noise` through the ISF, because ngspice has no periodic noise
analysis and its devices are silent in transient. The model that gives it comes next and is on
the pending list. Eq. 32 of "Phase noise of a common-collector Colpitts VCO by the impulse
sensitivity function" (section 3), evaluated with the measured tank swing, tank resistance and
tail current, gives -103.2 dBc/Hz at the worst corner (ff, low band), which is 5.2 dB under the
specification's limit (details under Verification).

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
| outp, outn | output | common mode 0.40 to 0.71 V over the corners, 0.9 to 1.0 V under vdd | into the divider input |

The reference diode stays on while en is 0, so the PLL's 200 uA keeps flowing into the iref pin
at its normal level and the varactor bias stays ready. With en low the macro draws at most
7.9 uA from vdd and vddd together (ff, 85 C, 1.60 V), most of it tail leakage. With vddd absent, both shifted controls read 0. After
power-up the varactor bias needs about 60 us before the first enable, estimated from its
1 Mohm, 12 pF filters and not simulated.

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

`bash .ci/run` on a clean clone of commit 7e38c9f with an empty HOME, with a copy of the shared
folder beside it, took 1061 s on 8 cores, against the 30 minutes that CI aims at. The spec check
of `signoff/kohtune.toml` took 998 s of it, so about 12 minutes remain for the model's bench.
It ran pytest (185 passed, 1 expected failure), then `signoff run` on `signoff/kohtune.toml` and `signoff/vco_core.toml`.
The first ended SIGNOFF OPEN: 18 of its 20 binding rows are met and the two that need the model
are on the pending list. The second ended SIGNOFF PASS. A second clean-clone run of commit
d058cd3, which adds only docs and a pending row, took 1003 s and gave the same table.

The drawn core alone (`signoff/vco_core.toml`, kind analog, the same three corners) passes the
kit's DRC deck with no error and matches its schematic in LVS. Its own row, `core_startup`, holds
the extracted core's negative conductance against the coil's loss at 10 GHz in the low band at
both tuning ends, at least 1.5: 2.30 and 2.20 at tt, 2.43 and 2.34 at ss, 1.84 and 1.74 at ff.

Two planted faults are run by the sign-off. `tests/faults/swapped_enable.patch` drives the
shifted enable and its complement onto each other's nets in the controls leaf and must turn
`function_tt` from met to missed. `tests/faults/tail_riser_on_tailp.patch` draws the n-side tail
risers onto the p-side strap in the layout script and must fail LVS. Both were caught in the run above.

### Block benches

Run by hand with `signoff sim signoff/kohtune.toml BENCH --corner tt,ss,ff` on the netlists of
commit 0616528 (schematic blocks; the pair at mid-tune of the high band).

| Bench | Figure | tt | ss | ff |
|---|---|---|---|---|
| pair | start-up ratio at 10 GHz (negative conductance over tank loss) | 1.98 | 2.10 | 1.68 |
| pair | common-mode loop gain, worst over 1 to 40 GHz | 0.31 | 0.25 | 0.37 |
| mirror | core tail current at the emitters' DC level | 1.84 mA | 1.59 mA | 2.13 mA |
| mirror | gate line to 90 % after en | 1.83 ns | 1.98 ns | 1.71 ns |
| varactor | capacitance swing per side at 10 GHz, vtune 0.1 V to vdd - 0.1 V | 150 fF | 148 fF | 148 fF |
| varactor | lowest Q at 10 GHz (the top of the range, feeds included) | 4.5 | 4.7 | 4.2 |
| band_switch | step per side and Q with the switch on | 114 fF, 17.7 | 127 fF, 15.9 | 101 fF, 17.2 |
| band_switch | switch gate to drain with the switch on | 1517 mV | 1419 mV | 1616 mV |
| buffer | gain with 0.27 V per side on the tank's DC level | 0.80 | 0.71 | 0.87 |
| level_shift | output with vddd absent while vdd ramps | 0.1 uV | 0.01 uV | 3.6 uV |

The band switch's gate sits at vdd while the switch is on, so its oxide sees up to 1616 mV at ff
and 1.60 V. That is under the kit's 1650 mV, and no row holds it.

### Phase noise estimate

Eq. 32 with n = 0.6, the pair bench's tank resistance (202, 220 and 175 ohm per side at tt, ss
and ff), the mirror's tail current at the emitters and the tank swing per side from the
`tuning_point` bench on the extracted core (0.19 to 0.25 V) gives -104.3 and -105.1 dBc/Hz at tt
(low and high band), -104.2 and -105.1 at ss, and -103.2 and -104.1 at ff. The worst is 5.2 dB
under the specification's -98 dBc/Hz, short of the 6 dB that the swing repair aimed to keep,
because the low band's swing at ff is only 0.19 V per side. The gate-bias noise alone adds
-109.8 dBc/Hz at the worst corner (`bias_noise`). The model that sums every source is the next
step.

### Crossings and tuning curves

`make crossings` (commit 0616528, `doc/crossings.txt`) ran startup, function, tuning and the
pair, mirror and varactor benches at ff with 1.40 V and 85 C, ss with 1.60 V and 0 C, tt at
1.40 V and 85 C and at 1.60 V and 0 C, and with the passives crossed against the transistors
(mos ss with res, cap and hbt bcs; mos ff with wcs), on the extracted core. Every figure that a
locked or own row judges stays inside its limit there. The tightest case is start-up at tt,
1.40 V and 85 C in the low band at vtune 0.1 V: 202.9 mV 30 ns after en, reached 20.0 ns after en,
which is also its steady swing (203.8 mV in the function bench). The pair's start-up ratio is
1.57 there, the lowest of the crossings. Coverage at the crossings runs from 8.79 to 10.39 GHz
(ff transistors with wcs passives) to 9.57 to 11.23 GHz (ss with bcs passives).

`make tuning-curve` (commit c1144ad, `doc/tuning_curve.txt` and `doc/tuning_curve.png`, extracted
core) gives a peak-to-average gain of 1.88 and 1.90 at tt, 1.92 and 1.93 at ss and 1.85 and
1.85 at ff (low and high band).

### Records from the first cut

The ISF record (`doc/isf_tt_16.txt` and `doc/isf_tt_16.png`) comes from `make isf` on the first
cut's schematic and was not rerun on this design. It gave an rms of the extracted ISF per tank
half of 0.414 (low band) and 0.415 (high band), against 0.354 for the ideal tank's sin/N. The
impulse deck now instantiates the macro's top level and reaches the tank nodes from outside.

Known misses among the tests: `test_letter_example_optimum_near_the_letter_value` is marked as an
expected failure, because eq. 32 as printed gives n = 0.48 for the letter's own example, not the
0.3 of its figure.

Open items are in `signoff/pending`, which CI prints: the phase-noise model, its two rows, its
noise sources, its planted fault and the datasheet.
