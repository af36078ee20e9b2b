# Kohtune

Kohtune is a 10 GHz differential LC VCO hard macro in IHP SG13G2 for the clock PLL of an
accelerator chip. A common-collector Colpitts pair on npn13G2 drives a tank whose inductor sits
outside the drawn core. Four groups of MOS varactors tune within a band, two equal switched MIM
cells select one of three bands, a tail mirror copies the PLL's 200 uA reference, and emitter
followers drive the divider. The capacitive ratio n of the Colpitts core was chosen by the impulse
sensitivity function (ISF), and the swing comes from (1 - n) at n = 0.40. The macro runs from a
1.40 to 1.60 V analog rail over 0 to 85 C.

```
                 vdd
                  |
                 XRDROP (550 ohm) with 200 uA from the mirror, 1.9 pF to vss: tank DC 0.11 V below vdd
                  |  ctbias
                 XRCM (rppd, about 50 ohm): damps the common mode
                  |  ct
          +--- tank_inductor (coupled halves, k = 0.5, 0.290 nH per half, Q 12) ---+
          |                                                                        |
  tankp --+-- varactor (four gate groups on a quiet bias; top and high on vshift) -+-- tankn
          |         band_switch XBANDA (in for band 0), XBANDB (in for bands 0, 1) |
          |                                                                        |
     colpitts_pair: Q1, Q2 (Nx = 10), C1 base to emitter, one C2 between the emitters, n near 0.40
          |  emitp                                                        emitn  |
     tail_mirror (iref, en): core tails 1 : 15.5, buffer tails 1 : 5, centre-tap sink 1 : 1,
          gate line low-passed (1 Mohm, 12 pF) after an 11 ns start-up window
          |
     vco_buffer: followers on tankp, tankn -> outp, outn -> divider input

     vco_controls: en, band0, band1 shifted from vddd to vdd; band code decoded to the two cells
```

The drawn core `vco_core` holds the pair with C1 and C2, the varactor with its bias network and
follower, the two band-switch cells, the tail mirror and the centre-tap network. It is drawn by
`layout/vco_core.py` (`doc/vco_core.png`, 237.6 um by 420.1 um), and every row below is judged on
its extraction. The level shifters and decoder (`vco_controls`), the buffer and the coil model
stay schematics, so the sign-off prints "met on the schematic" for rows that also use them.

The band code `band[1:0]` arrives on two pins, band0 and band1. Code 0 selects the low band with
both switch cells in, code 1 the middle band with cell B in, and codes 2 and 3 the high band. The
varactor gates sit on four taps of an rhigh string (1.06, 1.01, 0.82 and 0.62 V at tt for the top,
middle, high and low groups), each filtered by 1 Mohm and 12 pF and fed to its gates through
1.5 kohm. The string current is the difference of two gate voltages over an rhigh resistor, with
the sink sized so that the taps hold within 10 mV from 0 to 85 C. A group whose channel sits on
vtune cannot tune above about 1.1 V without its gate passing the oxide limit, so the top and high
groups have their channels on `vshift`, a source follower's copy of vtune about 0.55 V lower
(design notes, "Dead top of the tuning curve"). The bias stays up while en is low, so the gates
are at their final bias when the oscillator starts.

Phase noise comes from a model (`kohtune/model.py`, run by the command bench
`kohtune/model_bench.py`) that simulates the macro at each corner: the tank's C-V with the pair
held off, `.noise` runs that refer every source to the tank or to an emitter, and impulse
transients per band from which it reads the impulse sensitivity function (ISF) of each source
where it acts: charge into the tank and into an emitter, and voltage in series with a pair base
and a pair emitter for the base and emitter resistances. Steady runs with a small current into
both emitters or both tank nodes give the means of those ISFs. The datasheet, `doc/datasheet.rst`,
gives the macro's figures per corner and the model's breakdown.

## Results

Figures from `signoff run signoff/kohtune.toml` in `bash .ci/run` on a clean clone of commit
3982387 (the core extracted from its layout, the level shifters, buffer and coil as
schematics, which is why the sign-off says "met on the schematic"). The same run ran the model.
Each figure is the worst over both bands, both tuning ends and both rail ends where the row asks
for them, and over the corners of the row.

| Row | Limit | Extracted core | Worst at |
|---|---|---|---|
| function_tt, steady output at mid-tune | at least 200 mV | 334 mV | tt, band 0 |
| function | at least 200 mV | 266 mV | ss, band 0 |
| startup, output 30 ns after en at 1.40 V | at least 200 mV | 270 mV | ss, band 0, vtune 1.3 V |
| startup_mismatch, 20 samples | at least 150 mV | 252 mV | ss, band 0, vtune 0.1 V, sample 11 |
| coverage_low | at most 9.7 GHz | 9.547 GHz | ff |
| coverage_high | at least 10.3 GHz | 10.380 GHz | ss |
| band_tuning | at least 5 % | 8.16 % | ss |
| band_overlap | at least 150 MHz | 187 MHz | ss |
| power | at most 19 mW | 11.5 mW | tt, band 1 |
| phase_noise, from the model | at most -98 dBc/Hz | -102.78 dBc/Hz | ff, band 0 |
| model_agreement | at most 2 % | 0.17 % | tt |
| varactor_oxide (own) | at most 1650 mV | 1616 mV | ff, band 1, top of vtune, 1.60 V |
| junction_forward (own) | at most 500 mV | 250 mV | tt, band 1, top of vtune, 1.60 V |
| standby (own) | at most 10 uA | 8.6 uA | ff, band 0, 1.60 V |
| bias_ready (own) | at most 10 mV | 4.2 mV | ss, band 1, top of vtune, 1.40 V |
| bias_noise (own) | at most -108 dBc/Hz | -110.9 dBc/Hz | ff |
| pushing (own) | at most 100 MHz/V | 61 MHz/V | ss |
| gain_ratio (own) | at most 2 | 1.88 | tt |
| phase_noise_margin (own) | at most -101 dBc/Hz | -102.78 dBc/Hz | ff, band 0 |
| function_rf (own) | at least 200 mV | 218 mV | ss, band 0, vtune 0.1 V, 1.40 V |
| coverage_low_rf (own) | at most 9.7 GHz | 9.579 GHz | ff |
| coverage_high_rf (own) | at least 10.3 GHz | 10.392 GHz | ss |
| startup_1v35 (stretch) | at least 200 mV | 254 mV | ss, band 0, vtune 0.1 V |
| phase_noise_stretch (stretch) | at most -104 dBc/Hz | -104.07 dBc/Hz, met by 0.07 dB | tt, band 0 |

On the extracted core the coverage margins are 153 MHz at the ff bottom and 80 MHz at the ss top
in the standard model form, and 126 and 90 MHz in the RF form. The band overlap keeps 37 MHz over
its row at ss.

In the kit's RF model form the macro had little start-up margin at the bottom of the tuning
range at ff, because the RF form puts 40 ohm of gate resistance on each instance and each gate
group was one PCell. Each group is now drawn as two or three PCells, the reduced core keeps one
device per PCell, and the band plan was trimmed to keep the margins at ss (design notes). The
own row `function_rf` runs the function deck in the RF form at ss and ff, both bands, the bottom
and middle of the tuning range and both rail ends: 218 to 364 mV at the output.

The startup and function benches kick the tank with a seeded current sized from `.noise`: the
coil's thermal noise as a parallel current, one Gaussian sample every 8 ps from the enable edge
(1.48 to 2.00 uA rms a sample over the corners, about 12 to 16 aC). It leaves 125 to 191 uV rms
on the tank 0.5 to 1 ns after en (41 to 289 uV over the mismatch samples), and the output
reaches 200 mV 4.5 to 9.0 ns after en in every startup run, the mismatch samples and the 1.35 V
runs included (the startup bench in the same CI run). Each mismatch sample draws its own kick.

Phase noise is an estimate from `.noise` through the ISF, because ngspice has no periodic noise
analysis and its devices are silent in transient. The model gives -104.07, -104.03 and
-102.78 dBc/Hz at 1 MHz in the worse band at tt, ss and ff (the low band at tt and ff, the high
band at ss, mid-tune). That meets the specification's -98 dBc/Hz with 4.8 dB to spare at ff, our
own margin row of -101 dBc/Hz at every corner, and the stretch figure of -104 dBc/Hz at tt by
0.07 dB. The tank's loss leads the breakdown at every corner (-107.0 to -109.2 dBc/Hz), and the
pair's base resistance, collector shot noise and the tails follow 3 to 6 dB below it
(`doc/datasheet.rst`, `doc/model.txt`). Before this step the model took the pair's terms from the
letter's closed forms, which put the base resistance 8 to 10 dB too high, and the mirror's
reference noise reached -107.0 dBc/Hz at ff. The pair's terms are now read by impulses at their
sources and the mirror's gate line is filtered (design notes, "The pair's terms by impulses" and
"Mirror gate-line filter"). The three earlier phase-noise attempts in `doc/attempts` were judged
with the old model and no longer stand as out-of-reach records.

The model's mid-tune frequency is within 0.2 % of the transistors' in both bands
at tt, ss and ff, because it takes the running pair's share of the tank capacitance from a
drive run (design notes).

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.40 to 1.60 V | analog rail |
| vss | ground | 0 V | substrate |
| vddd | supply | 1.08 to 1.32 V | core-logic rail, feeds only the input level shifters |
| en | input | vddd CMOS | 1 runs the macro, 0 stops the core and buffer currents |
| band0, band1 | input | vddd CMOS | band code band[1:0]: 0 low, 1 middle, 2 and 3 high |
| vtune | input | 0.1 V to vdd - 0.1 V | frequency rises with vtune; a capacitive load (the follower's gate and the middle and low groups' channels) |
| iref | input | 200 uA sunk | 0.58 to 0.77 V over the corners, with en high or low |
| outp, outn | output | common mode 0.40 to 0.71 V over the corners, 0.9 to 1.0 V under vdd | into the divider input |

The reference diode stays on while en is 0, so the PLL's 200 uA keeps flowing into the iref pin
at its normal level and the varactor bias stays ready. With en low the macro draws at most
8.6 uA from vdd and vddd together (ff, 85 C, 1.60 V, the standby row in the CI run of commit
3982387), most of it tail leakage. With vddd absent, both shifted controls read 0. After
power-up the varactor bias and the mirror's gate-line filter need about 60 us before the first
enable, estimated from their 1 Mohm, 12 pF filters and not simulated.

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
| `make tuning-curve` | the three bands in 11 steps of vtune at tt, ss and ff on the extracted core; writes `doc/tuning_curve.*` |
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

`bash .ci/run` on a clean clone of commit 3982387, with an empty HOME, took 2464 s on 8 cores
(it prints its own wall time), against the 30 minutes that CI aims at. pytest: 274 passed,
1 expected failure. `signoff/kohtune.toml`: SIGNOFF PASS, 22 of 22 rows met (spec 1992 s), and
both planted faults were caught (434 s). `signoff/vco_core.toml`, run side by side with it:
SIGNOFF PASS. The clone had no shared folder beside it, so the sign-off's lock check was not
applicable there; `signoff lock` passes in the working tree. The model bench took 509 to 523 s a
corner in that run, its three corners side by side with the other benches, which is over our aim
of 8 minutes (pending list). Which of the other benches take the rest was not measured.

The drawn core alone (`signoff/vco_core.toml`, kind analog, the same three corners) passes the
kit's DRC deck with no error and matches its schematic in LVS. Its own row, `core_startup`, holds
the extracted core's negative conductance against the coil's loss at 10 GHz in the low band at
both tuning ends, at least 1.5: 2.48 and 2.38 at tt, 2.65 and 2.56 at ss, 1.98 and 1.88 at ff (the same CI run).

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

`make model` (at commit 3982387's circuit, extracted core, `doc/model.txt`,
`doc/model_tuning.png`, `doc/model_phase_noise.png`) and the model bench in the CI run of
commit 3982387 gave the same figures. At 1 MHz and mid-tune the model gives, in the low and high
band, -104.07 and -104.71 dBc/Hz at tt, -104.18 and -104.03 at ss, and -102.78 and -104.04 at ff.
The largest contribution at every corner is the tank's loss (-107.0 to -109.2 dBc/Hz). The
pair's base resistance (-111.8 to -114.4), its collector shot noise (-111.3 to -113.8) and the
core tails' own noise (-110.5 to -112.3) follow, with the varactor gate bias (-111.1 to -113.9). The
mirror's reference noise, which reached -107.0 dBc/Hz at ff in the low band before its gate line
was filtered, is now -115.8 there and lower elsewhere. The pair's terms are read by impulses at
their sources and lie 2.9 to 4.3 dB (shot) and 8.2 to 12.9 dB (base and emitter resistance) under
the letter's closed forms, which the bench prints beside them. The design review of the model
lists what it leaves out. The mid-tune frequency of the model is within 0.10 to 0.18 % of the
transistors at every corner and band (0.17 % at tt, the agreement row).

The running pair lowers the capacitance that C1 and C2 present to the tank, and the C-V with the
pair held off missed it, which left the model 1.2 to 2.5 % low before commit 7804f0f (design
notes, "Model frequency below the transistors"). The model bench now reads that share from a
run with the tank driven at its amplitude, and takes 213 to 229 s a corner on its own with three
ngspice runs at a time (`signoff sim signoff/kohtune.toml model --corner C` at commit 7804f0f,
one corner at a time). With the series impulses and the tank pushes it took 234 s at tt on its
own with four runs at a time (`python3 -m kohtune.model_bench --corner tt --extracted ...`, the
bench of commit 3982387).

At commit 9ab948a, eq. 32 alone, with the measured swing, the pair bench's tank resistance and the tail current,
had given -103.2 dBc/Hz at the worst corner (ff, low band). The model's figure is 4.6 dB worse
there. Its tank, collector-shot and base-resistance terms together read -100.8 dBc/Hz, 2.4 dB
above eq. 32, with the measured ISF and a tank resistance of 154 ohm per side from the `.noise`
referral against 175 ohm from the pair bench. The tails, the mirror, the emitter resistance and
the gate bias add the other 2.2 dB.

### Crossings and tuning curves

`make crossings` (commit 0616528, before the split gate groups, the 41 tail fingers and the band trim; `doc/crossings.txt`) ran startup, function, tuning and the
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

Open items are in `signoff/pending`, which CI prints: the 4 to 5 % that the blocked impulse
readings still differ from runs with every other slot silent (design notes, "Phase still
relaxing after each impulse"), and the model bench's time in CI, over our 8-minute aim. The
layout script is a device table with size-driven placement, but at 905 lines it is not yet the
short script it should be, and the mirror filter's row leaves the right half of the core's
lower part mostly empty (198 by 419 um against 198 by 322 um before the filter).