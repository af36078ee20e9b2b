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
