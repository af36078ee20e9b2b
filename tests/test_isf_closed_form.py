"""Impulse ISF pipeline end to end in ngspice, on a van der Pol LC tank with a known ISF."""

import math
from pathlib import Path

import numpy as np
import pytest

from kohtune import model_bench
from kohtune.isf import extract_isf, isf_fourier, largest_phase_gap
from kohtune.isf_run import (
    CHARGE_SHARE, GUARD, MAX_STEP, PULSE_WIDTH, SETTLE, SPACING_TARGET, on_grid,
    pulse_centroids, pulse_train,
)
from kohtune.spice import run_deck
from kohtune.waveform import read_wrdata

DECK = Path(__file__).parent / "cases" / "isf_lc_oscillator.sp"

# tank
FREQUENCY = 10e9
OMEGA = 2 * math.pi * FREQUENCY
CAPACITANCE = 0.5e-12
INDUCTANCE = 1 / (OMEGA**2 * CAPACITANCE)
AMPLITUDE = 0.5

# Limiter i = -g1 v + g3 v^3. With epsilon = g1 / (omega C) the tank is a van der Pol
# oscillator of amplitude sqrt(4 g1 / (3 g3)) and period (1 + epsilon^2 / 16) / f, and its
# amplitude settles with C / g1 = 0.8 ns.
EPSILON = 0.02
G1 = EPSILON * OMEGA * CAPACITANCE
G3 = 4 * G1 / (3 * AMPLITUDE**2)
PERIOD = (1 + EPSILON**2 / 16) / FREQUENCY

# impulses, each 1/16 of a cycle later in phase than the one before
PHASES = 16
SPACING = round(SPACING_TARGET / PERIOD) * PERIOD + PERIOD / PHASES
TIMES = 4e-9 + SPACING * np.arange(1, PHASES + 1)
STOP = TIMES[-1] + SPACING
DQ = CHARGE_SHARE * CAPACITANCE * AMPLITUDE

# Expected ISF. To first order in epsilon the cycle is
# v = A cos(t) + (A epsilon / 2) ((3/4) sin(t) - (1/4) sin(3t)) with t from the positive peak,
# so its rising zero crossing falls epsilon / 2 after t = 3 pi / 2, and the adjoint of the
# cycle gives a response to charge of -sin(t - epsilon / 8) + (3 epsilon / 8) cos(3t).
# extract_isf reads x from the crossings, x = t - epsilon / 2, so the samples should follow
# -sin(x + 3 epsilon / 8) + (3 epsilon / 8) cos(3x), plus (dq / q_max / 2) sin(2x) because the
# step is not quite linear in a 1 % kick. At epsilon = 0.02 the fundamental leads -sin(x) by
# 7.5 mrad, and its magnitude and the rms move by under 0.1 %. The same tank integrated with
# scipy and read through the same windows gives 7.2 mrad, so the settle time is long enough.
VDP_LEAD = 3 * EPSILON / 8
VDP_THIRD = 3 * EPSILON / 8
KICK_SECOND = CHARGE_SHARE / 2

# On top of that we allow 5 mrad (80 fs, under half the 0.2 ps step of make isf) for the
# simulator and the crossing reading, and 2 % in magnitude and rms for the pulse charge and
# amplitude.
TIMING_ALLOWANCE = 5e-3
PHASE_TOLERANCE = VDP_LEAD + TIMING_ALLOWANCE
SAMPLE_TOLERANCE = VDP_LEAD + VDP_THIRD + KICK_SECOND + TIMING_ALLOWANCE
MAGNITUDE_TOLERANCE = 0.02
RMS_TOLERANCE = 0.02

# the steps of make isf and of the model bench; at 0.4 ps the simulated period runs long enough
# that the impulses leave a hole in the cycle
STEPS = sorted({MAX_STEP, model_bench.MAX_STEP})


def deck(charge, wrdata, step):
    # the coil starts with the limiter's current at the peak, so dv/dt starts at zero
    return DECK.read_text().format(
        inductance=INDUCTANCE, capacitance=CAPACITANCE, amplitude=AMPLITUDE,
        inductor_current=-G1 * AMPLITUDE / 3, g1=G1, g3=G3,
        pwl=pulse_train(TIMES, [charge] * PHASES), step=step, stop=on_grid(STOP),
        wrdata=wrdata,
    )


@pytest.fixture(scope="module", params=STEPS, ids=lambda step: f"{step * 1e12:g}ps")
def runs(request, tmp_path_factory):
    """Reference and impulse runs, with the amplitude the reference settles to."""
    folder = tmp_path_factory.mktemp("isf_closed_form")
    waveforms = {}
    for kind, charge in (("reference", 0.0), ("impulse", DQ)):
        run_deck(folder, kind, deck(charge, f"{kind}.dat", request.param))
        waveforms[kind] = read_wrdata(folder / f"{kind}.dat", required=("vt",))

    reference = waveforms["reference"]
    before = (reference.scale > 1e-9) & (reference.scale < TIMES[0] - GUARD)
    amplitude = 0.5 * np.ptp(reference["vt"][before])
    return reference, waveforms["impulse"], amplitude


def extract(runs, times, relaxation=None):
    reference, impulse, amplitude = runs
    return extract_isf(reference.scale, reference["vt"], impulse.scale, impulse["vt"],
                       times, DQ, CAPACITANCE * amplitude, SETTLE, GUARD, spacing=SPACING,
                       relaxation=relaxation)


def fundamental(result):
    """Magnitude M, lead and rms of the fit, with gamma near -M sin(x + lead)."""
    fit = isf_fourier(result.phases, result.gamma)
    magnitude = math.hypot(fit.cos[0], fit.sin[0])
    lead = math.atan2(-fit.cos[0], -fit.sin[0])
    return magnitude, lead, fit.rms


def test_tank_starts_on_its_cycle(runs):
    _, _, amplitude = runs
    assert amplitude == pytest.approx(AMPLITUDE, rel=0.01)


def test_extracted_isf_is_minus_sine(runs):
    result = extract(runs, pulse_centroids(TIMES))
    magnitude, lead, rms = fundamental(result)
    print(f"\nmagnitude = {magnitude:.5f}\nlead_rad = {lead:.5f}\nrms = {rms:.5f}")

    # The simulated period is 8e-5 longer than 1/f, not the 2.5e-5 of PERIOD, and every
    # impulse moves the phase by up to 10 mrad, so the walk is not quite even. It must still
    # leave no hole in the cycle.
    assert largest_phase_gap(result.phases) < 2 * (2 * np.pi / PHASES)

    assert magnitude == pytest.approx(1.0, rel=MAGNITUDE_TOLERANCE)
    assert abs(lead) < PHASE_TOLERANCE
    assert rms == pytest.approx(1 / math.sqrt(2), rel=RMS_TOLERANCE)
    assert np.max(np.abs(result.gamma + np.sin(result.phases))) < SAMPLE_TOLERANCE


def test_reading_at_pulse_starts_fails_the_phase_check(runs):
    starts = np.array([on_grid(time) for time in TIMES])
    _, lead_start, _ = fundamental(extract(runs, starts))
    _, lead_centroid, _ = fundamental(extract(runs, pulse_centroids(TIMES)))
    print(f"\nlead_start_rad = {lead_start:.5f}")

    assert abs(lead_start) > PHASE_TOLERANCE

    # the whole difference is half the pulse width
    half_width = OMEGA / (1 + EPSILON**2 / 16) * on_grid(PULSE_WIDTH) / 2
    assert lead_start - lead_centroid == pytest.approx(half_width, rel=0, abs=TIMING_ALLOWANCE)


def test_settled_reading_of_the_tank_is_minus_sine_too(runs):
    # the fit must find the tank's own amplitude time constant and leave the same ISF within
    # the tolerances above
    result = extract(runs, pulse_centroids(TIMES), relaxation="fit")
    assert result.relaxation == pytest.approx(CAPACITANCE / G1, rel=0.1)
    magnitude, lead, rms = fundamental(result)
    print(f"\nrelaxation = {result.relaxation}\nmagnitude = {magnitude:.5f}\nlead_rad = {lead:.5f}")
    assert magnitude == pytest.approx(1.0, rel=MAGNITUDE_TOLERANCE)
    assert abs(lead) < PHASE_TOLERANCE
    assert rms == pytest.approx(1 / math.sqrt(2), rel=RMS_TOLERANCE)
