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

Phase noise comes from a model (`kohtune/model.py`, run by the command bench
`kohtune/model_bench.py`) that simulates the macro at each corner: the tank's C-V with the pair
held off, `.noise` runs that refer every source to the tank or to an emitter, and one transient
per band carrying charge impulses on the tank and on an emitter, from which it reads the impulse
sensitivity function (ISF). The datasheet, `doc/datasheet.rst`, gives the macro's figures per
corner and the model's breakdown.

## Results

Figures from two runs of the same circuit (the netlists of commits 0616528 and 9ab948a differ
only in a comment). The extracted column is from `signoff run signoff/kohtune.toml` in
`bash .ci/run` on a clean clone of 9ab948a (the core extracted, the rest schematic), which also
ran the model. The schematic column is from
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
| phase_noise, from the model | at most -98 dBc/Hz | not run | -98.6 dBc/Hz | ff, band 0 |
| model_agreement | at most 2 % | not run | 1.78 % | tt, band 0 |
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
| phase_noise_stretch (stretch) | at most -104 dBc/Hz | not run | -100.2 dBc/Hz, missed | tt, band 0 |

The band plan is centred on the extracted core, which runs 2 to 5 % lower in frequency than the
schematic, so the two coverage rows that the schematic misses are expected there and are judged
on the extracted core. On the extracted core the coverage margins are 189 MHz at the ff bottom
and 105 MHz at the ss top in the standard model form, and 47 and 134 MHz in the RF form. The
worst mismatch sample of `startup_mismatch` is sample 1 of the fixed-seed draw.

In the kit's RF model form the macro had little start-up margin at the bottom of the tuning
range at ff, because the RF form puts 40 ohm of gate resistance on each instance and each gate
group was one PCell. An AC run of the macro there gave a start-up ratio of 1.04 at 1.40 V in the
low band. Each group is now drawn as two or three PCells, and the reduced core keeps one device per
PCell (design notes). The figures in the table above come from the core before that split. On the
split core the tuning bench reads 8.835 to 10.361 GHz with 158 MHz of band overlap at ss, and the
RF bench at ff reads 9.513 GHz at the bottom of the low band, with 225 mV at the output. The
upward trim of the band plan that the split calls for is not done, and the item is on the pending
list.

Phase noise is an estimate from `.noise` through the ISF, because ngspice has no periodic noise
analysis and its devices are silent in transient. The model gives -100.2, -100.7 and
-98.6 dBc/Hz at 1 MHz in the worse band (the low band, mid-tune) at tt, ss and ff, and misses the
stretch figure of -104 dBc/Hz by 3.8 dB. The pair's base-resistance noise and the tank's loss
lead the breakdown (`doc/datasheet.rst`, `doc/model.txt`). The model's mid-tune frequency is
within 0.16 % of the transistors' in both bands at tt, ss and ff, now that it takes the running
pair's share of the tank capacitance from a drive run (design notes).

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
| `make model` | the model at tt, ss and ff on the extracted core; writes `doc/model.txt` and the datasheet's plots |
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
| `kohtune/` | Python: the phase-noise model and its bench, ISF extraction, eq. 32, the impulse runs, the tuning figures, the gain, pushing and bias-noise bench, the RF-form bench, the extraction reduction, the crossing runs |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the corner crossings, kept out of `signoff/` |
| `tests/` | pytest tests, their ngspice deck in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, generated plots and records |

## Verification

`bash .ci/run` on a clean clone of commit 3359e79, with an empty HOME and a copy of the shared
folder beside it, took 3558 s on 8 cores, about twice the 30 minutes that CI aims at. pytest:
231 passed, 1 expected failure. `signoff/kohtune.toml`: SIGNOFF PASS, all 20 binding rows met
(spec 2718 s, of which the model bench ran its three corners side by side), both planted faults
caught (754 s, the model's fault rerunning the model at three corners after `make extracted`).
`signoff/vco_core.toml`: SIGNOFF PASS. With the impulse schedule of that commit the model reads
-100.05, -100.55 and -98.51 dBc/Hz (tt, ss, ff, low band) and 1.78 % at tt; the tables of the
datasheet and `doc/model.txt` come from the earlier schedule (commit 9ab948a) and differ from
these by at most 0.14 dB. The CI time is open: the model bench's impulse runs and the model fault's
rerun take most of the excess.

`bash .ci/run` on a clean clone of commit 9ab948a, with an empty HOME and a copy of the shared
folder beside it, ran pytest (225 passed,
1 expected failure) and the spec check of `signoff/kohtune.toml` (all 20 binding rows met, 2716 s
on 8 cores, of which the model bench took 988 to 1044 s a corner, side by side with the other
benches). Its transistor figures are the README's and the datasheet's. Its planted-fault check
caught the enable fault, but the model's fault of that commit left a node floating and its runs
had not finished after 30 minutes, so the run was stopped before the faults and the drawn core's
configuration were done (design notes, "A planted fault that left a node floating").

The drawn core alone (`signoff/vco_core.toml`, kind analog, the same three corners) passes the
kit's DRC deck with no error and matches its schematic in LVS. Its own row, `core_startup`, holds
the extracted core's negative conductance against the coil's loss at 10 GHz in the low band at
both tuning ends, at least 1.5: 2.30 and 2.20 at tt, 2.43 and 2.34 at ss, 1.84 and 1.74 at ff.

Three planted faults are run by the sign-off. `tests/faults/swapped_enable.patch` drives the
shifted enable and its complement onto each other's nets in the controls leaf and must turn
`function_tt` from met to missed. `tests/faults/left_out_filter_caps.patch` leaves the two upper
tap filters' capacitors out of the varactor bias, in the schematic and the layout, and is built
with `make extracted`; it must turn `phase_noise` from met to missed, because the gates then carry
the filter resistors' noise. `tests/faults/tail_riser_on_tailp.patch` draws the n-side tail
risers onto the p-side strap in the layout script and must fail LVS.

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

### Phase noise and the model

`make model` (commit 9ab948a, extracted core, `doc/model.txt`, `doc/model_tuning.png`,
`doc/model_phase_noise.png`) and the model bench in the CI run of the same commit gave the same
figures. At 1 MHz and mid-tune the model gives, in the low and high band, -100.2 and
-101.9 dBc/Hz at tt, -100.7 and -101.8 at ss, and -98.6 and -100.7 at ff. The largest
contribution at every corner is the pair's base-resistance noise (-104.6 to -106.6 dBc/Hz),
followed by the tank's loss (-105.0 to -109.3). The tail mirror's reference noise, which the
tails carry into the emitters in common mode and which moves the frequency through the static
shift of -35 GHz/A, is third at ff in the low band (-105.7). Its mean sensitivity was checked
there at a larger current and a smaller step (design review). The design review of the model
lists what it leaves out and which simplifications make it pessimistic. At those commits the
mid-tune frequency of the model was 1.8 % (low band) and 1.2 % (high band) below the
transistors at tt, 1.4 and 0.9 % at ss and 2.5 and 1.8 % at ff; only tt is a row.

The running pair lowers the capacitance that C1 and C2 present to the tank, and the C-V with the
pair held off missed it (design notes, "Model frequency below the transistors"). The model bench
now reads that share from a run with the tank driven at its amplitude. At commit 7804f0f,
`signoff sim signoff/kohtune.toml model --corner C --samples 0` on the extracted core, one
corner at a time with three ngspice runs at a time, gave:

| Corner | Wall time | Frequency error, low / high band | Phase noise, low / high band | Pair's share, low / high band |
|---|---|---|---|---|
| tt | 213 s | 0.12 / 0.14 % | -100.02 / -101.85 dBc/Hz | -13.8 / -8.6 fF |
| ss | 226 s | 0.10 / 0.12 % | -100.52 / -101.57 dBc/Hz | -11.7 / -7.0 fF |
| ff | 229 s | 0.15 / 0.16 % | -98.46 / -100.52 dBc/Hz | -17.9 / -11.6 fF |

The lower capacitance raises the gate-bias gains, so the gate-bias term is about 0.5 dB higher
than in the datasheet's tables, which come from `make model` at commit 9ab948a.

Eq. 32 alone, with the measured swing, the pair bench's tank resistance and the tail current,
had given -103.2 dBc/Hz at the worst corner (ff, low band). The model's figure is 4.6 dB worse
there. Its tank, collector-shot and base-resistance terms together read -100.8 dBc/Hz, 2.4 dB
above eq. 32, with the measured ISF and a tank resistance of 154 ohm per side from the `.noise`
referral against 175 ohm from the pair bench. The tails, the mirror, the emitter resistance and
the gate bias add the other 2.2 dB.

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

### Records

The ISF record (`doc/isf_tt_16.txt` and `doc/isf_tt_16.png`) comes from `python3 -m
kohtune.isf_run --phases 16` (what `make isf` runs) on the schematic at tt at commit 5209008,
with the impulses read at their charge centroid. The rms of the extracted ISF per tank half is
0.374 (low band) and 0.370 (high band), against 0.354 for the ideal tank's sin/N, and it leads
the ideal tank by 0.47 and 0.42 rad. The design notes explain both from runs (amplitude-to-phase
conversion while the amplitude settles after each impulse). The impulse pipeline is tested end
to end in ngspice on a van der Pol LC tank whose ISF is known in closed form
(`tests/test_isf_closed_form.py`, deck `tests/cases/isf_lc_oscillator.sp`).

Known misses among the tests: `test_letter_example_optimum_near_the_letter_value` is marked as an
expected failure, because eq. 32 as printed gives n = 0.48 for the letter's own example, not the
0.3 of its figure.

Open items are in `signoff/pending`, which CI prints: the RF form's start-up margin at the bottom
of the tuning range (design notes).
