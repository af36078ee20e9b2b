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
6fef939 (the core extracted from its layout, the level shifters, buffer and coil as schematics,
which is why the sign-off says "met on the schematic"). The same run ran the model. The CI run
of commit af8e482 printed the same value for every row, and the standby row's values there come
from its own operating-point bench. Each figure
is the worst over the bands, tuning ends and rail ends that the row asks for, and over the
corners of the row. The locked rows still list bands 0 and 1, and the own rows ending in
`_band2` carry band 2 with the same limits, points and corners.

| Row | Limit | Extracted core | Worst at |
|---|---|---|---|
| function_tt, steady output at mid-tune (bands 0, 1) | at least 200 mV | 470 mV | tt, band 0 |
| function (bands 0, 1) | at least 200 mV | 388 mV | ss, band 0 |
| function_tt_band2, function_band2 (own) | at least 200 mV | 474 mV at tt, 391 mV | ss |
| startup, startup_band2: output 30 ns after en at 1.40 V | at least 200 mV | 383 mV | ss, band 2, vtune 1.3 V |
| startup_mismatch, startup_mismatch_band2: 20 samples | at least 150 mV | 357 mV | ss, band 2, vtune 1.3 V, sample 5 |
| coverage_low | at most 9.7 GHz | 9.591 GHz | ff |
| coverage_high | at least 10.3 GHz | 10.918 GHz | ss |
| band_tuning (narrowest of three bands) | at least 5 % | 7.22 % | ss |
| band_overlap (smallest adjacent pair) | at least 150 MHz | 168 MHz | ss |
| power, power_band2 | at most 19 mW | 15.1 mW | tt, band 2 |
| phase_noise, from the model | at most -98 dBc/Hz | -102.5 dBc/Hz | ff, band 0 |
| phase_noise_margin (own) | at most -101 dBc/Hz | -102.5 dBc/Hz | ff, band 0 |
| phase_noise_tt, bias_noise_tt (own, the rows at tt alone, on which planted faults are read) | at most -98, at most -108 dBc/Hz | -104.41, -115.00 dBc/Hz | tt (CI run of af8e482) |
| phase_noise_stretch (stretch) | at most -104 dBc/Hz | -104.41 dBc/Hz, not claimed, since the model leaves out the follower's noise | tt, band 0 |
| model_agreement | at most 2 % | 0.30 % | tt |
| varactor_oxide (own) | at most 1650 mV | 1547 mV | tt, band 2, top of vtune, 1.60 V |
| junction_forward (own) | at most 500 mV | 443 mV | tt, band 2, top of vtune, 1.60 V |
| standby (own) | at most 10 uA | 8.2 uA | ff, band 0, 1.60 V |
| bias_ready (own) | at most 10 mV | 6.9 mV | ff, band 2, top of vtune, 1.40 V |
| bias_noise (own) | at most -108 dBc/Hz | -113.5 dBc/Hz | ff |
| pushing (own) | at most 100 MHz/V | 84.8 MHz/V | ff, band 2 |
| gain_ratio (own) | at most 2 | 1.20 | tt |
| gain_floor (own) | at least 0.33 | 0.65 | tt, band 2 |
| tank_swing (own, pending) | at least 300 mV | 274 mV, missed | ss, band 0 |
| band_hop (own) | at least 200 mV | 398 mV | ss |
| band_hop_frequency (own) | at most 0.5 % | 0.024 % | ss |
| function_rf (own) | at least 200 mV | 376 mV | ss, band 0, vtune 0.1 V, 1.40 V |
| coverage_low_rf, coverage_high_rf (own) | at most 9.7, at least 10.3 GHz | 9.648, 10.966 GHz | ff, ss |
| startup_1v35 (stretch) | at least 200 mV | 365 mV | ss, band 0, vtune 1.3 V |

In that run every row of the macro is met but `tank_swing`, which is on the pending list, and
every planted fault is caught (see Verification). The `pushing` row is met with 15 % to spare at ff in band 2, after
the band cells' idle bias moved from half of vdd to a diode (design notes, "Supply pushing of
the high band at ff").

The three bands tile the range with two equal switch cells, so each step is a band's width less
the overlap. At tt the bands run 9.184 to 9.929, 9.663 to 10.533 and 10.252 to 11.289 GHz, with
overlaps of 267 and 280 MHz. At ss the plan reaches 10.918 GHz and at ff it starts at 9.591 GHz,
so the three bands cover 9.6 to 10.9 GHz at every corner, and the smallest overlap is 168 MHz at
ss (tuning bench in the same CI run).

The tuning curve is spread over the whole input. The top and high varactor groups sit on the
follower's shifted input and turn over at vtune 1.0 to 1.4 V, above the middle and low groups on
vtune itself. The flattest of the 11 steps carries 0.65 of its band's average at tt (own
row `gain_floor`, at least a third), where the two-band macro had 0.12 (design notes, "Dead top
of the tuning curve").

The band can change while the macro runs. The `band_hop` bench steps the code 0, 1, 2, 1, 0 every
20 ns at mid-tune through the fixture's drivers and the level shifters. The output stays at or above 398 mV peak
differential from 2 ns after each step, and 5 ns after each step the frequency is within 0.024 %
of the new band's steady value (ss, the worst corner, CI run of 6fef939). Each
band-switch cell pulls its switch nodes to ground as it switches in (design notes, "Band switch
slow to switch in").

The swing now comes from (1 - n) at n = 0.40, with the coil scaled down by 1.25 (0.290 nH per half
at Q 12) and the capacitances, tails and HBTs scaled up. The tank swings 320, 375 and 450 mV per side at mid-tune in bands 0, 1 and 2 at
tt, and 274 to 394 mV at ss (function bench, CI run of 6fef939). The 300 mV per side that we
aim at is missed at ss in band 0 and stays on the pending list with three recorded attempts
(`doc/attempts/tank_swing_*`). The junction and the top gate keep their rows at both tuning
ends, both rail ends and every band, without gate divider capacitors: the taps lost their
temperature rise and the top groups sit lower on the shifted input.

Phase noise is an estimate from `.noise` through the ISF, because ngspice has no periodic noise
analysis and its devices are silent in transient. The model gives -104.41, -105.25 and -105.77
dBc/Hz at 1 MHz in bands 0, 1 and 2 at tt, -104.63, -105.51 and -105.29 at ss and -102.45,
-103.65 and -104.90 at ff (model bench, CI run of 6fef939). That meets the specification's -98
dBc/Hz and our -101 dBc/Hz at every corner. The stretch figure of -104 dBc/Hz at tt is not
claimed, since the model leaves out the follower's noise. The noise of the vshift follower,
which moves the top and high groups' channels, is not in the model. The high band's reading at
ss depends on how fast the idle band cells' switch nodes follow the swing after an impulse
(design notes, "High band's phase noise at ss after the diode bias").

The startup and function benches kick the tank with a seeded current sized from `.noise`: the
coil's thermal noise as a parallel current, one Gaussian sample every 8 ps from the enable edge
until 15 ns after it. Each mismatch sample draws its own kick. Both benches step at 2 ps at most
(design notes, "Startup and function run times").

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.40 to 1.60 V | analog rail |
| vss | ground | 0 V | substrate |
| vddd | supply | 1.08 to 1.32 V | core-logic rail, feeds only the input level shifters |
| en | input | vddd CMOS | 1 runs the macro, 0 stops the core and buffer currents. en must stay low for longer than the start-up window (16 ns at ss) before it rises again. After a shorter low pulse the tails restart through the gate-line filter, and the output stays under 200 mV for tens of microseconds. |
| band0, band1 | input | vddd CMOS | band code band[1:0]: 0 low, 1 middle, 2 and 3 high |
| vtune | input | 0.1 V to vdd - 0.1 V | frequency rises with vtune; a capacitive load (the follower's gate and the middle and low groups' channels) |
| iref | input | 200 uA sunk | 0.61 to 0.79 V over the corners, with en high or low (operating points, schematic) |
| outp, outn | output | common mode 0.44 to 0.80 V over the corners and bands (function bench, CI run of 6fef939) | into the divider input |

The reference diode stays on while en is 0, so the PLL's 200 uA keeps flowing into the iref pin
at its normal level and the varactor bias stays ready. With en low the macro draws at most 8.2
uA from vdd and vddd together (ff, 85 C, 1.60 V, vtune 0.1 V, the standby row in the CI run of
commit 6fef939, and the same 8.189 uA from the operating-point bench `tb/standby.sp` in the CI
run of af8e482), most of it tail leakage. The follower's keeper adds at most 0.9 uA with vtune
at its top (operating points, schematic). With vddd absent, every shifted control reads 0, so en
reads low. After power-up the varactor taps charge from the bias string's 0.33 uA into about 50
pF, not through their filters alone, so they need far longer than 60 us (not simulated here). An
enable 60 us after power-up finds them hundreds of millivolts below their final values, and the
frequency drifts until they settle.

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

`bash .ci/run` ran on a clean clone of commit af8e482 with an empty HOME on 8 cores and passed
(exit 0) in 5128 s, 85 minutes (user time 660 minutes). pytest passed (304 passed, 1 expected
failure). `signoff/kohtune.toml` ended SIGNOFF OPEN: its rows took 4308 s and its faults 742 s,
every fault was caught, and the one row it left open, `tank_swing`, is on the pending list.
`signoff/vco_core.toml` ended SIGNOFF PASS. No copy of the locked limits sat beside that clone, so
its lock check had nothing to compare there; `signoff lock` compares them in a working copy. Every
row printed the same value as in the clean-clone CI runs of commits 6fef939 and 71c3c4a, whose
figures the sections above cite.

The CI run of 71c3c4a took 6101 s on the same machine, and the project's own CI of the next
commit did not finish within its 7200 s. The fault stage then ran the model and tuning-gain
benches at three corners again; it now reads the two noise faults at tt alone, and the same decks
also ran more slowly on this machine on the day of the af8e482 run than on the day before (design
notes, "CI past its two hours").

Time of each bench in the run of commit af8e482, summed over its runs and read from the modification times of
each run's files (the runs share 8 cores, so the sum is not a wall time):

| Bench | Runs | Sum (s) | Longest run (s) |
|---|---|---|---|
| startup | 142 | 10537 | 137 |
| model | 3 | 6393 | 2211 |
| tuning_gain | 3 | 5948 | 2228 |
| function_rf | 24 | 5158 | 508 |
| tuning | 3 | 3031 | 1055 |
| function | 45 | 2236 | 82 |
| band_hop | 3 | 531 | 179 |
| tuning_rf | 3 | 367 | 193 |
| standby | 9 | 5 | 1 |

The drawn core alone (`signoff/vco_core.toml`, kind analog, the same three corners) passes the
kit's DRC deck with no error and matches its schematic in LVS. Its own row, `core_startup`, holds
the extracted core's negative conductance against the coil's loss at 10 GHz in the low band at
both tuning ends, at least 1.5: 2.39 and 2.28 at tt, 2.66 and 2.57 at ss, 1.82 and 1.72 at ff
(the same CI run). This configuration simulates the sign-off's own extraction, which keeps the
post-layout MOS form, so its figures did not move with the reduction's fix.

Four planted faults are run by the sign-off. `tests/faults/swapped_enable.patch` drives the
shifted enable and its complement onto each other's nets in the controls leaf and turns
`function_tt` from met to missed (caught in the CI run). `tests/faults/tail_riser_on_tailp.patch`
draws the n-side tail risers onto the p-side strap in the layout script and fails LVS (caught).
`tests/faults/left_out_filter_caps.patch` leaves the top and high tap filters' capacitors out of
the varactor bias, in the schematic and the layout, is built with `make extracted`, and turns
`phase_noise_tt`, the specification's phase-noise row at tt alone, from met to missed: its model
read -96.21 dBc/Hz against -98 (CI run of af8e482). In the CI run of 71c3c4a, when the fault was
read on `phase_noise` at every corner, it read -96.21, -82.76 and -96.79 dBc/Hz at tt, ss and ff,
each from a band whose ISF was read. On the core with the
schematic MOS form the phase after an impulse at ss still relaxed at the fit's 20 ns end and the
row was undecided there (design notes, "Model where the phase settles slower than its windows").
The same patch is planted a second time against `bias_noise_tt`, the row that reads the gates'
noise through `.noise` with no ISF, at tt (`left_out_filter_caps_bias_noise`), and it is caught
too: -99.89 dBc/Hz against the row's -108 (CI run of af8e482; -101.8 to -96.4 over the three
corners in the run of 71c3c4a).

### Block benches

Run by hand with `signoff sim signoff/kohtune.toml BENCH --corner tt,ss,ff` on the netlists of
commit 0616528 (schematic blocks; the pair at mid-tune of the high band). These figures belong
to the two-band tank and were not run again for the three-band tank, whose coil, pair, varactor,
band cells and tails all changed.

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

At 1 MHz and mid-tune the model bench of the CI run of 6fef939 gives, in bands 0, 1 and 2,
-104.41, -105.25 and -105.77 dBc/Hz at tt, -104.63, -105.51 and -105.29 at ss and -102.45,
-103.65 and -104.90 at ff. The coil's loss leads in bands 0 and 1. In band 2 the core tails' own
noise leads at tt and ff and the pair's collector shot noise at ss. The datasheet gives the
breakdown. The model's mid-tune frequency is within 0.30 % of the transistors' at tt (the
agreement row), 0.25 % at ss and 0.38 % at ff, with the transistors of the extracted core in the
kit's post-layout MOS form (design notes, "Extracted core simulated in the schematic's MOS
form"). Where a band's phase still relaxes at the fit's longest time constant, the bench
now gives that band only its gate-bias term, a lower bound, and fails unless the bound alone
misses the specification's -98 dBc/Hz; no band of the design needed it in that run.

The model's files in `doc/` (`doc/model.txt`, `doc/model_tuning.png`,
`doc/model_phase_noise.png`) come from `make model` and the tuning-curve record
(`doc/tuning_curve.*`) from `make tuning-curve`, both on the extracted core of commit 52f4094,
whose reduction keeps the extraction's post-layout MOS form. The crossings (`doc/crossings.txt`,
`make crossings`) still come from the two-band tank at commit c63896d and earlier; they were not
made again, and their figures do not describe the three-band tank.

The model bench now queues each band's runs as soon as its own earlier runs allow, on one
queue of four ngspice runs a corner, drives the control pins from ideal sources and ends the push
runs one period after their measure (design notes, "Model bench on three bands"). A varactor group
whose channel sits on a net that follows vtune is read at that net's shift, which the operating
point run steps through the tuning inputs.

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

Open items are in `signoff/pending`, which CI prints: the tank-swing aim at ss in band 0, the 4
to 5 % that the blocked impulse readings still differ from runs with every other slot silent
(design notes, "Phase still relaxing after each impulse"), and the model bench's time in CI
(2211 s at its longest corner in the CI run of af8e482, against an aim of 8 minutes). The stretch phase-noise figure at
tt is not claimed, since the model leaves out the follower's noise. The crossings record
predates the three-band tank. The layout script is a device table with size-driven placement,
but at about 1070 lines it is not yet the short script it should be.
