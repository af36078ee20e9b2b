Design notes
============

Each entry is a failure met while building the macro, with its cause and the fix. Figures name
the bench and corner that printed them, and say whether they come from the schematic or the
extracted core.

Choice of n
-----------

The plan expected the eq. 32 optimum of "Phase noise of a common-collector Colpitts VCO by the
impulse sensitivity function" (section 3) near 0.3. With our own values (C = 0.633 pF per side,
R_T = 230 ohm, I_BIAS = 2.5 mA, r_b = 15 ohm, 300 K, N = 2) the minimum is at n = 0.41, and
n = 0.3 costs 0.21 dB (``make n-choice``, ``doc/n_choice.png``). The pair is sized for n = 0.4.
The curve is flat, so the choice matters less than the amplitude that eq. 1 assumes. Applied to
the letter's own example (section 3), eq. 32 as printed gives 0.48, not the 0.3 of its figure 4.
Dropping the base-resistance term gives 0.29. That test stays in as an expected failure.

Tank swing stressed the varactor oxide
--------------------------------------

With the core tails at 1 : 12.5 (2.85 mA at tt, 3.25 mA at ff, because of DIBL) the tank swung
0.74 V per side at ff. The varactor's top gate group then reached 1.70 V to the substrate, over
the kit's 1.65 V for thin oxide, and the pair's base rose 0.74 V above its collector (function
bench at ff). The core tails are now 1 : 8.75. The swing is limited mostly by the pair's
saturation, so it fell only to about 0.65 V per side at ff, and the gate to substrate to 1.64 V
in the high band. The function bench prints ``vgb_max_mv`` and the project's own row
``varactor_oxide`` holds it below 1.65 V at every corner. The eq. 32 optimum stays at n = 0.40 for
2 mA a side. The smaller tail drain capacitance moved the bands up by about 2.5 %, so C1 and C2
grew by 9 % in area to centre the plan between the ss top and the ff bottom.

Start kick broke the transient
------------------------------

The first kick was a seeded ``trrandom`` voltage source in series with one coil half. Runs
stopped with "timestep too small" at the HBTs, always at one of the source's breakpoints, and
whenever a bench edge fell within a rounding error of one. The kick then became a current
source across the tank, which keeps every node voltage continuous, with a sample time of 2^-37 s
so that its breakpoints were exact in binary (the kick of today is described under "The start
kick never fired"). The impulse runs place their pulse corners on a 2^-44 s grid for the same
reason.

Impulse charge 5.7 % high
-------------------------

The first impulse runs shaped each 2 ps pulse as a trapezoid whose flat top alone carried dq, so
the ramps added 5.7 % and the extracted ISF read that much high. Its test compared charges near
3 fC with pytest's default absolute tolerance of 1e-12, which passes any such value. The pulse
height now counts the ramps, the test compares with no absolute tolerance, and two older tests of
picofarad and microampere values got the same fix. The ISF rms per tank half fell from 0.437 to
0.414 in the low band (``make isf`` at tt).

``.noise`` found no data
------------------------

A ``save`` ahead of the ``noise`` command left the analysis with nothing to save, so it
aborted. The benches now save their transient nodes after the kick is sized.

Varactor in the kit's RF form was too slow
------------------------------------------

The first varactor used 38 single-finger instances per side with ``rfmode=1``, because that
form puts a fixed 40 ohm gate resistance on every instance. The RF form also turns on a
five-segment non-quasi-static model, so the 76 instances made a 25 ns macro transient take
over 10 minutes. The benches need about 100 such runs. The varactor is now one instance per
gate group per side in the standard form. Read by the block bench at tt, the standard form
gives the capacitance about 17 % low and the Q up to twice as high near the top of the range
(q_min 13.0 against 10.8 in the RF form). The macro figures therefore carry an optimistic
varactor loss, which we have not yet bounded on the macro.

The band switch also used the kit's RF form at first. Its non-quasi-static
charges do not start at the operating point, and their jolt at the first time step stopped one
of the 80 mismatch transients at ss with "timestep too small" (CI run of commit c6a1c66). The
switch now uses the standard form too. Its Q when on stays at 24 at tt and 22 at ss (band switch
bench), and the same mismatch sample then starts.

Steep C-V and gate-bias noise
-----------------------------

A single gate group swung 90 % of its range between vtune 0.4 and 0.8 V, a peak slope of
690 fF/V per side, about 5.4 GHz/V. At that gain the gate-bias noise alone gives about
-92 dBc/Hz at 1 MHz. The gates are now split into three groups on taps at 0.74, 0.58 and
0.42 vdd, each with its own coupling capacitor and 4 kohm feed, and the divider draws about
390 uA. The peak slope fell to 301 fF/V at tt and 342 fF/V at ss, which still leaves the bias
noise alone at -99.5 dBc/Hz at tt and -98.0 dBc/Hz at ss (varactor bench). A fourth group or a
lower-noise bias is still needed.

Gate to substrate limit
-----------------------

With the gates at 0.77 vdd the varactor reached 1632 mV gate to substrate at ff, over the
model's 1.6 V. The top tap is now 0.74 vdd.

Tail mirror gate line
---------------------

A unit finger of L = 0.3 um gave a 3.0 pF gate line, over the 2.5 pF budget, so L is 0.2 um
(1.57 pF). The first reading of the gate-line capacitance was taken at the iref pin, where the
series enable switch hides part of it, and read 1.73 pF for the 3.0 pF line. The bench reads
at the gate line itself. Note that the tail output slope comes from DIBL, so the core tails
carry 2.85 mA at tt at the emitter's DC level, not the 2.5 mA of the ratio.

Level shifter fail-safe
-----------------------

An always-on weak pull-down cost about 7 uA and could not flip a latch already holding a 1 when
vddd went away. A vdd-powered detector of the missing vddd now drives a 1 um pull-down. At
0.5 um it left the output at 0.77 to 0.94 V against the held pMOS.

Bench mechanics
---------------

ngspice drops vectors made before a new analysis, so values that must survive one are kept in
``set`` variables or in the ``const`` plot. A ``meas`` line prints its own ``name = value``,
which the sign-off command reads as a figure too. Measures that can fail on a stopped
oscillator (period, the 200 mV crossing) start from zero and their figures print only when
they succeed.

Choice of n under the junction bound
------------------------------------

The first cut's tank swung 0.55 to 0.69 V per side, clamped by the pair's own base-collector
junctions, so the bases rose well above the collectors. With the swing bounded near 0.4 V per
side, eq. 32 is no longer minimised at n = 0.4: at a fixed amplitude the loop gain goes as
n (1 - n) while the tank amplitude goes as (1 - n), so a larger n reaches the same base-emitter
drive with a smaller tank swing. Eq. 32 evaluated at 2 to 2.5 mA with the amplitude held to
0.4 V is best between n = 0.5 and 0.6 (-108.0 to -108.5 dBc/Hz, against -107 at n = 0.4). The
pair now uses n near 0.6 (C1 and C2 swapped in size), which also halves the emitter swing and
so the tail's headroom need. A centre-tap network holds the tank 0.1 V under vdd.

Bias taps followed vdd
----------------------

The first ground-referred bias drew its string current from a pMOS mirror whose input was a
short nMOS sink. Both sides' output conductance moved the current by 0.9 % for 50 mV of vdd,
the taps by 10 mV, and the tank by 13 MHz: 220 to 250 MHz/V of pushing at tt (tuning_gain
bench on the schematic). Holding the mirror on a fixed supply in a scratch run gave 38 MHz/V,
which showed where it came from. The sink is now cascoded from the reference stack (the iref
pin sits 0.25 V above the gate line through an rppd) and the mirror has 6 um channels. The tap
shift fell to 1.5 mV and pushing to 29 MHz/V at tt.

Taps followed the resistor corner
---------------------------------

A fixed current through rppd moves every tap by the resistor corner, 10 % high at ss, which
adds varactor capacitance exactly where the band is already lowest. The string current is now
the difference of two gate voltages over an rhigh resistor, and the string is rhigh too, so the
corner cancels. The difference rises with temperature, which puts the taps 5 % lower at ss and
0 C and 4 % higher at ff and 85 C, in the direction that narrows the corner spread.

Standby current at ff and 85 C
------------------------------

With a 2.8 uA string the standby current was 12.4 uA at ff and 85 C (startup bench), over the
10 uA of the row. The tail fingers leak 5.8 uA there with their gates at 0 V, and longer fingers
leak more on this kit (51 nA per 7 um finger at L = 0.2 um, 113 nA at 0.4 um). The string now
runs on about 0.7 uA at tt and 1.2 uA at ff, and the macro draws 7 to 8 uA at ff and 85 C.

Gate leakage through the tap filters
------------------------------------

The varactor gates leak about 30 nA per tap at ff and 85 C, which drops about 30 mV across a
1 Mohm filter resistor (operating point of the startup bench, schematic). The filter resistor
cannot grow much beyond 1 Mohm for that reason, so the filter capacitors are 12 pF.

Feed resistors between noise and Q
----------------------------------

The gate feeds set both the gate-bias noise and the varactor's loss. With 1.2 kohm feeds the
varactor's parallel resistance fell to 390 ohm per side and its Q to 2.4 at the top of the
range (varactor bench, tt), and the tank's start-up ratio to 1.8 at ff. Noise and loss trade
one for one once the feed is well above the gate's reactance, so the only other lever is the
tuning gain itself. The feeds are 2 kohm, which leaves the bias noise about 4 dB under its
row at tt.

Gate gains from a shared string
-------------------------------

The first bias-noise figure bounded the sum by the peak vtune gain times the noisiest group,
and a later one moved each group's tap by a small injected current. Both overstated the
noise: a current into one filter moves every tap, because they share the string, so each
moved run carried the gain of all four groups (about 1 GHz/V each instead of 0.6, 0.6, 0.1 and
0.0 GHz/V at the steepest point). The tuning_gain bench now solves the four moved runs together
for the four gains.

Extracted core simulated 18 times slower
----------------------------------------

Magic extracts every gate finger as a transistor and put about 900 capacitors on the core,
half of them under 0.1 fF on the short nets between resistor segments. One tuning transient
took 128 s against 10 s on the schematic. Merging the parallel fingers brought it to 48 s and
leaving out the capacitors under 0.1 fF (0.7 % of the total) to 20 s. ``make extracted`` writes
that reduced netlist with ``kohtune.extracted``, and the sign-off simulates it. The redrawn core
draws its long resistors as single bent cells, which took the internal nets from 130 to 32.

Probes inside the drawn core
----------------------------

The sign-off renames a probe such as ``v(xdut.x1.n)`` to the extracted ``xdut.x1_n`` only where
the drawn cell is instantiated in the deck itself. Our decks instantiate the top level, and the
core sits one level down, so ``xvco.xcore.xvar.gatep_top`` was found on the schematic and not on
the extracted core. The varactor now brings its gate and filtered bias nets out as ports, and
the decks probe ``xvco.xcore.gatep_top``, a name that both views share.

Core parasitics
---------------

The first drawn core put 37 fF on each emitter, 13 fF on each tank node and 5 fF on each gate
node, which cost about 3 % of frequency and a quarter of the tuning range (tuning bench, tt,
extracted against schematic). Moving the tail fingers under the emitters and bridging the
tank MIMs on TopMetal1 brought them to 32 to 35, 10 and 4 fF. About 21 fF per emitter is the
tail transistors' own drain metal, so it stays. The band plan was then centred on the extracted
core with larger gate groups, a larger band step and 0.366 nH per coil half.

Hand-wired core and MIM sizes
-----------------------------

The core's wiring follows the device table, but a band-switch MIM grown from 8.9 to 9.4 um, or
C1 and C2 shrunk by 8 %, moved the pair's plates off their emitter wiring and LVS failed. A
Metal5 jog under the MIM row now reaches C1's bottom plate wherever C1 sits, which let the band
MIM grow. C1 and C2 were left as they are, and the band plan was moved up with the coil's
inductance instead (0.40 to 0.366 nH per half), which the core does not draw.

Sizes in the layout script
--------------------------

``layout/vco_core.py`` takes every device size from its table, which names the netlists'
instances (``XMP_TOP1..3`` stands for three). Positions follow from the sizes: the tank MIM row
grows outwards from the axis, each HBT and varactor group is centred under its MIM, and the
filter rows hang below the mirror. A few rules keep larger devices clear of their neighbours. A
tail array wider than its HBT stops at the gate link and grows outwards, the base's TopMetal1
strap stays 1.64 um from the emitp strap to C2, the Metal5 jog to C1 stops 0.3 um short of a
wider base stack, and the vtune riser steps outside any quiet stub that it would meet. With the
tails at 53 fingers and the pair at Nx = 10 (a trial, not the design) the core passes DRC and
LVS, and each emitter carries 43.7 and 46.3 fF to vss against 32.4 and 35.1 fF, each tank node
10.5 fF against 10.0. The 31 um tail arrays then reach about 11 um past the outer end of their
HBTs.

RF form raised the frequency
----------------------------

The kit's RF form reads 4 % more varactor capacitance at 10 GHz but a much lower Q (varactor
bench at tt: rp 247 against 392 ohm per side with 1.2 kohm feeds). In the macro the lower Q
wins: with a lossy series branch the effective parallel capacitance falls, and the band edges
rose by 0.6 % (bottom) and 0.3 % (top) at tt on the extracted core. The RF-form bench runs the
two band edges that its rows judge, side by side, because one RF transient of that first varactor took
about 7 minutes.

Swing at the low band
---------------------

With 2 kohm feeds and the band switch on, the tank swings only 0.17 to 0.19 V per side in the
low band (tuning_point bench on the extracted core, tt, ss and ff), against 0.22 to 0.25 V in the
high band. Eq. 32 with those swings is -103.2 dBc/Hz at ff in the low band, 5.2 dB under the
specification's -98, where the swing repair aimed for 6 dB. More tail current would raise the
swing, but the top gate group's oxide (1575 mV at ff and 1.60 V) leaves little room. This is left
for the phase-noise model, which will show the real balance of the noise sources.

Oscillation in the RF form
--------------------------

The function bench was run once at ss and ff with the varactor gates and the band switch in
the kit's RF form (the reduced extracted core of commit 0ada9a1 rewritten by
``kohtune.rf_form``, every combination of the oxide and junction rows). At mid-tune it
oscillates with 201 to 264 mV at the output, the lowest at ss in the low band. At the bottom of
the tuning range (vtune 0.1 V) it does not: 0.02 mV and below after 25 ns at ff in both bands at
1.40 V and in the low band at 1.60 V, 181 mV in the high band at ff and 1.60 V, and 96 and
160 mV at ss and 1.40 V, still growing. One run (ss, low band, top of vtune, 1.60 V) stopped at
its first step with "timestep too small". The core's small-signal start-up ratio at 10 GHz in
the same form is still 1.69 to 1.75 at ff and 2.15 to 2.18 at tt (core bench on the raw
extraction), so the transient and the AC view disagree. The cause is not found yet, and the RF
coverage bench, which starts the tank from a differential initial condition, reads the
frequency of a decaying tank at that point. It is on the pending list.

The command bench ``function_rf`` (``kohtune.function_rf``) now runs the function deck in the
RF form, one point a run, with the coil's kick firing. Each run took 28 to 43 s, not the 7 minutes
of the first RF varactor. On the core before the split and the trim (commit aad0038) it read,
at ff, at vtune 0.1 V and mid-tune, 4.5 and 147 mV in the low
band and 130 and 201 mV in the high band at 1.40 V, and 125, 212, 180 and 264 mV at 1.60 V. At
ss it read 128, 201, 160 and 233 mV at 1.40 V and 176, none, 206 and 294 mV at 1.60 V. The run
at ss, low band, mid-tune and 1.60 V stopped at 0.15 ps with "timestep too small" at
``xvco.band_off``, before the kick starts.

The start kick never fired
--------------------------

In ngspice 45 a ``trrandom`` source with a non-zero delay gives no output at all (a 2 uA source
with a delay of half a sample read 0 rms over 2 ns, the same source with no delay 1.92 uA). The
coil's kick had half a sample of delay, so every function and startup transient up to commit
aad0038 started from the few nanovolts of asymmetry that the extracted core leaves at the enable
edge, not from the coil's noise. That start is smaller than the noise, so the startup rows were
met from a later start than the macro will see. With the delay set to 0 the kick fired, but its
breakpoints, every 2^-37 s from time zero, stopped the model bench's first transient at tt with
"timestep too small" at 21.8 ps (three samples in), although that bench leaves the kick at zero.

The kick is now a PWL current source across the tank. In the netlist it has one corner at time
zero and stays silent, so the model, tuning and block benches see no new breakpoints. The
startup and function benches size it from ``.noise`` as before and then fill its PWL with
``alter``. They draw one Gaussian sample every 8 ps with ``sgauss``, which follows the deck's
``.option seed``, so every run repeats and each mismatch sample gets its own kick. The samples
start at the enable edge and run to the end of the transient, joined by straight lines, so the
current has no steps. The corners are handed to ``alter`` as a vector. Written out as a list
they stopped at about 1000 words ("set: too many args"), and a first version of this kick ended
4 ns after en and then held its last sample. The startup bench prints the tank's differential
noise between 0.5 and 1 ns after the enable edge as ``tank_early_uv``.

Two runs of the startup deck at tt (1.40 V, low band, vtune 0.1 V), one with the ``alter`` line
taken out, show that the kick fires. The kick current reads 1.42 uA rms from 0 to 8 ns after en
and 1.33 uA from 18 to 28 ns, and nothing before en.

============================================  ============  ==============
Tank, peak differential                       With kick     Without kick
============================================  ============  ==============
0.5 to 0.7 ns after en                        233 uV        2.9 uV
3.0 to 3.2 ns after en                        252 uV        0.02 uV
6.0 to 6.2 ns after en                        22.8 mV       5.1 uV
200 mV at the output (``t_start_ns``)         7.51 ns       11.35 ns
output 30 ns after en (``amp_mv``)            263.1 mV      263.7 mV
============================================  ============  ==============

The tank holds about 250 uV until the pair's current has come up, about 4 ns after en, and
then grows with a time constant near 0.5 ns. Without the kick it grows from a few nanovolts and
reaches 200 mV 3.8 ns later. The amplitude 30 ns after en hardly moves, because every case has
settled by then.

Gate resistance of the RF form at the bottom of the tuning range
-----------------------------------------------------------------

The transient and the AC view of the RF form never disagreed. They were run on different
netlists. The kit's RF form puts a fixed 40 ohm gate resistance on every MOS instance, whatever
its finger count. The start-up ratio of 1.69 to 1.75 at ff came from the raw extraction, where
each finger is its own instance, and the macro benches use the reduced extraction, which merges
each gate group into one instance with the whole 40 ohm in series. On the reduced core the core
bench reads 1.20 at the bottom of the tuning range, and an AC run of the whole macro at its own
resonance reads 1.04 at ff, 1.40 V, low band, vtune 0.1 V (1.62 in the standard form). One low
group at ff and 9.7 GHz has a Q of 4.4 as one ng=10 instance and 12.1 as ten single-finger
instances, against 14 to 16 in the standard form. The drawn core had one PCell per group too, so
the small margin was real.

The split is now built. Each gate group is drawn as a row of PCells with their own gate
contacts, the top group as three of four fingers, the high and low groups as two of five and the
middle group as three of three (10 instances a side instead of 4), each an instance of its own in
``netlist/varactor.spice``. ``kohtune.extracted`` merges fingers only up to the schematic's
instances, because Magic's flat netlist does not say which PCell a finger came from, so the
reduced core carries one device per PCell. The gate nodes gain 0.03 to 0.06 fF to vss, and the
tank and emitter nodes are unchanged.

The split costs frequency in the standard form too. The kit's model adds a fixed gate
capacitance of about 1.2 fF per instance, whatever the bias (an AC run of one ng=12 group
against four ng=3 and six ng=2 instances at 10 GHz read 3.6 and 6.0 fF more at every vtune). A
first split into 17 instances a side (groups of three and two fingers) lowered the band edges
at tt by 0.43 % and 0.93 % and left the band overlap at ss at 145 MHz, under its row. With 10
instances the tuning bench reads the following on the extracted core.

=====================  ===============  ===============  ==================
Corner, view           f_min (GHz)      f_max (GHz)      overlap (MHz)
=====================  ===============  ===============  ==================
tt, one PCell a group  9.145            10.780           289
tt, split              9.126            10.733           274
ss, one PCell a group  8.853            10.405           170
ss, split              8.835            10.361           158
=====================  ===============  ===============  ==================

In the RF form at ff the RF bench reads 9.513 GHz at the bottom of the low band, with 225 mV at
the output and 128 mV per side on the tank 10 to 12 ns after its differential start, and
11.181 GHz at the top of the high band. Whether the low band then holds a steady swing at 1.40 V
has not been run. The margins at ss had shrunk to 61 MHz at the top of the coverage and 8 MHz
on the band overlap.

The band plan was then trimmed together with the core tails' 41 fingers (see "Swing bound and
the phase-noise margin"). The band switch's MIM went from 9.4 to 9.2 um square, which widens the
overlap, and the coil from 0.366 to 0.363 nH per half, which lifts both bands by 0.4 %. The
tuning bench on that extracted core (commit 9c8981b) reads 8.887 to 10.380 GHz with 187 MHz of
overlap at ss and 9.547 to 11.184 GHz at ff. The ``function_rf`` bench on the same core, at the
bottom and middle of the tuning range, both bands and both rail ends, reads 225 to 362 mV at ff
and 229 to 338 mV at ss, the lowest at ff, 1.40 V, low band, vtune 0.1 V. The run at ss, low band,
mid-tune and 1.60 V stopped at 0.15 ps with "timestep too small" at ``xvco.band_off`` at the
function deck's reltol of 1e-3, on this core as on the old one. At reltol 1e-4 it runs through
and reads 322 mV, so the RF-form bench sets reltol to 1e-4. The project's own row ``function_rf``
holds these points at 200 mV at ss and ff.

Impulses read at the pulse start
--------------------------------

The first impulse runs read each impulse at the start of its 2 ps pulse. The charge arrives
1 ps later on average, which is 0.066 rad at 10.5 GHz, so every ISF sample sat that much early.
The extraction now reads each impulse at its pulse's charge centroid
(``kohtune.isf_run.pulse_centroids``).

C-V of the tank with the pair on
--------------------------------

An AC run of the whole macro at its operating point sees the pair as an emitter follower, which
carries C1 along with the base, so the tank read 311 fF differential in the low band at tt
(schematic) where the oscillator, whose transistors conduct only in a short pulse, sees C1 in
series with C2. The model's C-V runs therefore feed each emitter a DC current 5 % above its
tail's, which holds the pair just off and leaves its junction capacitances in place. The tank
then reads 346 fF, and the resonance with the coil falls within 2 % of the transistors.

The pair's current pulse and the tank ISF
-----------------------------------------

The letter's eq. 19 puts the collector current's peak at the tank's peak, where the ideal ISF
is zero. In the extracted core at tt the current peaks 0.40 rad before the tank's positive peak
in the low band and 0.33 rad in the high band (reference runs of the model bench), and the
measured tank ISF leads the ideal one by about the same angle, so the pulse sits near the ISF's
zero after all. With eq. 19's cosine the base-resistance term read 1.7 dB too high. The model
folds the transistor's own collector current from the reference run onto the cycle instead.

Mean of the emitter ISF
-----------------------

Read from the impulses, the mean of the emitter ISF at tt in the low band is -1.90e11 rad/C
(``make model`` at commit 9ab948a, extracted core). With the tail mirror's noise at 1 MHz, which
is mostly the flicker noise of the reference device multiplied by the 1 : 8.75 mirror, that mean
makes the mirror the largest contribution, about -101.6 dBc/Hz. The same mean follows from the
static frequency shift for a small current into both emitters. Two steady runs of the same bench
with 1 % of the tail current in and out give -25.2 GHz/A, a mean of pi K = -7.9e10 rad/C, which
is 2.4 times less (-7.6 dB on the mirror term). The impulses read the mean poorly, because an
error that every step shares adds straight into it, so the model takes the mean from the two
steady runs and the harmonics from the impulses. At ff in the low band, where the row is
closest to its limit, the steady runs at 1 % and 5 % of the tail current and at 0.5 and 0.25 ps
steps agree within 0.2 % (-35.1 to -35.2 GHz/A).

ISF lead and rms at the tank
----------------------------

The ISF that the impulse runs extract at the tank leads the ideal tank's -sin(x), and its rms
per half is above the ideal 0.354. Both are real. They come from amplitude-to-phase conversion
in the Colpitts pair, not from the extraction. The pair reaches the tank through C1 and C2, so
it acts as a negative resistance in series with them rather than across the tank. When an
impulse raises the amplitude, the pair's large-signal gain falls, and the branch then puts
more capacitance across the tank as well as less negative conductance. The tank runs slow
until the amplitude has settled, which takes about ten cycles, and the phase lost meanwhile
adds a term -K cos(x) to the ISF. Read one cycle after each impulse, the first cut's ISF leads
by only 0.12 rad. Read from 1.2 ns on, as ``make isf`` does, it leads by 0.64 rad with
K = 0.70. Settle times of 0.6 and 1.6 ns give the same lead within 0.01 rad, so the window
reads the settled phase.

We ruled out the other suspects with runs at tt on the schematic (table below, 16 phases,
band 0 unless noted), made with copies of ``kohtune.isf_run`` whose benches were changed
outside the project; the two rows of the current design are the product's own ``make isf``
(``doc/isf_tt_16.txt``). Reading each impulse at its pulse's start added 0.06 rad to the old
record. Raising the pair's collectors 0.5 V above vdd keeps the base-collector junction off at
the top of the swing and moves the lead by less than 0.01 rad. The differential tank voltage
carries 1 % of third harmonic and its fundamental peaks within 0.01 rad of x = 0, so reading x
from the crossings costs nothing. The pair's collector current pulse sits 0.16 to 0.31 rad
before the tank's peak in every run, but its position does not follow the lead (it is earliest
in the current design, which has the smaller lead). The reading of q_max from the period only
scales the ISF and cannot shift it, and the sine part reads 0.94 to 0.95 of the ideal.

Part of the lead comes from the varactor's large-signal C-V. With fixed gate capacitors in its
place the first cut leads by 0.47 rad, and at a lower swing (iref 120 uA, 0.30 V per side) by
0.49 rad. The rest belongs to the pair. An idealised Colpitts half (ideal L, C and R, and a BJT
without capacitances) leads by 0.56 rad at R_T = 230 ohm, with 17 % more rms than the ideal
tank. Its lead grows as R_T omega C_s falls, to 0.84 rad at 150 ohm, and is 0.37 rad at 400 ohm
with the collector raised by 1 V. With the collector at vdd the base-collector junction clamps
that 400 ohm swing instead of the pair, and the lead disappears.

===============================================  ==========  ============
Run                                              Lead (rad)  rms per half
===============================================  ==========  ============
first cut, old record (read at pulse start)      0.70        0.414
first cut                                        0.64        0.414
first cut, read one cycle after each impulse     0.12        0.340
first cut, collectors 0.5 V above vdd            0.64        0.413
first cut, iref 120 uA (0.30 V per side)         0.49        0.381
first cut, fixed varactor gate capacitors        0.47        0.375
current design, band 0                           0.47        0.374
current design, band 1                           0.42        0.370
ideal tank                                       0           0.354
===============================================  ==========  ============

The phase-noise model uses the extracted ISF and not the ideal tank's, because noise
accumulates the settled phase. Against the ideal tank the excess costs 1.4 dB on the first cut
and 0.4 to 0.5 dB on the current design.

A planted fault that left a node floating
-----------------------------------------

The first version of the model's planted fault left the two upper tap filters' capacitors
unconnected, their top plates on nets of their own. In the fault's copy every operating point
then met a node with nothing but a capacitor on it, failed dynamic gmin stepping and fell back to
true gmin stepping, so the model's C-V runs had not finished after 30 minutes (the CI run of
commit 9ab948a, stopped there). The fault now leaves the two capacitors out of both views, the
layout drawing only the Metal5 under them, so no node floats and the core still passes LVS in the
fault's copy.

Impulses bunched by a drifting period
-------------------------------------

Each family of impulses (tank or emitter) stepped one twelfth of a cycle per impulse, with the
step set from the settling run's period. In the planted fault's copy the period kept falling
0.14 % after the 3 ns settling run, which over the 22 periods between a family's impulses took
0.03 of a cycle off every step, and the twelve tank impulses bunched into half the cycle (the
extraction refused a gap of 3.49 rad; model bench at tt on the fault's extraction). A family now
steps five twelfths of a cycle per impulse, which still visits every phase once and keeps the
largest gap under a quarter cycle for a drift of 0.3 % (tested). The impulse times changed, so the
model's figures moved slightly from those of ``make model`` at commit 9ab948a.

Model frequency below the transistors
-------------------------------------

The model's mid-tune frequency ran 1.2 to 2.5 % below the transistors at every corner (1.78 % in
the low band and 1.24 % in the high band at tt). To find which capacitance the C-V got wrong, we
held the tank of the whole macro to a differential sine with ideal sources, at the reference
run's amplitude and frequency, and read the core's admittance from the fundamental of the drive
current. The table gives the differential capacitance and the frequency it makes with the coil.
The runs were made at tt on the extracted core with a working script beside the bench,
on the decks of the model bench at commit aad0038.

==============================================  ===================  ====================
Case                                            Low band             High band
==============================================  ===================  ====================
C-V with the pair held off, small signal        370.9 fF             318.6 fF
pair held off, 2 mV drive                       371.0 fF             318.6 fF
pair held off, full swing                       370.8 fF             318.8 fF
the model before this change (groups averaged)  370.8 fF, 9.628 GHz  318.8 fF, 10.390 GHz
pair running, full swing                        357.5 fF, 9.807 GHz  310.5 fF, 10.528 GHz
pair running, coil in place and subtracted      357.5 fF             310.5 fF
transistors (reference run)                     9.802 GHz            10.520 GHz
==============================================  ===================  ====================

With the pair held off, the large swing moves the capacitance by under 0.2 fF, and the model's
averaging of the varactor groups over their swing matches it within 0.1 fF. So the varactor's
large-signal C-V, the buffer's input and the coil's own capacitance are not the missing effect.
The running pair takes 13.3 fF (low band) and 8.3 fF (high band) off the tank, which accounts for
the whole error.

The pair reaches the tank through C1 and C2, and its transconductance, averaged over the cycle,
acts as a negative resistance R in series with them (see "ISF lead and rms at the tank"). Seen
from the tank, a series capacitance Cs with a series resistance R becomes Cs / (1 + x^2) with
x = omega Cs R, and the conductance changes by -omega Cs x / (1 + x^2). The drive runs read both
changes in the low band (-0.82 mS in susceptance, -2.58 mS in conductance), so x = 0.32 and
Cs = 146 fF, which is the Colpitts series capacitance of the plan in the differential mode. The
running pair's junction and diffusion charge would add capacitance, not remove it.

The model bench now runs this drive at mid-tune in each band, at the reference run's amplitude
and at the model's own frequency (the C-V with the groups averaged), and adds the difference
(``pair_capacitance_ff``) to the tank capacitance at every tuning input. The share is taken as
constant over the band, although it falls roughly as 1/f^2, so the ends of the model's tuning
curve can be off by about 0.1 % more than mid-tune. The lower capacitance also raises the
gate-bias gains, which adds about 0.5 dB to the gate-bias term. The drive also reads the core's
conductance (``drive_conductance_ms``), which should cancel the coil's loss, about 1.9 mS.

Model bench time
----------------

The model bench took about 17 minutes a corner in CI with six ngspice runs at a time. The four
impulse transients of a corner (impulse and reference, both bands) are most of its work. It now
runs three ngspice runs at a time and queues both bands' impulse transients ahead of the short
runs. The impulse step is 0.3 ps instead of 0.2 ps, which the closed-form test passes (at 0.4 ps
the simulated period of the van der Pol tank runs long enough that the impulses leave a hole in
the cycle). The C-V runs no separate operating point ahead of each AC point, since the AC
analysis makes its own. The current-push runs measure from 4 ns to 10 ns instead of 6 ns to
12 ns, which moved the static gain by under 0.01 %.

At tt on the extracted core, with three runs at a time and the other work on the machine at the
time, the bench took 317 s (792 s of processor time) before these changes and 213 s (542 s)
after, at commit 7804f0f. The worse band's phase noise read -100.05 and -100.02 dBc/Hz, and the
high band -101.90 and -101.85. Every contribution agreed within 0.02 dB except the gate-bias
term, which the pair's capacitance raised (previous entry).

Two schedule changes that we tried were left out. Eleven phases a target instead of twelve
moved the tail term by 0.5 dB at tt. A read window of 2.5 periods can hold only two rising
crossings, which the extraction refuses.

Model bench on three bands
--------------------------

The third band adds half again to the model bench, and its nine impulse transients (three a
band, 24 ns each at the 0.3 ps step) are about two thirds of its processor time. The pushes
are most of the rest (twelve runs of 10 ns). Before this change every band waited for the
slowest band at each step, so the four workers idled while the last C-V or settling run
finished. Each band now has its own thread that queues its next runs as soon as its own earlier
ones allow, on one queue of four ngspice runs for the corner. The queue takes the short runs that
others wait for first, then each band's drive and gate-bias noise runs, then the impulse runs,
and the pushes and referrals last, so that the short runs fill the gaps at the end.

Three changes cut the work itself without changing what is measured:

- The control pins are held by ideal sources instead of the fixture's inverters. The pins are
  static in every run here, and the twelve inverter transistors took 11 % of every transient
  step (settling run, tt, band 1: 11.4 s of analysis against 12.9 s).
- A push run ends one period after its measure (4 ns plus 52 periods) instead of at 10 ns, which
  saves 4 to 12 % of each push run.
- The C-V, referral, gate-noise and operating-point runs set ``noopiter``. Each of their
  operating points failed its plain Newton attempt and then converged by gmin stepping, so the
  attempt was wasted. The C-V run took 23 % fewer iterations, and its capacitances moved by at
  most 3e-6.

Both versions were run back to back at tt on the schematic, twice, with the command
``python -m kohtune.model_bench --corner tt --work ...``. Other work on the machine changed a lot
during the runs, so the count of ngspice processes on the machine (ours included) is given
beside each time. Commit 0f99af4 also reads the impulse runs' waves outside the workers, and
gives the same figures as 5ec7f25. The new bench took 17 % less time than the old one in the
second pair, with more than three times as many processes on the machine.

================================  ==========  =============  ===============================
Model bench at tt, schematic      wall (s)    processor (s)  ngspice runs on the machine
================================  ==========  =============  ===============================
commit 89addd2, alone at first    497         1616           not sampled, load 2.1 at start
commit 89addd2, first pair        569         1778           8.8 on average
commit 5ec7f25, first pair        479         1626           12.9 on average
commit 89addd2, second pair       462         1749           3.4 on average
commit 0f99af4, second pair       384         1453           12.3 on average
commit 0f99af4, alone             401         1550           5.9 on average
================================  ==========  =============  ===============================

Band 0 and band 1 read the same phase noise within 0.01 dB and the same frequency error within
0.001 %. Band 2's total fell by 0.13 dB (-103.87 to -104.01 dBc/Hz) and its tank and emitter
ISFs by 1.8 %, because the relaxation fit of its charge run picked the neighbouring point of its
time-constant grid (0.758 instead of 0.794 ns). On the waves of either run those two points fit
within 0.2 % of each other, and at a given time constant the two runs read the same tank ISF
within 0.02 %. The 1.8 % is the grid's step of 4.7 % showing through. A finer grid, or a
parabola through the best three points, would take it out of the figures.

We left two further savings out, because each changes a reading. The impulse step cannot go
to 0.4 ps (previous entry), and per-target impulse runs moved the emitter ISF ("Tank and emitter
impulses in separate runs" below).

Varactor groups on a shifted channel
------------------------------------

The model reads each gate group's large-signal share at an offset from its C-V at mid-tune.
Another tuning input moves the group's channel, so the offset is the channel's shift from
mid-tune, and a group whose channel sits on a net that follows vtune (a source follower, for
example) moves with that net rather than with vtune. The bench finds the net under each group's
channel from the netlist, by the transistors on its gates, and its operating-point run steps
vtune through the tuning inputs and reads every such net at each step. ``model.txt`` lists those
nets beside the tuning curve.

On a scratch copy of the schematic with a plain nMOS follower under the top and high groups
(0.98 V at the top of the range, 0.44 V at mid-tune and 6 mV at the bottom), the model's curve
lay within -0.20 to +0.91 % of the transistors' (tuning-gain sweep, tt, every band). Read with
every group on vtune it lay within -0.20 to +0.84 %, and the two curves parted by at most
0.25 %, at the top of the range. On the schematic itself, where every group sits on vtune, the
model's curve lies within -0.33 to +0.56 % of the transistors'. So the model's other
approximations still set the error away from mid-tune. The swing and the pair's share, for
example, are taken at mid-tune for the whole band. Mid-tune, where ``model_agreement`` reads,
does not depend on the channels at all, and read 0.13 % on the follower copy.

Tank and emitter impulses in separate runs
------------------------------------------

Running the tank and emitter impulses in two runs of their own, each against the same reference,
would cut the impulse runs' length by almost half and let six shorter runs share three slots. At
tt in the low band it gave the same tank ISF but an emitter ISF with 16 % less rms, which moved
the tail term by 1.4 dB and the total by 0.4 dB. The phase after an impulse has not settled by
the end of the 0.6 ns settling time: it still moves by up to a quarter of the step over the next
0.5 ns (tank impulses, low band, tt). In the interleaved run that remainder lands in the next
impulse's step, which belongs to the other target. In separate runs it stays with the same
target. Neither reading is settled, so the bench keeps the interleaved run, whose figures the
datasheet quotes, and the question is listed as open.
The next entry but one reads every window at the phase it settles to, which brings the two
readings of the tank ISF together.
Swing bound and the phase-noise margin
--------------------------------------

The swing repair cost about 7 dB against the first cut, and a larger swing was the obvious way
back. The bounds were read from the function bench on the extracted core of commit aad0038,
every band, tuning end and rail end, with the tank and the top gate probed as well. The varactor
oxide binds at ff only. There the top gate group reaches 1575 mV at the top of the high band at
1.60 V, 75 mV under the 1650 mV row, because its tap sits at 1.32 V at 85 C (1.22 V at tt, 1.15 V
at ss, a temperature rise we keep on purpose for the tuning drift) and the gate follows 83 % of
the tank there, where the channel is depleted. At tt and ss the oxide peaks at 1498 and 1423 mV
and the base-collector junction at 199 and 182 mV, so neither binds. The low band is the weak one
at mid-tune, 0.17 to 0.19 V per side at every corner against 0.23 to 0.25 V in the high band,
because its tank resistance is about 20 % lower (the coil's and the gates' parallel resistance
both fall with frequency squared, and the band switch adds its own loss).

Three changes were run through the model bench on the schematic, against the same bench on the
unchanged schematic (-100.03 dBc/Hz at tt and -98.37 at ff, low band):

==============================================================  =======  =======
Change (schematic, model bench at 1 MHz, worse band)            tt       ff
==============================================================  =======  =======
unchanged                                                       -100.03  -98.37
1. core tails 35 to 41 fingers, 17 % more current               -100.80  -99.11
2. as 1, pair Nx 8 to 10 with C1 trimmed to keep n              -100.77
3. as 1, two Nx = 8 HBTs a side with C1 trimmed                 -100.50
==============================================================  =======  =======

Change 1 takes the swing to the oxide bound at ff (1673 mV on the schematic, which reads about
45 mV above the extracted core) and raises the low band's swing at tt from 0.199 to 0.235 V per
side. It gains only 0.8 dB, because the largest term, the pair's base resistance, barely moves
with current. Eq. 31 puts that term at r_b I_BIAS / A^2, so it falls only as fast as the swing
grows beyond the current. Changes 2 and 3 attack r_b itself (10.2 and 6.4 ohm against 12.5).
The base-resistance term fell by 0.6 and 2.0 dB, but the mirror's term rose by 2.2 and 5.8 dB,
because the larger devices raise the frequency's static sensitivity to the emitter current
(-13.8 GHz/A in change 1, -17.9 and -27.0 GHz/A in changes 2 and 3), and change 3's extra base-collector capacitance
also lowered the swing. The coil alone, at Q = 12, holds the tank term near -108 dBc/Hz at this
swing.

Within the oxide bound at ff none of the three reaches the stretch row's -104 dBc/Hz at tt or our
own -101 dBc/Hz at ff, and both stay open with their best figures. Reaching them needs a swing
well beyond what the top gate group allows at ff, so the next design step is in the varactor
bias (a top tap without its temperature rise at ff, or a thick-oxide top group), not in the core's
current. Change 1 is built, because it is the best of the three and keeps every row. On the
extracted core, with the model bench that takes the running pair's capacitance, it reads
-99.30 dBc/Hz at ff in the low band against -98.46 before the change (model bench at ff, commits
9c8981b and 7804f0f), and the top gate reaches 1615 mV at ff (function bench at ff, commit
9c8981b). Each change is recorded in ``doc/attempts``.

These three changes were judged by the model's closed-form pair terms, which put the base
resistance about 8 dB too high (see "The pair's terms by impulses" below), so they chased a
term that was smaller than printed. Their records stay in ``doc/attempts`` as runs, but they no
longer show the row out of reach. With the corrected model the row is met at every corner.

The pair's terms by impulses
----------------------------

The model took the pair's three terms from the letter's closed forms on the measured tank ISF:
the collector shot by eq. 17 to 21, which carry the tank ISF to the emitter by (1 - n), and the
base and emitter resistances by eq. 22 to 31, with g_m(x) = I_c(x) / V_T. Phase-diffusion runs
of the extracted macro with one seeded pair source at a time put the three terms about 7, 8 and
2 dB lower at tt, while the coil's noise alone agreed with the tank ISF within 1 dB. Eq. 31's
g_m(x) is the junction's own, undegenerated by the emitter resistance, and the series voltage at
the base is divided by the base's capacitances before it reaches the junction. So each term is
now read by impulses at its own source, like the tank and the emitter.

A second impulse run per band carries a voltage impulse (6 mV for 2 ps) in series with the p
transistor's base and one in series with its emitter, target by target at the same times as the
charge run, against the same reference run. The bench writes the subcircuit that holds the p
transistor again with the two PWL sources in its leads and includes it ahead of the netlist,
because ngspice keeps the first definition of a subcircuit. The reference and charge runs carry
the same sources at zero, so all three runs take the same breakpoints. Each term is then the
series voltage's ISF (rad per V s) with a white density of 4kT r on each side, r_b = rbx + 1/g_x
and r_e from the operating point. The shot term takes the emitter's own charge ISF with
2q I_c(x), since the collector sits at AC ground and the shot current flows into the emitter.
The closed forms are still printed beside each term (``pn_bB_TERM_letter_dbc_hz``) with the
difference in dB (``pn_bB_TERM_impulse_over_letter_db``).

Low band, mid-tune, from the model bench in the clean-clone CI run of commit 3982387 (extracted
core, mirror filter built, impulses in blocks), in dBc/Hz at 1 MHz:

======================  ===================  ===================  ===================
Term                    tt                   ss                   ff
======================  ===================  ===================  ===================
base resistance         -112.96 (-103.43)    -112.76 (-102.89)    -111.84 (-103.61)
emitter resistance      -118.54 (-108.84)    -118.00 (-107.79)    -118.43 (-109.80)
collector shot          -112.56 (-109.47)    -112.38 (-109.32)    -111.25 (-108.34)
worse band, total       -104.07              -104.03              -102.78
======================  ===================  ===================  ===================

The letter's closed forms are in parentheses, so the impulse readings lie 9.5, 9.7 and 3.1 dB
under them at tt, 9.9, 10.2 and 3.1 dB at ss, and 8.2, 8.6 and 2.9 dB at ff. The phase-diffusion
runs had put the three terms about 7, 8 and 2 dB under the model at tt. Those runs were not
repeated here, so the remaining 1 to 2.5 dB between the two methods is not explained. The first
impulse readings (interleaved impulses, the plain mirror, commit 0f83b8c) gave 8.3, 8.7 and
3.7 dB at tt, and the difference to these comes mostly from the letter's side, which moved by
0.9 dB with the tank ISF read in blocks and the filtered mirror. With the terms corrected, the tank's loss
leads at every corner. The mirror's reference term was second at ff (-107.0 dBc/Hz) before its
gate line was filtered and is -115.8 dBc/Hz now (next entries).

n stays where eq. 32 under the swing bound put it. With the tt ratios applied to eq. 32's shot
and base-resistance terms (``choose_n``'s design values, scaled by -3.1 and -9.5 dB), the free
optimum moves from n = 0.40 to 0.29, and under the 0.4 V swing bound it stays at 0.54, where the
swing binds. The built n of 0.62 reads 1.3 dB worse than that bounded optimum with the corrected
terms, against 0.6 dB with the letter's (script run by hand with ``kohtune.colpitts_noise`` at
commit 3982387).

Phase still relaxing after each impulse
---------------------------------------

After an impulse the amplitude relaxes with the oscillator's time constant, and its
amplitude-to-phase conversion moves the phase along the same exponential for about a
nanosecond. The 0.6 ns settling time caught only part of it, and what was left landed in the
next impulse's step. Since the remainders of all earlier impulses decay with the same time
constant, each window is now fitted with a + c exp(-(t - t_k) / tau), one tau for the whole run,
and a is the phase that the impulses up to t_k leave for good. The fitted tau is 0.50 ns in the
charge run and 0.40 ns in the series run (tt, low band), and the fit takes up 99.9 % of the
phase's movement inside the windows. The extraction refuses a best fit at either end of its
grid of 0.02 to 5 ns and falls back to the plain window mean where the phase does not move.
On the van der Pol tank of the closed-form test in ngspice, the fit finds 0.79 and 0.76 ns at
the two time steps against the tank's own C / g1 of 0.8 ns, and the ISF keeps its known answer
within that test's tolerances.

Against runs that carry only the tank's or only the emitter's impulses (same times and charges,
tt, low band, extracted core at commit 0f83b8c), the rms of each ISF read:

=========================  ==============  ==============
ISF rms, rad/C              window mean     settled fit
=========================  ==============  ==============
tank, interleaved           2.29e12         2.33e12
tank, alone                 2.24e12         2.35e12
emitter, interleaved        9.61e11         6.84e11
emitter, alone              7.65e11         7.78e11
=========================  ==============  ==============

The settled fit brings the two tank readings within 1 % and the lone emitter reading within 2 %
of its window mean, but the interleaved emitter still read 12 % under the lone one (1.1 dB in
the shot and tail terms). Shorter settling times (0.3 and 0.2 ns) on the same interleaved run
moved the emitter further away (6.40e11 and 6.25e11).

So each run now gives all twelve impulses of one target before the next target's, 0.3 ns of
settling after each impulse and eight periods apart, and a target's consecutive impulses step
5/12 of a cycle. What one impulse leaves unsettled then falls on the same target, and the runs
are 27 % shorter. On the core with the mirror filter (tt, low band, extracted), the bench of
commit 7d37864, the interleaved bench of commit cbff009 and lone runs made from its decks read:

==============================================  ==============  ==============
ISF rms, settled fit, rad/C                      tank            emitter
==============================================  ==============  ==============
interleaved, 0.6 ns settling                     2.25e12         6.83e11
alone (every other slot), 0.6 ns                 2.26e12         7.47e11
alone (every other slot), 0.3 ns                 2.28e12         7.56e11
blocks, 0.3 ns (the bench)                       2.38e12         7.83e11
==============================================  ==============  ==============

The emitter now agrees with the lone runs within 4 %, the tank within 5 %. The ISF's mean is
where the readings part most: the tank's reads -1.7e11 rad/C interleaved, -1.5e11 alone and
-1.2e10 in blocks. It matters, because the tank node's referred density at 1 MHz is about 90
times that at f0, so the interleaved mean alone put 1.9 dB on the tank term (tt, low band). The
bench therefore takes the tank's mean, like the emitter's, from the static frequency shift of two
steady runs with a small current into both tank nodes (``tank_push_ghz_a``), and prints both
readings (``isf_tank_mean_impulse``, ``isf_tank_mean_static``). At tt the static shift gives
1.3e10 and -9.0e10 rad/C in the low and high band against -1.2e10 and -1.1e11 from the blocks
(model bench at tt on the extracted core, the circuit of commit 7d37864 with the tank push), so
the blocks read the mean too. What is left of the difference between the blocks and the lone
runs stays listed as open.

Mirror gate-line filter
-----------------------

The tails' gate line now reaches the reference diode through a low-pass filter of 1 Mohm of
rhigh (XRFIL) and a 12 pF MIM (XCFIL), about 12 kHz with the 1.4 pF of the gate line itself. The
diode stays on with en low, so the filter node is always at the reference. For the first 11 ns
after en rises, XMwindow and XMen charge the gate line straight from the diode, as the plain
mirror did. XMjoin then joins the filter to the gate line through XMen, and XMwindow opens. The
window comes from an RC on en_hv (50 kohm of rhigh and a 216 fF MIM) and one vdd inverter, and
neither draws static current with en steady.

The mirror bench prints the gate-line noise, the window and the settling. The "before" noise
is the same ``.noise`` run on the plain mirror of commit 3df1862. All figures are from the
schematic.

==========================================================  =======  =======  =======
Figure (mirror bench)                                       tt       ss       ff
==========================================================  =======  =======  =======
gate-line noise at 1 MHz, plain mirror (nV/rtHz)            6.56     6.41     7.18
gate-line noise at 1 MHz, filtered (nV/rtHz)                2.21     2.41     2.73
gate-line noise at 100 kHz, plain mirror (nV/rtHz)          18.4     17.9     20.0
gate-line noise at 100 kHz, filtered (nV/rtHz)              14.2     10.9     21.4
window after en (ns)                                        11.3     16.2     6.9
en to gate line within 1 % of its final value (ns)          4.0      4.5      7.7
gate line above the reference, steady (mV)                  0.13     -0.06    1.47
core tail current at 0.4 V, plain mirror (mA)               1.990             2.156
core tail current at 0.4 V, filtered (mA)                   1.993    1.864    2.196
==========================================================  =======  =======  =======

Scaled by the square of the ff noise ratio, the model's mirror term moves from -107.0 to about
-115.4 dBc/Hz at 1 MHz. That is an estimate, since the model bench has not been rerun. At 100 kHz
the filter buys little, because there the resistor's own thermal noise on 13.4 pF (about
14 nV/rtHz at tt) is as large as the flicker it removes. That noise falls as 1/(C sqrt R), so only
more MIM area helps, because a larger resistor also raises the leakage offset described below.

The first version followed the plan, with a bypass switch across the resistor and XMen between
the filter node and the gate line. At en the 12 pF node shared its charge with the empty gate
line. The diode then refilled 14 pF with a time constant of about 6 ns, so 15 ns after en the
gate line was still 2.8 mV low at tt, and whatever the window left behind took the filter's own
14 us to go. The filter node now never meets the empty gate line. The gate line first charges
from the diode alone, and by the time XMjoin closes both sides sit at the reference.

With en low, a switch between the filter node and the grounded gate line would see the whole
reference across it and leak about 10 nA at ff and 85 C, which is 10 mV across 1 Mohm. So XMjoin
leads to the charge node between XMwindow and XMen, which XMwindow holds at the reference while
en is low. No switch touching the filter node then has a voltage across it.

Once enabled, the switches in the filter path have vdd on their gates, and their gate
tunnelling current flows through the filter resistor. With XMjoin 16 um wide the gate line sat
3.1 mV above the reference at ff and the core tails carried 2.240 mA, 4 % over the plain mirror.
XMjoin is now 8 um like XMen, which halves the offset and costs about 0.15 nV/rtHz of on-resistance
noise at 1 MHz.

Start-up keeps its time. At tt and 1.40 V the output reaches 200 mV 6.4 to 8.1 ns after en,
against 6.2 to 7.8 ns for the plain mirror (startup bench at tt, schematic), because the gate
line now charges through two switches in series. On the extracted core it takes 7.1 to 9.1 ns.
The varactor bias error 10 ns after en stays near 4 mV and standby at 8.6 uA at ff.

The offset builds up through the filter over tens of microseconds, which no transient bench
reaches. At ff the mirror bench still reads the core tail 1.2 % under its steady value 75 ns
after en. The function bench at ff (high band, top of the tuning range, 1.60 V) puts the top
varactor gate at 1671.1 mV on the schematic, against 1668.3 mV for the plain mirror, and at
1616.3 mV on the extracted core. The schematic was already over the 1650 mV row there before the
filter, and the steady offset adds a few millivolts more.

The bench read the gate-line capacitance through XMen at 10 MHz, which now takes in the filter.
Its capacitance copy opens every switch and holds the gate line through a 100 kohm feed from the
reference. A 1 Gohm feed let the tails' own gate leakage pull the line down at ff, where it read
0.92 pF instead of 1.37 pF.

The filter's 89.4 um MIM did not fit into the drawn core, so it takes a new row under the tap
filters, with the resistor, the switches and the timer to its right. The core grew from 198 by
322 um to 198 by 419 um. The charge node runs up to XMen on Metal4.

Dead top of the tuning curve
----------------------------

With two bands the curve was flat over the top third of the input: at tt the low band moved
80 MHz from vtune 1.01 to 1.40 V against 0.66 GHz/V on average (``doc/tuning_curve.txt`` at
commit c63896d). Adding taps does not mend it. A group whose channel sits on vtune only inverts
while the gate stands a threshold above vtune, and the threshold grows with vtune because the
channel is lifted off the grounded substrate. A 12 um group at 10 GHz (small-signal C-V at tt)
turns over at vtune 0.9 V with its gate at 1.35 V and at 1.2 V with its gate at 1.65 V, the
oxide limit. The gate's peak is what the oxide row bounds, so no group on vtune can tune above
about 1.1 V at tt. Two other devices were tried in the same C-V deck. A pMOS with source, drain
and well on the tank side and its gate on vtune turns over at the well's bias less 0.35 V, and
the well cannot sit above vdd. The HBT's base-collector junction moves only 9 % (18.4 to
16.8 fF for Nx = 10) over the whole input.

The top and high groups now have their channels on ``vshift``, a copy of vtune one follower Vgs
lower (0.55 to 0.60 V at tt, 0.58 V at ss and 0 C). Their taps (1.06 and 0.82 V) put their
turn-over at vtune 1.0 to 1.4 V, above the middle and low groups on vtune itself. The node is a
virtual ground for the differential swing and carries a 1 pF bypass for the common-mode
harmonics, which with the follower's 1/gm puts its pole near 100 MHz. Its sink opens with en.
The follower's shift grows at ss while the input's top falls with vdd, so at ss the shifted
groups reach less of their range, and the band overlap there is the tightest (tuning bench on
the schematic at commit 88dd100: 220 MHz at ss against 312 MHz at tt).

A follower left floating with en low let vshift rise under the gates' and its own leakage to
0.42 V at ff and 85 C, against 0.01 V running. The gates' leakage into their channels then
changed at en, and the taps, which follow through the 12 us filters, were 36 mV off 10 ns after
en (startup bench at ff, schematic, commit 3a971ad). A keeper on the reference's gate now holds
vshift within 30 mV of its running level with en low. It sinks about 0.3 uA near 0 V and at
most 0.9 uA at the top of vtune at ff (operating points with en low and high, schematic), and
the taps then move 7.6 mV at en at ff.

Taps rose with temperature
--------------------------

The tap current was the difference of the reference's and a short sink's gate voltages over an
rhigh resistor, and the short sink made it rise with temperature: the top tap read 1.05, 1.12
and 1.18 V at ss, tt and ff (operating point of the bias alone). That rise, with the larger
swing of this step, would have taken the top gate over its oxide limit at ff. At 4/0.5 um the
sink's gate voltage falls with temperature as the reference's does, and the top tap reads 1.244,
1.250 and 1.249 V at the same corners before the string is scaled to its tap voltages.

Swing from (1 - n) and its spread
---------------------------------

The swing now comes from (1 - n) at n = 0.40, with the coil scaled down by 1.25 and the tails at
1 : 15.5. It is 285 mV per side at ss in band 0 and about 575 mV at ff in band 2 at the top of
vtune (function bench on the schematic, commit f16eb11). Most of the spread is the coil itself,
whose parallel resistance grows as the square of frequency, a factor of 1.47 from band 0 to
band 2 at tt. The corners add 1.2 to 1.3. The base-collector junction (500 mV at ff, band 2, top
of vtune, 1.60 V) and the top gate's oxide bound the top of that range on the schematic, so
more tail current buys no swing at ss. With 7 % more tail width the ss band-0 swing reached
321 mV but the ff junction read 498 mV and the top gate 1642 mV (steady runs of one point each,
schematic). The three recorded attempts are in ``doc/attempts/tank_swing_*``. The 300 mV aim is
missed at ss in band 0 and stays on the pending list.

For junction margin the tank's DC level first went from 66 to 110 mV under vdd (XRDROP
550 ohm). On the extracted core the junction then kept 150 mV of margin at ff, but the larger
step of the tank's level at en put 10.2 mV on the taps 10 ns after en at ff in band 2 at the top
of vtune (startup bench on the extracted core at commit 31a04db), over the 10 mV row, because
the step reaches the tap filters through the coupling MIMs. XRDROP is back at 330 ohm, which
gave 7.7 mV there in the same bench.

Standby current with the wider tails
------------------------------------

The core tails grew from 41 to 62 fingers a side, and with 7 um fingers the macro drew 11.2 uA
with en low at ff and 85 C (startup bench on the schematic, commit 3a971ad), over the 10 uA row.
Each finger leaks about 57 nA there at 1.05 V drain, and a source switch under the tails cut that
only threefold in a one-finger test. Every finger of the mirror is now 5.25 um wide, which keeps
each ratio, raises Vdsat to about 0.17 V and leaves 8.2 uA at ff with vtune at 0.1 V and 8.9 uA
with vtune at its top (operating points with en low, schematic).

Band switch slow to switch in
-----------------------------

The band-hop bench (``tb/band_hop.sp``) runs the macro at mid-tune and steps the band code
0, 1, 2, 1, 0 every 20 ns through the fixture's drivers, so the switch gates move with the level
shifters' own edges. It starts from the differential ``.ic`` of the tuning-point bench with en
high, and the first step comes at 20 ns. Each band's steady frequency comes from a 10 ns steady
run of that band in the same deck (band 0 from the end of the first dwell, which starts from the
operating point in the same way). At ss it misses both of its rows on the schematic, after the
last step in each case:

==============================  ==========  ==========  ==========  ==========
Step (cell switched)            tt          ss          ff          row
==============================  ==========  ==========  ==========  ==========
0 to 1 (A out)                  392 mV      325 mV      421 mV
1 to 2 (B out)                  436 mV      363 mV      494 mV
2 to 1 (B in)                   320 mV      223 mV      378 mV
1 to 0 (A in)                   212 mV      123 mV      279 mV      at least 200 mV
largest error 5 ns after        0.38 %      0.88 %      0.21 %      at most 0.5 %
==============================  ==========  ==========  ==========  ==========

The swings are the smallest peak output from 2 ns after each step to the next (``swing_mv_1``
to ``swing_mv_4``, ``signoff sim`` on the schematic). The error is always largest after a cell
switches in.

A run at ss with the switch nodes saved shows the cause. An idle cell's source and drain sit at
vdd/2 through 20 kohm from the bias divider, and the divider with the switch capacitance settles
with a time constant of about 10 ns. When a cell switches in, its gate reaches vdd within about
a nanosecond while its source and drain are still near 0.7 V, so the switch has about 0.7 V of
gate drive and puts a large resistance across the tank. After band 1 to 0 the output fell from
322 mV to 126 mV within 2 ns, with cell A's nodes still at 0.69 and 0.74 V, and was back at
200 mV only 5 ns after the step. When a cell switches out, its nodes take more than 20 ns to
climb back to vdd/2 (its bias node read 0.17 V 2 ns after band 0 to 1 and 0.58 V at 19 ns), so
its junction capacitance and the frequency still drift at the end of a dwell. The two visits to band 1 ended
0.1 % apart, which is why the bench takes its reference from steady runs.

Each cell now has two 4 um ground switches, one on each switch node, on the cell's own gate.
They pull both nodes to ground as soon as the cell switches in, so the switch has its full gate
drive at once. On the schematic of the three-band tank at commit 0484d75 the largest error 5 ns
after a step fell from 1.49 % to 0.15 % at ss and the smallest swing rose from 222 to 395 mV
(the 1.49 % and 222 mV on the extracted core without them, commit 31a04db). In the off state
the ground switches add about 4 fF of drain junction to each node.

Startup and function run times
------------------------------

Three bands raise the count of startup, function and function_rf runs by half, and the startup
bench alone is about a hundred runs, mostly the mismatch samples at ss. Two things set the time
of a startup or function run: the transient's 1 ps maximum step, and the start kick, whose PWL
corners every 8 ps are breakpoints that each cost the transient a few short steps. The
operating point and the ``.noise`` run that sizes the kick took 0.2 s of a 61 s startup run at
tt, and every saved vector is used by a measure, so neither was worth trimming.

The kick now stops 15 ns after en instead of running to the end of the transient, and the
maximum step is 2 ps. Noise after the start does not move the output 30 ns after en. At ss, low
band, bottom of vtune and a 1 ps step, kicks that stop 4, 6, 8, 10 and 15 ns after en read
252.29 to 252.35 mV against 252.09 mV for the full kick, and every kick of 8 ns or more
crosses 200 mV within 1 ps of the full kick (8.925 ns). The README gives 9.0 ns as the slowest
start in the CI run of commit 3982387, the mismatch samples included. The 2 ps step alone read
the same point 2.9 mV lower and the stopped kick alone 0.2 to 0.3 mV higher, because the
breakpoints' short steps damp the tank too.

The figures below are from the startup bench at 1.40 V and the function bench at mid-tune and
the corner's rail, on the schematic, before and after (``signoff sim`` with ``--samples 0``).
The processor time is ngspice's, with each run beside its counterpart on the shared machine.

Every startup run fell from 43536 to 21743 time points.

=======================  ================  ================  ==============
Startup run              amp_mv            f_ghz             processor time
=======================  ================  ================  ==============
tt, band 0, vtune 0.1 V  276.79 to 275.60  8.765 to 8.737    60.9 to 34.8 s
tt, band 0, vtune 1.3 V  293.84 to 292.05  9.517 to 9.481    62.6 to 35.3 s
tt, band 2, vtune 0.1 V  389.58 to 387.43  9.873 to 9.833    65.7 to 35.8 s
tt, band 2, vtune 1.3 V  380.05 to 378.23  11.002 to 10.947  58.3 to 37.1 s
ss, band 0, vtune 0.1 V  252.09 to 250.71  8.455 to 8.430    57.1 to 29.3 s
ss, band 0, vtune 1.3 V  263.63 to 262.16  9.124 to 9.092    55.5 to 29.0 s
ss, band 2, vtune 0.1 V  350.82 to 349.03  9.606 to 9.569    62.8 to 33.6 s
ss, band 2, vtune 1.3 V  341.56 to 339.83  10.624 to 10.575  58.7 to 34.9 s
=======================  ================  ================  ==============

The start time moved by at most 0.07 ns, the bias error 10 ns after en by at most 0.04 mV, and
the standby current not at all.

============  ================  ================  ==============  ================  ==============
Function run  swing_mv          vgb_max_mv        vbc_max_mv      f_ghz             processor time
============  ================  ================  ==============  ================  ==============
tt, band 0    325.31 to 323.57  1396.6 to 1395.4  113.5 to 112.0  9.346 to 9.312    44.0 to 24.6 s
tt, band 2    419.19 to 417.05  1496.5 to 1493.2  239.6 to 235.4  10.729 to 10.678  47.3 to 26.3 s
ss, band 0    258.59 to 257.33  1296.6 to 1295.6  75.5 to 74.3    9.033 to 9.003    46.2 to 27.8 s
ss, band 2    335.92 to 334.64  1387.4 to 1384.9  186.7 to 183.7  10.461 to 10.414  48.5 to 26.7 s
============  ================  ================  ==============  ================  ==============

Every function run fell from 34011 to 18143 time points, and the power moved by at most
0.03 mW. Note that the stress rows read 1 to 4 mV lower with the longer step, which is on the
optimistic side of their limits.

The RF-form function bench (``kohtune/function_rf.py``) runs the same deck and takes both
changes. There the 2 ps step moved the swing by 0.1 mV at most, and we have not looked into why
it is so much less than in the standard form. With a switch cell off, its steps are held near
0.3 ps by the charge tolerance. Band 2 took 224k time points and about 10 minutes at tt against
34k in band 0, and band 1 at ss took 29k against 21k. The bench now sets chgtol to 1e-13, ten
times ngspice's default. Band 0, with both cells on, gives the same figures, and bands 1 and 2
read the swing 0.07 to 0.44 mV lower and f_ghz 0.04 to 0.07 % lower (band 1 from one run at ss).
Each entry gives the run before, with the shorter kick and 2 ps step, and with chgtol as well.
The times are ngspice's wall time as the bench prints it, on the shared machine.

===============  ======================  =====================  ==============
function_rf run  swing_mv                time points            ngspice time
===============  ======================  =====================  ==============
tt, band 0       277.32, 277.22, 277.22  34089, 20980, 20980    95, 66, 58 s
tt, band 2       376.52, 376.49, 376.16  224023, 213511, 34568  617, 608, 95 s
ss, band 0       227.83, 227.85, 227.85  34091, 20534, 20534    81, 50, 66 s
ss, band 2       308.90, 308.89, 308.45  62539, 49026, 29854    216, 172, 90 s
===============  ======================  =====================  ==============

The tuning bench in the RF form (``kohtune/rf_form.py``) has the same trouble at the top of
band 2. At tt its run there took 255k time points and 784 s for 12 ns. With chgtol at 1e-13 the
same deck took 41k points and 140 s and read f_max 11.0465 GHz against 11.0486 GHz. That bench
judges the coverage rows, so it is left as it is until the band plan's margins are known.

Phase relaxation past the grid at ss
------------------------------------

On the three-band tank the model bench stopped at ss with "the phase relaxation fits best at
the end of the grid (5e-09 s)" (model bench on the extracted core at commit 748cc51, with the
centre-tap drop at 330 ohm). The phase still moved after the impulses at the grid's longest
time constant, so the fit could not place it. The grid now runs from 0.02 to 20 ns in 151 points,
the same 4.7 % step as before, and the refusal at either end stays.

With the longer grid the fit placed the high band's relaxation at 7.1 ns at ss, against 0.9 and
1.0 ns in bands 0 and 1, and the model read -96.7 dBc/Hz there (collector shot -99.6, tails
-102.5, tank -104.2 dBc/Hz), with tank and emitter ISFs 2.1 and 2.3 times their tt readings
while the static pushes at ss were no larger than at tt. Only the high band has both band cells
idle, and an idle cell's switch nodes sat on 20 kohm to a bias node fed through 40 kohm, which
took several nanoseconds to follow the swing's rectification. Steady runs with the bias at
2 and 4 kohm moved the high band's static current push by under 1 % at ss (-14.3 against
-14.1 MHz for 5 % more tail width), so the slow node changes no steady frequency, only how fast
the phase settles after an impulse. The bias resistors are now 5 and 10 kohm, which costs the
high band about 4 % of its swing at ss.

Supply pushing of the high band at ff
-------------------------------------

The CI run of commit bf4cb9f read the static pushing at the steepest step as 63, 70 and
105 MHz/V in bands 0, 1 and 2 at ff, 32, 48 and 68 at tt and 1, 22 and 54 at ss (``tuning_gain``
bench, extracted core), so the own row of 100 MHz/V is missed at ff in band 2. It was 61 MHz/V
at worst on the two-band tank. The figure grows with the number of idle band cells, and an idle
cell's switch nodes sit at half of vdd through its bias divider, so its junction capacitance
follows the supply. The larger swing adds a second path, since the high band's frequency moved
2.9 MHz for each per cent of tail current at ss (steady runs of one point, schematic), and the
tail current follows vdd through DIBL. Two steady runs 50 mV apart at ff in band 2 at mid-tune
(schematic, one point each) moved 4.7 MHz, 94 MHz/V. With the idle cells' divider fed from a
level that does not follow vdd (a behavioural source, test only) they moved 3.5 MHz, 70 MHz/V,
while the macro's current still changed by 4.5 %. So about a quarter of the pushing comes
through the idle cells' bias and the rest mostly through the tail current.

Fix: the lower resistor of each cell's divider became a diode-connected npn13G2 (Nx = 1), so an
idle cell's switch nodes sit one diode drop up instead of at half of vdd. The same two steady
runs at ff in band 2 (schematic, with the foot widened to 4 um for the test) read the bias node
at 0.729 and 0.726 V (0.773 and 0.748 V with the divider) and moved 3.6 MHz, 72 MHz/V; two
stacked nMOS diodes in its place gave 78 MHz/V with the node moving 9 mV. The built cell keeps
its 1 um foot, which lifts the node by about 35 mV (0.764 V in the same run at ff). The switch nodes' lowest point under the swing stayed at 0.34 V, so
the junctions stay reverse-biased. On the extracted core the ``tuning_gain`` bench at ff
(``signoff sim signoff/kohtune.toml tuning_gain --corner ff``, commit 250fc55, 5 kohm feeds) read
87.7 MHz/V.

Model's C-V operating points at ff in band 1
--------------------------------------------

In the same CI run the model bench's C-V run of band 1 at ff did not finish: ngspice failed
dynamic and true gmin stepping (a singular matrix at the internal node of cell A's upper bias
resistor) and source stepping, then fell back to a transient operating point at every tuning
step (a plain run of the same deck without noopiter, outside CI). Bands 0 and 2 and the other
corners finished. The deck holds the pair off with 4.1 mA into each emitter and drives cell A
off from a_off at 1.60 V through the new 10 kohm divider. The emitters are fed 5 % over the
tails' current, so with the pair off they have no DC path but the tails' output slope, and the
solver did not find them from its default start. Fed 5 % under the tails' current, or with a
``.nodeset`` of the emitters at any level from 0.66 to 1.4 V, the same operating point converged
at once (emitters at 0.859 V), and the whole C-V deck of band 1 at ff then ran in 32 s with every
capacitance read (the CI run's deck with the ``.nodeset`` added, outside CI). The referral deck, which holds
the pair off the same way, stalled there too in a later model run at ff (its operating point
alone failed the same way and converged with the ``.nodeset``). Both decks now carry a
``.nodeset`` of the emitters at the operating point's emitter level. No whole model run at ff
has been made with it yet.

High band's phase noise at ss after the diode bias
--------------------------------------------------

With the diode bias in the band cells (above), the model on the extracted core read the high
band at ss at -100.88 dBc/Hz (``python3 -m kohtune.model_bench --datasheet`` at commit 250fc55),
against -101.52 in the CI run of commit bf4cb9f with the resistor divider: collector shot
-104.2 against -105.0 and tails -106.9 against -107.6 dBc/Hz, with the amplitude the same
(0.427 V) and the phase after each impulse relaxing with 3.8 ns against 3.5 ns. So the own row
of -101 dBc/Hz was missed, again through the idle cells' switch nodes following the swing's
rectification after an impulse. Model runs of the high band alone at ss with the switch-node
feeds XRP and XRN at 2.5 and 1.7 kohm (from 5 kohm; single runs on patched copies of the
extracted core and the schematic) read -104.25 and -105.08 dBc/Hz with the phase relaxing in
2.0 and 1.4 ns, for an amplitude of 0.408 and 0.392 V against 0.427 V. The feeds are now
2.5 kohm. In the CI run of commit 8580b59 the model read -104.01 dBc/Hz there (relaxation
2.1 ns), and the pushing row read 96.2 MHz/V at ff in band 2, against 87.7 with the 5 kohm feeds.

Model where the phase settles slower than its windows
-----------------------------------------------------

With the top and high filter capacitors left out (the planted fault
``tests/faults/left_out_filter_caps.patch``), the model bench stopped at tt and ss: the phase
after each impulse still relaxed at the longest time constant of the fit's grid (20 ns), so no
ISF could be read and no phase-noise figure was printed (the clean-clone CI run of commit
6f8e71e, the fault stage). Without the capacitor each of those gates holds its DC level through
1 Mohm against well under a picofarad, so the swing's rectification after an impulse moves the
gate bias and the frequency for far longer than any window of a few periods.

The bench now keeps going where the grid's long end is the best fit: that band's total becomes
the one term that needs no ISF, the gate-bias frequency noise, which is a lower bound on its
phase noise. A bound above the specification's -98 dBc/Hz decides the row and is printed
(``pn_lower_bound_bands`` counts such bands); a bound within it leaves the figure undecided and
the bench fails. With the fault, single model runs on the schematic (``signoff sim ... model
--schematic`` on a patched copy, 5 kohm switch-node feeds) read the bound at -101.38 dBc/Hz at tt
(band 2) and -103.16 at ss (bands 1 and 2 unread). In the CI run of commit 8580b59 (extracted
core, 2.5 kohm feeds) the fault's model read the ISF at tt and ff and gave -92.80 and
-97.82 dBc/Hz, both over the specification's -98, but at ss bands 1 and 2 were unread again and
the bound was -104.65 dBc/Hz. The sign-off takes the row with one undecided corner as not
measured, so the fault is not caught: the row ``kohtune:faults:left_out_filter_caps`` is on the
pending list. Reading the slow part would take
windows of microseconds, or a model of the bias node's time constant; neither is built. The same
patch is now also planted against the ``bias_noise`` row, which weights the gates' ``.noise``
with their gains and needs no ISF: on a patched copy of the schematic the ``tuning_gain`` bench
read -98.6 dBc/Hz at tt and -100.5 at ss against the row's -108 (single ``signoff sim`` runs).

Extracted core simulated in the schematic's MOS form
----------------------------------------------------

``signoff extract`` writes every MOS finger of the core with ``pre_layout=0``, the kit's
post-layout form, in which the LV MOS model shortens its overlap and charge lengths because the
extracted netlist carries that capacitance itself. The reduction in ``kohtune/extracted.py``
wrote each merged transistor with its sizes and diffusion areas only, so all 48 devices fell
back to the model's default of ``pre_layout=1`` and the layout's gate capacitance was counted
twice. Every row on the extracted core, the tuning curve and the model bench ran on a core that
was 2 to 3 % slow. The model bench compares the model with transistors on the same reduced
netlist, so its agreement (0.31 % at tt in the CI run of commit 2e2e65e) did not show the fault,
and the reduction's tests checked sizes and areas but no other parameter.

Fix: the reduction sums widths, finger counts and areas, copies every other parameter of the
fingers, and refuses fingers of one device that differ in one. The RF form's rewrite only adds
``rfmode=1`` and keeps the rest of the line, which a test now checks. Merging the fingers stays,
because the kit's model divides the outer fringe capacitance by the finger count, and one device
a finger would add fixed gate capacitance to every varactor PCell.

On the rebuilt core the transistors' mid-tune frequency at tt rose from 9.324, 9.812 and 10.411
GHz to 9.543, 10.081 and 10.753 GHz in bands 0, 1 and 2 (model bench's transient runs, ``make
model`` on the cores of commits a846458 and 52f4094). The model made on the old core was
therefore 2.02, 2.40 and 2.89 % under the transistors, past the specification's 2 % in every
band. The model made on the rebuilt core agrees within 0.28, 0.28 and 0.30 % at tt. The tuning
curve (``make tuning-curve`` at commit 52f4094) moved up by 2.1 to 3.4 %: band 0 starts at 9.595
GHz at ff, under the 9.7 GHz that coverage needs, and at ss the overlaps are 166 and 165 MHz,
down from 208 and 216 MHz on the old curve. The RF form's lowest frequency at ff is 9.648 GHz
(``signoff sim ... tuning_rf --corner ff``), and the pushing at ff read 84.8 MHz/V
(``tuning_gain --corner ff``, 96.2 in the CI run of commit 2e2e65e), both at commit 52f4094. In
the clean-clone CI run of commit 6fef939 every row held at every corner where it held before, so
the plan was not moved back and the coil and the band cells are unchanged. The smallest overlap
there is 168 MHz at ss, and ``tank_swing`` at ss in band 0 rose from 265 to 274 mV, still short
of its 300 mV. The planted fault ``left_out_filter_caps`` is now caught by ``phase_noise``: with
the post-layout form the phase after an impulse settled within the fit's grid at ss too, and the
fault's model read -96.21, -82.76 and -96.79 dBc/Hz at tt, ss and ff. Its pending row, written
for the undecided ss corner, had nothing under it and failed that CI run, so it is removed.

CI past its two hours
---------------------

The project's CI on commit 150199b did not finish within its 7200 s. On this machine the clean
clone of 71c3c4a had taken 6101 s: 3815 s for the rows and then 2248 s for the planted faults.
A fault run simulates its row alone, two corners at a time. Both plants of
``left_out_filter_caps`` were read on rows at every corner (``phase_noise`` and ``bias_noise``),
so the fault stage ran the model and tuning-gain benches, the two longest, at all three corners
again, in two rounds. Every run shares the 8 cores, so the wall time follows the processor time
of all runs together (user time 770 minutes in 102).

Fix, with every row's value unchanged:

- Own rows ``phase_noise_tt`` and ``bias_noise_tt`` hold the same limits at tt beside the rows at
  every corner, and the two faults are read on them, so each fault runs one corner.
- signoff starts runs in the order of the rows, so the tuning-gain rows now come first among our
  rows and the short deck rows last.
- The model bench runs six ngspice runs at a time and the tuning-gain bench four. With the two
  benches' corners side by side, a corner of each took 2301 and 2286 s, past the tuning-gain
  bench's default time-out of 30 minutes, so both benches now have 90.
- The standby row reads the supply current at the operating point (``tb/standby.sp``) instead of
  from nine 32 ns start-up transients. Its values agree with the start-up deck's to the last
  printed digit (8.18898 uA at ff, band 0).
- The tuning-gain bench's pushing pair takes the gate gain's base run for the corner's own rail,
  the same transient, whose span agreed to every printed digit. That is three runs fewer a corner.

The clean-clone CI run of 09264ab printed the same values for every row as that of 71c3c4a. Its
rows took 4636 s and its faults 497 s. Its processor time fell to 641 minutes, but the rows
took longer than before: the machine ran the same decks more slowly that day. A start-up run
(ss, band 0, vtune 0.1 V, sample 1) took 51 s in both CI runs of the day before and 86 s in this
one, and a sweep deck alone took 32.5 s of processor time, but 42.5 s with eight copies running at
once. The fault stage was short because one of its faults failed: the two plants of
``left_out_filter_caps`` rebuilt the core at the same moment. The kit's PCell library writes each
preprocessed PCell module to a fixed name in the temporary folder and deletes it after loading,
so one KLayout run deleted the other's file and that build failed. The layout targets now give
KLayout a temporary folder inside the project copy (``build/layout/klayout-tmp``).

The clean-clone CI run of af8e482 passed in 5128 s (85 minutes, user time 660 minutes): rows 4308
s, faults 742 s, every fault caught (``phase_noise_tt`` -96.21 and ``bias_noise_tt`` -99.89 dBc/Hz
at tt on the patched copy), and every row's value the same as in the run of 09264ab. The model
bench's longest corner took 2211 s, so its time stays on the pending list.
