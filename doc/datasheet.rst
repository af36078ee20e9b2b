Kohtune 10 GHz VCO macro
========================

Kohtune is a differential LC voltage-controlled oscillator for the clock PLL of an accelerator
chip, built as a hard macro in IHP SG13G2. Its three bands together cover at least 9.6 to
10.9 GHz at every corner of a 1.40 to 1.60 V analog rail and 0 to 85 C, and its frequency is set
by a tuning voltage from the PLL's loop filter and a two-bit band code. A common-collector
Colpitts pair on npn13G2 drives a tank whose inductor sits off the drawn core, MOS varactors tune
within a band, two equal switched MIM cells select the band, a tail mirror copies the PLL's
200 uA reference, and emitter followers drive the divider.

Block diagram
-------------

::

                      vdd
                       |
          550 ohm, 1.9 pF bypass, 50 ohm damping (centre tap, ct)
                       |
        +---- coil: coupled halves, 0.290 nH per half, Q 12 ----+
        |                                                       |
  tankp +--- varactor: four gate groups on a filtered bias -----+ tankn
        |    (top and high groups on vshift = vtune - Vgs)      |
        +--- band cell A: MIM + nMOS, in for band 0 ------------+
        +--- band cell B: MIM + nMOS, in for bands 0 and 1 -----+
        |                                                       |
     Q1 (C1 base-emitter) ---- one C2 between emitters ---- Q2 (C1)
        |  emitp                                         emitn  |
     tail mirror: iref -> core tails (1 : 15.5), buffer tails, ct sink
        |
     emitter followers on tankp, tankn -> outp, outn -> divider

The drawn core (``vco_core``) holds the pair with C1 and C2, the varactor with its bias network
and follower, the two band cells, the tail mirror and the centre-tap network. The coil is a lumped
model (``tank_inductor``), and the level shifters with the band decoder and the buffer are
schematics with estimated wire loads.

.. image:: vco_core.png
   :width: 300px

The drawn core, 239.6 um by 417.7 um (``make layout-png``, from ``layout/vco_core.py`` at commit 2e2e65e).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Range
     - Function
   * - vdd
     - supply
     - 1.40 to 1.60 V
     - analog rail
   * - vss
     - ground
     - 0 V
     - ground and substrate
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - core-logic rail of the three control inputs
   * - en
     - input, vddd CMOS
     - 0 or vddd
     - 1 runs the oscillator and the buffer, 0 stops their currents
   * - band0, band1
     - input, vddd CMOS
     - 0 or vddd
     - band code band[1:0]: 0 low band, 1 middle band, 2 and 3 high band
   * - vtune
     - analog input
     - 0.1 V to vdd - 0.1 V
     - frequency rises with vtune
   * - iref
     - current input
     - 200 uA sunk, pin at 0.61 to 0.79 V
     - reference from the PLL, drawn with en high or low
   * - outp, outn
     - output
     - see the electrical table
     - differential output into the divider

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Analog rail vdd
     - 1.40 to 1.60 V
   * - Logic rail vddd
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 85 C
   * - Reference current
     - 200 uA into iref
   * - Tuning input
     - 0.1 V to vdd - 0.1 V, from a loop filter whose output resistance is about 2 kohm
   * - Load
     - the divider's input (the bench model ``tb/divider_input.sp``)

The figures below are given at three corners: tt (typical models, 1.50 V, 27 C), ss (slow
models and passives, 1.40 V, 0 C) and ff (fast models and passives, 1.60 V, 85 C).

Electrical characteristics
--------------------------

X: the transistors, with the core extracted and the rest schematic, from the sign-off run in CI
(``bash .ci/run`` on a clean clone of commit 6fef939, benches ``tuning``, ``tuning_gain``,
``function``, ``startup`` and ``band_hop``; the CI run of commit af8e482 printed the same values,
with the standby current from its operating-point bench ``standby``). M: the model bench in the same run, whose mid-tune
frequencies are compared with the transistors in the same bench. The start-up figures come from a
start kicked by the coil's noise (see the notes). The gate-bias row is the ``tuning_gain`` bench's
figure at the steepest step of vtune; the model's own gate-bias term at mid-tune is in the
phase-noise table below.

.. list-table::
   :header-rows: 1
   :widths: 46 6 16 16 16

   * - Figure
     - From
     - tt
     - ss
     - ff
   * - Band 0, vtune 0.1 V to vdd - 0.1 V (GHz)
     - X
     - 9.184 to 9.929
     - 8.867 to 9.531
     - 9.591 to 10.384
   * - Band 1, vtune 0.1 V to vdd - 0.1 V (GHz)
     - X
     - 9.663 to 10.533
     - 9.362 to 10.144
     - 10.042 to 10.960
   * - Band 2, vtune 0.1 V to vdd - 0.1 V (GHz)
     - X
     - 10.252 to 11.289
     - 9.976 to 10.918
     - 10.593 to 11.674
   * - Average tuning gain, band 0 / 1 / 2 (GHz/V)
     - X
     - 0.570 / 0.665 / 0.792
     - 0.551 / 0.648 / 0.780
     - 0.563 / 0.651 / 0.766
   * - Flattest step over the band's average, band 0 / 1 / 2
     - X
     - 0.73 / 0.70 / 0.65
     - 0.82 / 0.75 / 0.68
     - 0.56 / 0.59 / 0.60
   * - Peak over average tuning gain, band 0 / 1 / 2
     - X
     - 1.19 / 1.16 / 1.20
     - 1.22 / 1.18 / 1.18
     - 1.23 / 1.17 / 1.15
   * - Output swing, peak differential at mid-tune, band 0 / 1 / 2 (mV)
     - X
     - 470 / 476 / 474
     - 388 / 393 / 391
     - 516 / 538 / 543
   * - Tank swing per side at mid-tune, band 0 / 1 / 2 (mV)
     - X
     - 320 / 375 / 450
     - 274 / 323 / 394
     - 318 / 378 / 457
   * - Output common mode, band 0 / 1 / 2 (mV)
     - X
     - 575 / 611 / 663
     - 442 / 474 / 521
     - 715 / 752 / 805
   * - Power at mid-tune, band 0 / 1 / 2 (mW)
     - X
     - 14.4 / 14.7 / 15.1
     - 11.2 / 11.5 / 11.7
     - 17.8 / 18.1 / 18.5
   * - Start-up at 1.40 V, every band and tuning end: output 30 ns after en, least (mV)
     - X
     - 424
     - 383
     - 434
   * - Start-up at 1.40 V: time from en to 200 mV, longest (ns)
     - X
     - 9.0
     - 9.2
     - 8.3
   * - Standby current with en low, vdd and vddd, 1.60 V, vtune 0.1 V (uA)
     - X
     - 1.15
     - 0.92
     - 8.19
   * - Tank amplitude per side at mid-tune, band 0 / 1 / 2 (V)
     - M
     - 0.328 / 0.384 / 0.463
     - 0.290 / 0.343 / 0.421
     - 0.328 / 0.391 / 0.474
   * - Mid-tune frequency error of the model, band 0 / 1 / 2 (%)
     - M
     - 0.28 / 0.28 / 0.30
     - 0.22 / 0.23 / 0.25
     - 0.38 / 0.34 / 0.33
   * - Phase noise at 1 MHz, mid-tune, band 0 / 1 / 2 (dBc/Hz)
     - M
     - -104.4 / -105.2 / -105.8
     - -104.6 / -105.5 / -105.3
     - -102.5 / -103.7 / -104.9
   * - Phase noise from the varactor gate bias alone, steepest step, band 0 / 1 / 2 (dBc/Hz)
     - X
     - -116.5 / -115.4 / -115.0
     - -117.1 / -115.8 / -115.5
     - -114.7 / -113.9 / -113.5
   * - Band change while running: least swing 2 ns after a step (mV)
     - X
     - 477
     - 398
     - 527
   * - Band change while running: largest frequency error 5 ns after a step (%)
     - X
     - 0.02
     - 0.02
     - 0.01

Phase noise
-----------

The model gives -104.4, -105.2 and -105.8 dBc/Hz at 1 MHz in bands 0, 1 and 2 at tt, -104.6,
-105.5 and -105.3 at ss and -102.5, -103.7 and -104.9 at ff (model bench in the CI run of commit
6fef939, extracted core), against the specification's -98 dBc/Hz and our own -101 dBc/Hz. The
stretch figure of -104 dBc/Hz at tt is not claimed, since the model leaves out the follower's
noise. The coil's loss is the largest contribution in bands 0 and 1. In band 2 the tank's share
falls with the larger swing, and the core tails' own noise leads at tt and ff and the pair's
collector shot noise at ss.

.. list-table:: Phase noise at 1 MHz from the model, dBc/Hz, mid-tune (model bench in the CI run of commit 6fef939, extracted core)
   :header-rows: 1

   * - Contribution
     - tt, band 0
     - tt, band 1
     - tt, band 2
     - ss, band 0
     - ss, band 1
     - ss, band 2
     - ff, band 0
     - ff, band 1
     - ff, band 2
   * - tank loss (coil, varactor, switch, buffer input)
     - -109.8
     - -111.5
     - -113.2
     - -110.5
     - -112.0
     - -112.9
     - -107.9
     - -109.8
     - -112.6
   * - pair, collector shot noise
     - -112.5
     - -112.8
     - -112.4
     - -112.0
     - -112.6
     - -110.6
     - -110.3
     - -111.9
     - -112.7
   * - pair, base resistance
     - -112.3
     - -113.5
     - -114.7
     - -112.5
     - -113.6
     - -115.0
     - -110.7
     - -112.2
     - -113.5
   * - pair, emitter resistance
     - -118.1
     - -119.2
     - -120.3
     - -117.8
     - -118.8
     - -120.2
     - -117.2
     - -118.7
     - -120.0
   * - core tails, own noise
     - -111.3
     - -111.8
     - -112.0
     - -111.5
     - -112.1
     - -111.6
     - -109.5
     - -110.4
     - -111.2
   * - tail mirror reference, both tails together
     - -114.5
     - -115.3
     - -115.9
     - -115.0
     - -115.9
     - -116.5
     - -111.0
     - -111.6
     - -113.0
   * - varactor gate bias
     - -117.5
     - -116.5
     - -115.6
     - -118.2
     - -117.1
     - -116.1
     - -116.6
     - -115.6
     - -114.6
   * - **total**
     - **-104.4**
     - **-105.2**
     - **-105.8**
     - **-104.6**
     - **-105.5**
     - **-105.3**
     - **-102.5**
     - **-103.7**
     - **-104.9**

The model's tuning curves of every band at every corner, and its phase noise against offset at
tt, made by ``make model`` on the extracted core of commit 52f4094 (a run of its own, outside
CI, whose figures are in ``doc/model.txt``):

.. image:: model_tuning.png

.. image:: model_phase_noise.png

Notes for the PLL designer
--------------------------

**Phase noise is an estimate.** ngspice has no periodic noise analysis and its devices make no
noise in a transient, so the model refers each source's ``.noise`` density to the tank's node or
to an emitter at the oscillation frequency, its harmonics and the offset, and weights it with the
impulse sensitivity function measured by impulses in transients of the whole macro at mid-tune:
charge into the tank and into an emitter, and voltage in series with a pair base and a pair
emitter. The pair's base and emitter resistances enter as 4kT r in series with the terminal
through that terminal's own ISF, so the division of the base voltage by the base's capacitances
and the emitter degeneration are in the reading. The collector shot noise, 2q I_c(x) with the
transistor's own collector current over the cycle, enters through the emitter's charge ISF. The
closed forms of "Phase noise of a common-collector Colpitts VCO by the impulse sensitivity
function" (section 3, eq. 18 to 31) are printed beside these terms by the model bench and lie
3.5 to 9 dB higher. Each impulse is read at the phase it settles to once the amplitude has
relaxed. The varactor gate bias enters as frequency modulation through its large-signal tuning
gain. The mean of the emitter ISF, which converts the tails' low-frequency noise, is taken from
the static frequency shift of two steady runs, and the rest of the ISF from the impulses. Every
input at a corner comes from simulations at that corner on the extracted core, with the varactor
and band switch in the kit's standard model form. The emitter's charge ISF, read between tank
impulses, comes out about 12 % under a reading with the emitter's impulses alone, which would
add about 1 dB to the shot and tail terms (listed as open). The pair's own flicker and base shot
noise are left out (estimated far below the mirror's at 1 MHz, not simulated).

**What is left out.** The loop filter's own noise on vtune belongs to the PLL and is not in the
figures. The noise of the 200 uA reference is in them, through the bench's model of the PLL's
generator (a long-channel pMOS mirror, ``tb/iref_source.sp``), and a noisier reference raises
the mirror's contribution in proportion. The noise of the vshift follower, which moves the top
and high groups' channels, is not in the model. The model is read at mid-tune of each band only.

**Tuning gain.** The gain is the large-signal one, from the C-V of the tank averaged over the
gate swing that the transient measures. It stays between 0.65 and 1.20 times its band's average
over the 11 steps of vtune at tt (``gain_floor`` and ``gain_ratio``). The C-V runs hold the pair
off, and the running pair's transconductance, in series with C1 and C2, lowers the capacitance
they present to the tank. The model bench takes that share from a run with the tank driven at
its amplitude, which brings mid-tune within 0.4 % of the transistors at tt, ss and ff (the
tables here).

**Varactor.** The specification's MOS varactor is the kit's LV nMOS with source and drain on
vtune. The kit has no accumulation-mode LV form, so the device tunes between depletion and
inversion, and the frequency rises with vtune. Each gate is AC-coupled to the tank and biased
from a filtered, ground-referred tap, so supply noise does not reach it. The top and high
groups have their source and drain on the output of a source follower from vtune, about 0.55 V
below it (0.58 V at ss), so that they tune over the top of the input. The follower's gate is
the only part of it that vtune sees. Its sink opens with en, and a keeper of at most 0.9 uA holds
it near its running level while en is low.

**Band change.** The band code may change while the macro runs. Each band cell pulls its switch
nodes to ground as it switches in, and the frequency is within 0.5 % of the new band's steady
value 5 ns after a step (``band_hop``, every corner). With a cell switched out, its nodes climb
through 2.5 kohm to one diode drop over ground (0.76 V at ff, 0.81 V at tt and 0.83 V at ss in
single steady runs of band 2 at mid-tune on the schematic), a level that hardly follows vdd, so
the idle cells add little to the supply pushing.

**Estimated and extracted.** The core is extracted from its layout (capacitances only, fingers
merged in the kit's post-layout MOS form, couplings under 0.1 fF dropped). The coil is a lumped
model with a Q of 12 at 10 GHz and is not extracted. The level shifters and the buffer are
schematics with estimated wire loads. Figures from the model, from the transistors of the
extracted core and from the schematic are marked as such in the tables.

**Tail mirror.** The tails' gate line reaches the reference diode through a 1 Mohm, 12 pF
low-pass (about 12 kHz), so the 200 uA reference and its generator add little noise at 1 MHz.
For the first 7 to 16 ns after en (ff to ss) the gate line charges straight from the diode, so
start-up keeps its time. Once joined, the gate tunnelling current of the two switches in the
filter path flows through the 1 Mohm and lifts the gate line by up to 1.5 mV at ff over some
tens of microseconds, about 2 % more tail current than the start-up and function benches (tens
of nanoseconds) see. Those figures are from the mirror bench on the schematic.

**Open items.** The emitter's and the tank's impulse readings still differ by 4 and 5 % from
runs with every other impulse slot silent, and the cause is not found (design notes, "Phase
still relaxing after each impulse"). The tank swing misses our 300 mV aim at ss in band 0
(``signoff/pending``), and the stretch phase-noise figure of -104 dBc/Hz at tt is not claimed,
since the model leaves out the follower's noise.

**Start-up and standby.** After power-up the varactor taps charge from the bias string's 0.33 uA
into about 50 pF, not through their filters alone, so they need far longer than 60 us (not
simulated here). An enable 60 us after power-up finds them hundreds of millivolts below their
final values, and the frequency drifts until they settle. With en low the reference diode keeps
drawing the PLL's 200 uA through iref, so the bias is ready at the enable edge, and the macro
draws only leakage from vdd and vddd. The start-up benches kick the tank with the coil's own
thermal noise as a seeded current from the enable edge, and the output reaches 200 mV 5.7 to
10.0 ns after en in every startup run of the CI run above. en must stay low for longer than the
start-up window (16 ns at ss) before it rises again. After a shorter low pulse the tails restart
through the gate-line filter, and the output stays under 200 mV for tens of microseconds.
