Design review
=============

The plan was read before any circuit work by reviewers who had only the specification and
the plan, and who were asked to break it with worked cases. A second reading of the plan
later added the last case. Each row gives the case, its weight, what changed and what now
shows it. A case marked open still fails or is not yet covered.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Each half had its own C2 to ground and its own tail, so the common mode was a complete
       single-ended Colpitts. A symmetric start grows in the common mode and outp minus outn
       stays near zero.
     - high
     - C2 is one capacitor between the emitters, the coil halves are coupled (k = 0.5), the
       centre tap reaches vdd through about 50 ohm of rppd, and the start kick is differential.
     - ``cm_mv`` printed by the startup and function benches; ``cm_loop_gain`` of the pair
       bench at tt, ss and ff (README, verification).
   * - The band table did not follow from the capacitances. Winding and tail drain capacitance
       were missing, and at ss the top of the high band fell below 10.3 GHz.
     - high
     - Every capacitance on the tank and emitter nodes is counted, and the typical plan reaches
       9.1 to 10.9 GHz so that ss and ff keep the coverage.
     - ``coverage_low`` and ``coverage_high`` at tt, ss and ff in ``signoff run``.
   * - The start-up ratio of 2 used gm = Ic/VT and ignored the emitter resistance. At ff, 85 C,
       low band bottom the ratio fell near 1.1 and start-up took longer than 30 ns.
     - high
     - Nx = 8, 0.4 nH per half and 2 x 2.5 mA tails.
     - ``startup`` at every corner, both bands and both tuning ends, and ``startup_mismatch``
       at ss; ``startup_ratio`` of the pair bench.
   * - The band overlap is the varactor swing less the switch step, and at ss the step grows
       with its MIM while the swing does not. The overlap fell to about 110 to 150 MHz.
     - medium
     - The varactor swing exceeds the switch step by at least 50 fF per side at ss.
     - ``band_overlap`` at tt, ss and ff; varactor and band switch block benches at ss.
   * - An impulse of 1 % of q_max moves the phase by only a few mrad, less than the error from a
       reference run that takes other time steps.
     - medium
     - The reference run keeps the pulse sources at zero amplitude, both runs use one fixed
       maximum step of 0.2 ps, the phase is read over fixed windows after the amplitude settles,
       and +dq, -dq and 2 dq are checked at one phase.
     - ``make isf``; the tests of ``kohtune.isf`` on synthetic waveforms.
   * - Impulse runs of 16 phases in separate transients made the model most of CI's time.
     - medium
     - The 16 impulses share one transient per band against one reference run. The 64-phase run
       is the ``isf64`` make target.
     - CI wall time in the README. The model bench that will run the ISF in CI is not built yet.
   * - With vddd absent and vdd up, the cross-coupled shifters keep their power-up state, so the
       macro can start while the control rail is off.
     - low
     - A vdd-domain detector of the missing vddd pulls the shifted output low.
     - ``v_failsafe_mv`` and the vddd-loss figures of the level-shifter bench.
   * - The diode-connected reference is held at vss while disabled, so the PLL's 200 uA flows
       to vss.
     - low
     - The port table says so. The bench feeds iref from a pMOS generator with real output
       resistance and compliance.
     - ``i_iref_off_ua`` and ``v_iref_off_mv`` of the startup bench.
   * - Varactor gate bias noise modulates the tank as vtune does. Tens of kilohms of feed and a
       20 uA divider give about -97 dBc/Hz at 1 MHz, and impulses on the tank alone cannot show
       it. The mirror's noise enters at the emitters in the same way.
     - high
     - Feeds of 4 kohm and a divider near 400 uA; the gates are split into three groups on
       separate taps to spread the C-V step. The bias noise alone still reaches about
       -98 dBc/Hz at ss, so the case is open. The model must take the gate and mirror noise
       in through their own sensitivities.
     - ``pn_bias_dbc_hz`` of the varactor bench. Open: the model and its noise sources are on
       the pending list.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, with function, startup and tuning runs at tt
and ff and a sweep of the tuning input. The cases below were each reproduced before the design
changed, and the last column names what now shows them. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At the top of the tuning range the high gate group stayed depleted and followed the tank,
       up to 1763 mV gate to substrate at tt and 1.60 V. The oxide row was judged at mid-tune
       only.
     - high
     - The tank swings less (n near 0.6, see the design notes) and the gate biases are fixed
       voltages under 1.25 V at tt. The row is judged at both tuning ends and both rail ends.
     - ``varactor_oxide`` at every corner, both bands, both tuning ends, 1.40 and 1.60 V.
   * - The bases sat at vdd and swung 0.63 to 0.69 V above the collectors, so the pair's and the
       buffer's base-collector junctions conducted on every peak and the output common mode was
       vdd - 0.64 V.
     - medium
     - The tank's DC level is held about 0.1 V below vdd by the centre-tap network (200 uA from
       the mirror through 330 ohm, bypassed), and the swing is smaller. The buffer bench is
       driven with the macro's real swing and level.
     - ``junction_forward`` at every corner, both bands, both tuning ends, both rail ends.
   * - The gate taps were fixed fractions of vdd behind 4 kohm feeds: the bias noise alone was
       near -98 dBc/Hz and rail noise reached the gates.
     - high
     - The taps are a mirrored current times rhigh, referred to ground, each filtered by
       1 Mohm and 12 pF. The current source is cascoded from the reference stack and has long
       channels.
     - ``bias_noise`` and ``pushing`` at every corner from the ``tuning_gain`` bench.
   * - The tuning gain peaked at 1.35 to 1.53 GHz/V near vtune 0.4 V and fell under 0.25 GHz/V
       above 1.0 V.
     - medium
     - Four gate groups on taps 0.16 V apart share the gain.
     - ``gain_ratio`` at tt; ``make tuning-curve``.
   * - The coverage margins (174 and 185 MHz) were less than the core's own wiring and MIM
       bottom plates would take.
     - medium
     - The core is drawn and every row is judged on its extraction. The band plan was centred
       on the extracted core.
     - ``coverage_low`` and ``coverage_high`` on the extracted core.
   * - With en low the macro drew 0.41 mA, nearly all the varactor divider.
     - low
     - The bias string now draws under 1.3 uA, and the band switch divider's foot opens with en.
     - ``standby`` at every corner, both bands, 1.60 V.
   * - The startup row ran at each corner's own rail, not at the lowest supply.
     - medium
     - The locked row now runs at 1.40 V at every corner.
     - ``startup``.
   * - The tuning figures took the band order for granted, so a swapped band pin read a wide
       overlap.
     - low
     - A high band whose centre is not above the low band's is refused.
     - The tuning figures' tests, with the bands in both orders.
   * - The RF model form of the varactor reads more capacitance and a lower Q, and the sign-off
       rested on the standard form alone.
     - high
     - Coverage is judged in the RF form too, on the same extracted netlist.
     - ``coverage_low_rf`` and ``coverage_high_rf`` at every corner.
   * - The band switch's bias divider drew about 20 uA in the high band whatever en was.
     - low
     - The divider's foot is an nMOS switched by en.
     - ``standby``.

Review of the phase-noise model
-------------------------------

A reviewer who had not seen the work read the model (``kohtune/model.py``), its bench
(``kohtune/model_bench.py``), their tests, the record of ``make model`` at commit 9ab948a, the
design notes and a draft of the datasheet, looking for contributions counted twice or missed,
units and factors of 2, and figures that their runs do not make. No ngspice was run for the
review. Replayed offline from the stored logs and waveforms, every figure of ``doc/model.txt``
came out the same. The per-term hand checks at tt in the low band (tail, mirror, gate bias and
the tank within 0.4 dB) agreed, ngspice's ``.noise`` output was confirmed to be in V/rtHz, and
each source was found in one role only, in both the schematic and the extracted core. No fault
of the kinds sought was found. The findings below are entered with their fix or their listing;
none of them changed the code, so the CI run of commit 9ab948a stands for the model as it is.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Finding
     - Severity
     - Fix or listing
     - Effect on the figures
   * - The mirror term rests on the static frequency shift from one pair of steady runs at
       1 % of the tail current, 0.5 ps step, with no check against a smaller step or a larger
       current; the high band at ss reads a positive gain where every other case is negative.
       With the impulses' mean instead, ff in the low band would read about -95.8 dBc/Hz.
     - high, as a risk
     - Checked at the case that decides the row (ff, low band, mid-tune): the same steady runs
       at 1 % and 0.5 ps, at 5 % and 0.5 ps, and at 1 % and 0.25 ps gave -35.10, -35.13 and
       -35.16 GHz/A, within 0.2 % of each other, and the bench's own six-digit reading gave
       -34.92 (a working script beside the bench, not part of the project). The sign in the
       high band at ss was not looked into; its mirror term is -117.5 dBc/Hz.
     - The pass at ff (-98.6 dBc/Hz, 0.6 dB inside the limit) stands on a gain that converges.
   * - The tank's sources are referred through the differential mode but weighted with the
       single-ended tank ISF including its impulse-read mean, which meets the coil's
       low-frequency noise; common-mode sources of the tank are left out.
     - medium-low
     - Listed: apply the odd part of the tank ISF to the differential referral, and refer the
       common mode apart with its own static mean.
     - The mean adds 0.07 to 0.16 dB (pessimistic); the common-mode sources are estimated near
       -125 dBc/Hz, not simulated.
   * - The pair's collector shot and resistance noise use (1 - n) times the tank ISF (eq. 17 and
       18 of the letter), although the bench measures the emitter's ISF itself, whose zero lies
       nearer the current pulse.
     - medium
     - Kept as the letter relates them; the emitter ISF's rms against the tank's is printed
       (``eq17_ratio``).
     - With the emitter ISF the totals fall by 0.5 to 0.7 dB, so the quoted figures are
       pessimistic by that much.
   * - g_m(x) is the intrinsic g_m / I_c times I_c(x), not degenerated by the emitter
       resistance, which the letter also ignores.
     - low-medium
     - Stated here and in the datasheet's notes.
     - Degenerated, the base-resistance term falls 2 to 4 dB and the totals 0.7 to 1.7 dB.
   * - The bench's stand-in for the PLL's bias generator (``tb/iref_source.sp``) is counted in
       the mirror term, while the loop filter's noise is left out.
     - low
     - Kept on purpose and said so in the datasheet: the reference's noise reaches the tails.
     - Without it the mirror term falls 1.5 to 1.9 dB and the totals 0.1 to 0.3 dB.
   * - rbx and re are read as model parameters at the nominal temperature; the kit scales them
       with temperature.
     - low
     - Listed: scale them by the kit's temperature exponents.
     - About 0.05 dB optimistic on the total at ff.
   * - The pair's own flicker and base shot noise are left out and this was not stated.
     - low
     - Stated in the datasheet's notes; a hand estimate puts the flicker about 25 dB under the
       mirror's density at 1 MHz, not simulated.
     - Under 0.1 dB by that estimate.
   * - The design note on the emitter ISF's mean quoted figures of an earlier run.
     - low
     - Fixed: the note now quotes ``make model`` at commit 9ab948a.
     - None.
   * - Phase noise is read at mid-tune only; at tt in the high band the tuning curve is steeper
       below mid-tune, which would raise the gate-bias term by about 1.7 dB there.
     - low
     - Stated beside every quoted figure ("mid-tune").
     - Under 0.1 dB on the totals.
   * - No test covers the assembly of the contributions (the two tails, the common mode's factor
       of 2, the choice of the p-side tail), and a renamed pair device would fall silently into
       the tank's sources.
     - low
     - Listed: a test of ``contributions()`` on a made-up band, and a check that every role
       meets at least one source.
     - None now.

Review of the phase-noise margin
--------------------------------

With every row met, the macro was read again for how much margin its headline figure had and
why. Phase noise stood 0.5 dB inside its row at ff. The swings, the RF-form start, the silent
kick and the frequency error were each seen in a bench run before anything changed. The
phase-diffusion figures in the first row came with the finding and were not rerun here. The last
column names what now covers each case, in the CI run of commit a78f95e.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Finding
     - Severity
     - Fix or listing
     - Covered by
   * - The swing repair cost about 7 dB. The low band swings 0.17 to 0.19 V per side at
       mid-tune, and a phase-diffusion run of the extracted macro with the coil's noise alone
       gave about -111 dBc/Hz at tt against -117 to -118.5 on the first cut.
     - high
     - The binding bound is the top gate's oxide at ff (1575 mV at the top of the high band at
       1.60 V). Three changes were run through the model (design notes, "Swing bound and the
       phase-noise margin"). The best, 41 tail fingers, is built and gains 0.8 dB. Our row
       ``phase_noise_margin`` (-101 dBc/Hz at every corner) and the stretch row stay open with
       their best figures.
     - ``phase_noise``, ``phase_noise_margin`` and ``phase_noise_stretch`` from the model bench
       at tt, ss and ff; ``varactor_oxide`` at every corner; the three records in
       ``doc/attempts``. Open (pending list).
   * - In the kit's RF form the macro barely started at the bottom of the tuning range at ff
       (start-up ratio 1.04), because each gate group was one PCell with 40 ohm of gate
       resistance.
     - high
     - Each group is drawn as two or three PCells and the reduction keeps one device per PCell.
       The band plan was trimmed (band MIM 9.2 um, coil 0.363 nH per half).
     - ``function_rf`` at ss and ff, both bands, vtune 0.1 V and mid-tune, both rail ends;
       ``coverage_low_rf`` and ``coverage_high_rf``.
   * - The coil's start kick never fired (a ``trrandom`` source with a delay is silent in
       ngspice 45), so every start-up came from the extracted core's asymmetry.
     - medium
     - A seeded PWL current across the tank, one Gaussian sample every 8 ps from the enable
       edge, sized from ``.noise`` and filled by the bench with ``alter``.
     - ``startup`` (``tank_early_uv`` and ``t_start_ns``), ``startup_mismatch`` with a kick per
       sample, ``startup_1v35``.
   * - The model's mid-tune frequency ran 1.2 to 2.5 % below the transistors at every corner.
       The C-V was taken with the pair held off, and the running pair takes 8 to 13 fF off the
       tank.
     - medium
     - A drive run at the steady amplitude reads the running pair's share and the model adds it
       at every tuning point (design notes, "Model frequency below the transistors").
     - ``model_agreement`` at tt; ``freq_error_pct`` printed per band at tt, ss and ff.
   * - CI took 59 minutes against its 30-minute aim, most of it in the model's impulse runs and
       the model fault's rerun.
     - medium
     - The model bench runs three ngspice runs at a time with a 0.3 ps impulse step (213 to 229 s
       a corner run alone), and the two configurations are signed off side by side.
     - CI wall time in the README.
   * - The layout script was 951 lines and the model bench's ``measure_band`` 177.
     - low
     - ``measure_band`` is split into its steps. The layout script is a device table with
       size-driven placement, but it is still 828 lines, because every strap is drawn by hand.
     - The same GDS before and after the rewrite (per-layer XOR, empty), DRC and LVS in
       ``signoff/vco_core.toml``. The script's length is open.

Review of the extension
-----------------------

The plan's extension (three bands, a band search in SystemVerilog and the whole macro drawn) was
read against the specification and the built design by hand calculation, with no simulation. A
later check of the model against phase-diffusion runs of the extracted macro added the last
case. Cases whose work is not built yet name the step that will cover them, and stay open until
it lands.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Finding
     - Severity
     - Fix or listing
     - Covered by
   * - A search that picks the band whose count at mid-tune is nearest the target fails, because
       mid-tune sits at 74 to 86 % of each band's span. At ss a 9.70 GHz target would get the
       low band (9.511 GHz at mid-tune), which tops out at 9.623 GHz, while the high band holds
       it with 250 MHz to spare. A bench that judges by the logic's own rule would not see it.
     - high
     - The counts become band edges through offsets from the model's tuning tables, the logic
       picks the band that holds the target with the most margin to its nearer edge, and the
       bench judges every pick from the tables.
     - The band search's bench (wrong picks at tt, ss and ff), with the band search step. Open.
   * - Raising the swing to 0.30 V per side by current alone takes the tails to about 4.8 mA
       each and the macro to 19.1 mW at tt. The top gate then reaches 1.66 V at ff and the wider
       tails leak past the standby row.
     - high
     - The swing comes from (1 - n): n moves back toward eq. 32's minimum now that the tank sits
       0.1 V below vdd, the top tap loses its temperature rise and each gate gets a divider
       capacitor, and the tank is scaled within 16 mW with standby in the budget.
     - ``function``, ``varactor_oxide``, ``junction_forward``, ``standby``, ``power`` and the own
       row ``tank_swing`` at every corner and band, in the CI run of commit 2e2e65e (README, results).
       The swing aim is missed at ss in band 0 and is on the pending list. The taps lost their
       temperature rise and sit lower instead of the gate dividers, because the top and high
       groups moved onto the follower's shifted input (design notes, "Dead top of the tuning
       curve"), and the oxide row keeps its margin without them.
   * - Scaling the tank by k lowers fewer terms than planned. The mirror's reference term
       (-107.0 dBc/Hz at ff, low band, iref fixed at 200 uA) and the gate-bias term (-110.8,
       feeds and filters fixed) do not move, so k = 1.4 gains 1.06 dB instead of 1.46.
     - medium
     - Both terms are budgeted as floors. The mirror's gate line is low-passed with an en-timed
       bypass for start-up (design notes, "Mirror gate-line filter"). The varactor feeds scale
       with the varactor in the three-band step.
     - ``phase_noise_margin`` with the model's per-term breakdown, ``startup`` and
       ``bias_ready`` at every corner. The varactor feeds went from 2 to 1.5 kohm as the
       varactor grew by 1.3 (three-band step).
   * - CI at 2230 s would grow to about 55 minutes with half again on every band-looped bench,
       before the flow, the logic bench and the new drawn configurations.
     - high
     - Each bench timed and budgeted in the README; transients trimmed to their measures, small
       extracted netlists and runs in parallel within benches, with no corner, band or row
       dropped.
     - CI wall time (55 minutes) and per-bench times in the README, from the CI run of commit
       2e2e65e.
   * - An SDC that declares the reference and divider clocks asynchronous and puts a max delay
       on the Gray bus leaves that bus untimed, because OpenSTA times no max-delay exception
       between asynchronous groups. A bus skewed by three divider periods would show no
       negative slack.
     - medium
     - No clock groups. The Gray bits get a max delay of one divider period and a false hold
       path, the other crossings are false paths, and the flow prints how many Gray endpoints
       carry the constraint, which must equal the bus width.
     - The flow's command bench, with the band search step. Open.
   * - The tuning curve is flat over the top third of the input (80 MHz from vtune 1.01 to
       1.40 V in the low band at tt, about 0.1 GHz/V against 0.66 on average), so a PLL's loop
       gain falls sixfold there, and ``gain_ratio`` (peak over average) does not see it.
     - medium
     - The C-V is spread over the whole input with three bands, and the gain at every step of
       the 11-step sweep must be at least a third of the band's average at tt.
     - The own row ``gain_floor`` beside ``gain_ratio`` (``tuning_gain`` bench at tt), in the
       CI run of commit 2e2e65e (README, results).
   * - The model's pair terms were pessimistic. Phase-diffusion runs of the extracted macro
       with a seeded 4kT r_b series voltage at each base put the base-resistance term about
       7 dB under the model's -105.5 dBc/Hz at tt, the emitter-resistance term about 8 dB and
       the shot term about 2 dB under, while the coil's noise alone agreed with the tank ISF
       within 1 dB. Eq. 31's g_m(x) is undegenerated, the base's capacitive division is
       missing, and eq. 17 stood in for the measured emitter ISF, so the three recorded
       phase-noise attempts chased terms smaller than printed.
     - high
     - Each pair term is read by impulses at its own source: a voltage in series with a pair
       base and with a pair emitter, and the emitter's charge ISF with I_c(x) for the shot. The
       letter's closed forms are printed beside them with their ratio (design notes, "The
       pair's terms by impulses"). Every window is read at the phase it settles to. Then the
       mirror's gate line is filtered.
     - ``phase_noise`` and ``phase_noise_margin`` with the impulse-read terms at tt, ss and ff;
       the tests of ``series_probe``, ``read_isf``, ``series_voltage_noise``,
       ``shot_at_emitter`` and the settled reading.
   * - Merged extracted MOS lost ``pre_layout=0``, so the core ran 2 to 3 % slow and the model
       missed it by up to 2.9 %.
     - high
     - The reduction keeps every parameter but sizes and areas.
     - ``tests/test_extracted.py``; ``model_agreement`` on the rebuilt core.
   * - The documents gave a 60 us wait after power-up that the taps miss, no shortest en-low
       pulse, and claimed the stretch phase noise without the vshift follower's noise.
     - medium
     - README and datasheet corrected.
     - No bench; statements only.
