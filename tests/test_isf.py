import numpy as np
import pytest

from kohtune.isf import (
    IsfError,
    RelaxationTooSlow,
    check_linearity,
    extract_isf,
    impulse_phases,
    isf_fourier,
    isf_rms,
    linearity,
    phase_offset,
    rising_crossings,
)

FREQUENCY = 10e9
PERIOD = 1 / FREQUENCY
OMEGA = 2 * np.pi * FREQUENCY
AMPLITUDE = 0.8
STEP = 0.2e-12

# 16 impulses, each 1/16 of a cycle later in phase than the one before
SPACING = 10 * PERIOD + PERIOD / 16
SETTLE = 0.3e-9
GUARD = 0.1e-9
FIRST_IMPULSE = 1.5e-9
IMPULSES = FIRST_IMPULSE + 0.3 * PERIOD + SPACING * np.arange(16)
STOP = IMPULSES[-1] + SPACING + 0.2e-9


def time_grid(stop, seed, start=0.0):
    """Uneven grid near STEP, so that the two runs never share samples."""
    rng = np.random.default_rng(seed)
    steps = STEP * rng.uniform(0.6, 1.2, int(1.2 * (stop - start) / (0.6 * STEP)) + 2)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def phase_stepped(t, jump_times, jumps, offset=0.0):
    phase = np.zeros_like(t)
    for jump_time, jump in zip(jump_times, jumps):
        phase += jump * (t >= jump_time)
    return offset + AMPLITUDE * np.cos(OMEGA * t + phase)


def circular_distance(a, b):
    return np.abs(np.angle(np.exp(1j * (np.asarray(a) - np.asarray(b)))))


def reference_run(stop=STOP, offset=0.0):
    t = time_grid(stop, seed=1)
    return t, phase_stepped(t, [], [], offset)


def sine_oscillator_run(dq_over_qmax, stop=STOP, offset=0.0):
    """Impulse run whose phase steps follow -sin(x) dq/q_max at every impulse."""
    phase = 0.0
    true_phases, jumps = [], []
    for t_k in IMPULSES:
        x = np.mod(OMEGA * t_k + phase, 2 * np.pi)
        jump = -np.sin(x) * dq_over_qmax
        true_phases.append(x)
        jumps.append(jump)
        phase += jump
    t = time_grid(stop, seed=2, start=0.07e-12)
    return t, phase_stepped(t, IMPULSES, jumps, offset), np.array(true_phases), np.array(jumps)


def kicked_tank_run(dq_over_qmax, stop=STOP):
    """Lossless LC tank whose capacitor voltage jumps by dq/C at every impulse.

    v = Re(Z exp(j w t)), and a kick adds dq/C to v without changing dv/dt,
    so Z gains dq/C exp(-j w t_k). Nothing restores the amplitude, so each kick
    also returns the amplitude it met.
    """
    t = time_grid(stop, seed=3, start=0.05e-12)
    phasor = np.full(t.size, AMPLITUDE, dtype=complex)
    true_phases, amplitudes = [], []
    current = complex(AMPLITUDE)
    for t_k in IMPULSES:
        true_phases.append(np.mod(OMEGA * t_k + np.angle(current), 2 * np.pi))
        amplitudes.append(abs(current))
        current = current + dq_over_qmax * AMPLITUDE * np.exp(-1j * OMEGA * t_k)
        phasor[t >= t_k] = current
    return (t, np.real(phasor * np.exp(1j * OMEGA * t)), np.array(true_phases),
            np.array(amplitudes))


# crossings

def test_rising_crossings_of_a_cosine_sit_at_three_quarters_of_a_cycle():
    t = time_grid(2e-9, seed=4)
    v = AMPLITUDE * np.cos(OMEGA * t)
    crossings = rising_crossings(t, v, level=0.0)
    expected = (0.75 + np.arange(crossings.size)) * PERIOD
    assert crossings.size == 20
    np.testing.assert_allclose(crossings, expected, rtol=0, atol=5e-16)


def test_rising_crossings_use_the_mean_by_default():
    t = time_grid(2e-9, seed=5)
    v = 0.3 + AMPLITUDE * np.cos(OMEGA * t)
    np.testing.assert_allclose(
        rising_crossings(t, v), rising_crossings(t, v, level=0.3), rtol=0, atol=2e-14
    )


# phase offset of a single step

@pytest.mark.parametrize("step", [0.02, -0.02])
def test_phase_offset_gives_the_step_with_its_sign(step):
    t_ref, v_ref = reference_run(stop=3e-9)
    t_imp = time_grid(3e-9, seed=6, start=0.11e-12)
    v_imp = phase_stepped(t_imp, [1e-9], [step])

    before = phase_offset(t_ref, v_ref, t_imp, v_imp, 0.2e-9, 0.9e-9)
    after = phase_offset(t_ref, v_ref, t_imp, v_imp, 1.3e-9, 2.9e-9)
    assert abs(before) < 1e-4
    assert after == pytest.approx(step, rel=0.02)


@pytest.mark.parametrize("step", [0.02, -0.02])
def test_extract_isf_of_a_single_step(step):
    t_ref, v_ref = reference_run(stop=3e-9)
    t_imp = time_grid(3e-9, seed=7, start=0.13e-12)
    v_imp = phase_stepped(t_imp, [1.5e-9], [step])

    result = extract_isf(t_ref, v_ref, t_imp, v_imp, [1.5e-9], dq=1e-15, q_max=1e-13,
                         settle=0.2e-9, guard=0.1e-9, spacing=1.2e-9)
    assert result.steps[0] == pytest.approx(step, rel=0.02)
    assert result.gamma[0] == pytest.approx(step * 100, rel=0.02)


# whole ISF

@pytest.mark.parametrize("dq_over_qmax", [0.01, -0.01])
def test_extract_isf_recovers_minus_sine(dq_over_qmax):
    t_ref, v_ref = reference_run(offset=0.05)
    t_imp, v_imp, true_phases, jumps = sine_oscillator_run(dq_over_qmax, offset=0.05)
    q_max = 5e-13

    result = extract_isf(t_ref, v_ref, t_imp, v_imp, IMPULSES, dq=dq_over_qmax * q_max,
                         q_max=q_max, settle=SETTLE, guard=GUARD)
    assert np.max(circular_distance(result.phases, true_phases)) < 2e-3
    np.testing.assert_allclose(result.steps, jumps, rtol=0, atol=2e-4 * abs(dq_over_qmax))
    np.testing.assert_allclose(result.gamma, -np.sin(result.phases), rtol=0, atol=0.005)
    assert np.all(np.diff(result.phases_sorted) >= 0)
    assert isf_rms(result.phases, result.gamma) == pytest.approx(1 / np.sqrt(2), rel=0.01)


@pytest.mark.parametrize("dq_over_qmax", [0.01, -0.01])
def test_kicked_lc_tank_gives_minus_sine(dq_over_qmax):
    t_ref, v_ref = reference_run()
    t_imp, v_imp, true_phases, amplitudes = kicked_tank_run(dq_over_qmax)
    q_max = 5e-13

    result = extract_isf(t_ref, v_ref, t_imp, v_imp, IMPULSES, dq=dq_over_qmax * q_max,
                         q_max=q_max, settle=SETTLE, guard=GUARD)
    assert np.max(circular_distance(result.phases, true_phases)) < 2e-3
    gamma_met = result.gamma * amplitudes / AMPLITUDE
    np.testing.assert_allclose(gamma_met, -np.sin(true_phases), rtol=0, atol=0.01)


# impulse phases

@pytest.mark.parametrize(
    "fraction, expected",
    [(0.0, 0.0), (0.25, np.pi / 2), (0.5, np.pi), (0.75, 1.5 * np.pi), (0.9, 1.8 * np.pi)],
)
def test_impulse_phase_from_the_positive_peak(fraction, expected):
    t_ref, v_ref = reference_run(stop=3e-9, offset=-0.1)
    t_impulse = 15 * PERIOD + fraction * PERIOD
    phase = impulse_phases(t_ref, v_ref, [t_impulse])
    assert 0 <= phase[0] < 2 * np.pi
    assert circular_distance(phase[0], expected) < 1e-3


def test_impulse_too_near_the_start_fails():
    t_ref, v_ref = reference_run(stop=3e-9)
    with pytest.raises(IsfError, match="reference cycles"):
        impulse_phases(t_ref, v_ref, [0.5 * PERIOD])


# inputs that must fail

def test_truncated_impulse_run_fails():
    t_ref, v_ref = reference_run()
    t_imp, v_imp, _, _ = sine_oscillator_run(0.01)
    end = IMPULSES[-1] + SETTLE + 0.5 * (SPACING - SETTLE - GUARD)
    keep = t_imp <= end
    with pytest.raises(IsfError, match="runs past"):
        extract_isf(t_ref, v_ref, t_imp[keep], v_imp[keep], IMPULSES, dq=5e-15,
                    q_max=5e-13, settle=SETTLE, guard=GUARD)


def test_truncated_reference_fails():
    t_ref, v_ref = reference_run()
    t_imp, v_imp, _, _ = sine_oscillator_run(0.01)
    keep = t_ref <= IMPULSES[-1] + SETTLE + 1e-12
    with pytest.raises(IsfError, match="runs past"):
        extract_isf(t_ref[keep], v_ref[keep], t_imp, v_imp, IMPULSES, dq=5e-15,
                    q_max=5e-13, settle=SETTLE, guard=GUARD)


def test_window_with_too_few_crossings_fails():
    t_ref, v_ref = reference_run(stop=3e-9)
    t_imp, v_imp = reference_run(stop=3e-9)
    with pytest.raises(IsfError, match="at least 3"):
        phase_offset(t_ref, v_ref, t_imp, v_imp, 1e-9, 1e-9 + 2.5 * PERIOD)


def test_stopped_impulse_run_fails():
    t_ref, v_ref = reference_run(stop=3e-9)
    t_imp = time_grid(3e-9, seed=8)
    v_imp = np.where(t_imp < 1e-9, AMPLITUDE * np.cos(OMEGA * t_imp), 0.0)
    with pytest.raises(IsfError, match="impulse run"):
        phase_offset(t_ref, v_ref, t_imp, v_imp, 1.2e-9, 2.5e-9)


def test_window_shorter_than_settle_and_guard_fails():
    t_ref, v_ref = reference_run()
    t_imp, v_imp, _, _ = sine_oscillator_run(0.01)
    with pytest.raises(IsfError, match="no window"):
        extract_isf(t_ref, v_ref, t_imp, v_imp, IMPULSES, dq=5e-15, q_max=5e-13,
                    settle=0.7e-9, guard=0.4e-9)


def test_non_increasing_time_fails():
    t = np.array([0.0, 1.0, 1.0, 2.0])
    with pytest.raises(IsfError, match="does not increase"):
        rising_crossings(t, np.array([0.0, 1.0, 0.0, 1.0]))


# rms of the ISF

def test_isf_rms_of_minus_sine_at_uneven_phases():
    rng = np.random.default_rng(9)
    phases = np.sort(rng.uniform(0, 2 * np.pi, 16))
    assert isf_rms(phases, -np.sin(phases)) == pytest.approx(1 / np.sqrt(2), rel=1e-9)


def test_isf_fourier_keeps_dc_and_second_harmonic():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False) + 0.1
    gamma = 0.1 - np.sin(phases) + 0.2 * np.cos(2 * phases)
    fit = isf_fourier(phases, gamma)
    assert fit.dc == pytest.approx(0.1, abs=1e-12)
    assert fit.sin[0] == pytest.approx(-1.0, abs=1e-12)
    assert fit.cos[1] == pytest.approx(0.2, abs=1e-12)
    assert fit.rms == pytest.approx(np.sqrt(0.01 + 0.5 + 0.02), rel=1e-12)
    np.testing.assert_allclose(fit(phases), gamma, atol=1e-12)


def test_isf_rms_with_too_few_phases_fails():
    with pytest.raises(IsfError, match="at least 3"):
        isf_rms([0.0, 1.0], [0.0, -0.8])


def test_isf_rms_with_one_repeated_phase_fails():
    with pytest.raises(IsfError, match="gap"):
        isf_rms([1.0] * 8, [-0.8] * 8)


def test_isf_fourier_drops_harmonics_that_a_gap_cannot_hold():
    phases = np.linspace(0.1, 3.5, 16)
    fit = isf_fourier(phases, -np.sin(phases) + 0.05 * np.sin(3 * phases))
    assert fit.harmonics == 1
    assert isf_fourier(np.linspace(0, 2 * np.pi, 16, endpoint=False), np.zeros(16)).harmonics == 4


def test_isf_rms_of_half_a_cycle_fails():
    phases = np.linspace(0.1, 2.9, 16)
    with pytest.raises(IsfError, match="gap of 3.4"):
        isf_rms(phases, -np.sin(phases))


# linearity

@pytest.mark.parametrize("step_plus", [4e-3, -2.5e-3])
def test_linearity_passes_equal_opposite_and_doubled(step_plus):
    errors = check_linearity(step_plus, -step_plus, 2 * step_plus, tolerance=0.05)
    assert errors == pytest.approx((0.0, 0.0), abs=1e-12)


def test_linearity_reports_each_error_in_its_place():
    assert linearity(4e-3, -3.88e-3, 8.08e-3) == pytest.approx((0.03, 0.01))
    assert linearity(4e-3, -3.96e-3, 7.76e-3) == pytest.approx((0.01, 0.03))


def test_linearity_catches_a_wrong_sign():
    with pytest.raises(IsfError, match="-dq"):
        check_linearity(4e-3, 4e-3, 8e-3, tolerance=0.05)


def test_linearity_catches_a_step_that_did_not_double():
    with pytest.raises(IsfError, match="2 dq"):
        check_linearity(4e-3, -4e-3, 4e-3, tolerance=0.05)


@pytest.mark.parametrize(
    "step_minus, step_double, culprit, bystander",
    [(-3.68e-3, 8.04e-3, "-dq", "2 dq"), (-3.96e-3, 8.64e-3, "2 dq", "-dq")],
)
def test_linearity_names_the_worse_error_in_either_order(step_minus, step_double, culprit,
                                                         bystander):
    with pytest.raises(IsfError) as failure:
        check_linearity(4e-3, step_minus, step_double, tolerance=0.05)
    assert culprit in str(failure.value)
    assert bystander not in str(failure.value)


def test_linearity_of_a_zero_step_fails():
    with pytest.raises(IsfError, match="zero"):
        linearity(0.0, 1e-3, 2e-3)


# phase that still relaxes after each impulse

RELAXATION = 0.5e-9


def relaxing_run(dq_over_qmax, relaxation=RELAXATION, drift_share=0.4, stop=STOP):
    """Impulse run whose phase jumps at each impulse and then creeps by drift_share of the
    settled step along one exponential, as an amplitude that relaxes with AM-to-PM conversion
    moves it. The settled steps follow -sin(x) dq/q_max."""
    t = time_grid(stop, seed=2)
    phase = np.zeros_like(t)
    settled = 0.0
    for t_k in IMPULSES:
        x = np.mod(OMEGA * t_k + settled, 2 * np.pi)
        step = -np.sin(x) * dq_over_qmax
        settled += step
        after = t >= t_k
        creep = drift_share * step * np.exp(-(t[after] - t_k) / relaxation)
        phase[after] += step - creep
    return t, AMPLITUDE * np.cos(OMEGA * t + phase)


def sine_error(result, dq_over_qmax):
    expected = -np.sin(result.phases)
    return np.max(np.abs(result.gamma - expected))


@pytest.mark.parametrize("dq_over_qmax", [0.01, -0.01])
def test_fitted_relaxation_gives_the_settled_steps_in_either_sign(dq_over_qmax):
    t_ref, v_ref = reference_run()
    t_imp, v_imp = relaxing_run(dq_over_qmax)
    fitted = extract_isf(t_ref, v_ref, t_imp, v_imp, IMPULSES, dq_over_qmax, 1.0, SETTLE, GUARD,
                         spacing=SPACING, relaxation="fit")
    plain = extract_isf(t_ref, v_ref, t_imp, v_imp, IMPULSES, dq_over_qmax, 1.0, SETTLE, GUARD,
                        spacing=SPACING)
    assert fitted.relaxation == pytest.approx(RELAXATION, rel=0.1)
    assert sine_error(fitted, dq_over_qmax) < 0.03
    # the window mean reads the step before the creep is over
    assert sine_error(plain, dq_over_qmax) > 0.1


def test_a_phase_that_does_not_relax_reads_as_the_plain_mean():
    t_ref, v_ref = reference_run()
    t_imp, v_imp = sine_oscillator_run(0.01)[:2]
    fitted = extract_isf(t_ref, v_ref, t_imp, v_imp, IMPULSES, 0.01, 1.0, SETTLE, GUARD,
                         spacing=SPACING, relaxation="fit")
    plain = extract_isf(t_ref, v_ref, t_imp, v_imp, IMPULSES, 0.01, 1.0, SETTLE, GUARD,
                        spacing=SPACING)
    assert np.allclose(fitted.gamma, plain.gamma, atol=1e-3)


def test_a_relaxation_slower_than_the_grid_is_refused():
    t_ref, v_ref = reference_run()
    t_imp, v_imp = relaxing_run(0.01, relaxation=200e-9, drift_share=50.0)
    with pytest.raises(RelaxationTooSlow, match="long end of the grid"):
        extract_isf(t_ref, v_ref, t_imp, v_imp, IMPULSES, 0.01, 1.0, SETTLE, GUARD,
                    spacing=SPACING, relaxation="fit")


def test_a_truncated_relaxing_run_fails():
    t_ref, v_ref = reference_run()
    t_imp, v_imp = relaxing_run(0.01, stop=IMPULSES[-1])
    with pytest.raises(IsfError, match="runs past"):
        extract_isf(t_ref, v_ref, t_imp, v_imp, IMPULSES, 0.01, 1.0, SETTLE, GUARD,
                    spacing=SPACING, relaxation="fit")
