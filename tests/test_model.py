import math

import numpy as np
import pytest

from kohtune import colpitts_noise, model
from kohtune.isf import IsfFourier

K = model.BOLTZMANN
Q = model.ELEMENTARY_CHARGE
TEMP = 300.0
OFFSET = 1e6
DOMEGA = 2 * math.pi * OFFSET


def sine_isf(height, harmonics=1):
    cos = np.zeros(harmonics)
    sin = np.zeros(harmonics)
    sin[0] = height
    return IsfFourier(dc=0.0, cos=cos, sin=sin)


# tank and tuning

def test_describing_capacitance_of_a_constant_is_the_constant():
    assert model.describing_capacitance(lambda v: 0 * v + 2e-13, 0.7, 0.3) == pytest.approx(2e-13)


def test_describing_capacitance_of_a_square_law():
    # (2 / pi) * integral q a^2 cos^2 sin^2 over 0..pi is q a^2 / 4; the odd term averages out
    def law(v):
        return 1e-13 + 5e-14 * v + 4e-14 * v ** 2

    assert model.describing_capacitance(law, 0.0, 0.5) == pytest.approx(1e-13 + 4e-14 * 0.25 / 4)


def test_resonance_with_and_without_series_loss():
    assert model.resonance(1e-9, 1e-12) == pytest.approx(5.0329212e9, rel=1e-7)
    lossy = model.resonance(1e-9, 1e-12, 5.0)
    omega = 2 * math.pi * lossy
    assert omega ** 2 == pytest.approx(1 / 1e-21 - (5.0 / 1e-9) ** 2, rel=1e-9)


def test_gate_gain_is_negative_when_capacitance_rises_with_bias():
    offsets = np.linspace(-0.4, 0.4, 9)
    group = model.GateGroup(offsets, 1e-14 * offsets, swing=0.1)
    gains = model.gate_gains(0.73e-9, 3.8, 3.4e-13, {"top": group})
    frequency = model.tuning_frequency(0.73e-9, 3.8, 3.4e-13, {"top": group})
    # df = -f / (2 C) dC with dC/dV = 10 fF/V
    assert gains["top"] == pytest.approx(-frequency / (2 * 3.4e-13) * 1e-14, rel=1e-3)


def test_each_group_can_take_its_own_shift():
    offsets = np.linspace(-0.5, 0.5, 11)
    groups = {"top": model.GateGroup(offsets, 1e-14 * np.tanh(4 * offsets), swing=0.1),
              "low": model.GateGroup(offsets, 2e-14 * np.tanh(2 * offsets + 0.3), swing=0.15)}
    apart = model.tank_capacitance(3.4e-13, groups, {"top": 0.2, "low": -0.1})
    by_hand = 3.4e-13 + groups["top"].large_signal(0.2) + groups["low"].large_signal(-0.1)
    assert apart == pytest.approx(by_hand, rel=1e-12)
    assert model.tank_capacitance(3.4e-13, groups, {"top": 0.2, "low": 0.2}) == \
        pytest.approx(model.tank_capacitance(3.4e-13, groups, 0.2), rel=1e-12)
    with pytest.raises(model.ModelError, match="low"):
        model.tank_capacitance(3.4e-13, groups, {"top": 0.2})


def test_a_swing_past_the_sweep_is_refused():
    group = model.GateGroup(np.linspace(-0.2, 0.2, 5), np.zeros(5), swing=0.3)
    with pytest.raises(model.ModelError):
        group.large_signal()


def test_pair_capacitance_is_what_the_drive_adds_to_the_sweep():
    groups = {"top": model.GateGroup(np.array([-0.5, 0.0, 0.5]), np.zeros(3), 0.1)}
    f = 9.8e9
    admittance = complex(-2e-3, 2 * np.pi * f * 3.57e-13)
    assert model.pair_capacitance(admittance, f, 3.7e-13, groups) == pytest.approx(-1.3e-14)


# phase noise, against hand calculations

def test_stationary_white_source_through_a_sine_isf():
    # rms^2 of H sin x is H^2 / 2, so L = H^2 / 2 * S / (2 domega^2)
    height, density = 3e12, 1e-22
    expected = height ** 2 / 2 * density / (2 * DOMEGA ** 2)
    flat = {m: density for m in range(0, 3)}
    assert model.stationary(sine_isf(height, 2), flat, OFFSET) == pytest.approx(expected)


def test_stationary_mean_of_the_isf_takes_the_density_at_the_offset():
    isf = IsfFourier(dc=2e12, cos=np.zeros(1), sin=np.zeros(1))
    got = model.stationary(isf, {0: 4e-22, 1: 1e-20}, OFFSET)
    assert got == pytest.approx((2e12) ** 2 * 4e-22 / (2 * DOMEGA ** 2))


def test_stationary_needs_the_density_at_the_offset():
    with pytest.raises(model.ModelError):
        model.stationary(sine_isf(1e12), {1: 1e-22}, OFFSET)


def letter_case():
    n, i_bias, r_tank, c_tank = 0.6, 2e-3, 200.0, 0.35e-12
    a_tank = colpitts_noise.amplitude(n, i_bias, r_tank, TEMP)
    a_e = n * a_tank / model.thermal_voltage(TEMP)
    # the letter's ISF per side, sin(x) / N over q_max = C A, in rad/C
    isf = sine_isf(1 / (2 * c_tank * a_tank))
    return n, i_bias, r_tank, c_tank, a_tank, a_e, isf


def test_collector_shot_noise_is_the_letters_eq_21():
    n, i_bias, r_tank, c_tank, a_tank, a_e, isf = letter_case()
    ours = model.collector_shot(isf, n, model.letter_current(i_bias, a_e), OFFSET)
    letter = colpitts_noise.collector_shot_noise(n, c_tank, r_tank, i_bias, TEMP, OFFSET, 2, a_tank)
    assert ours == pytest.approx(letter, rel=2e-3)


def test_base_resistance_noise_is_the_letters_eq_31():
    n, i_bias, r_tank, c_tank, a_tank, a_e, isf = letter_case()
    ours = model.series_resistance_noise(isf, n, model.letter_current(i_bias, a_e), 15.0, TEMP,
                                          OFFSET)
    letter = colpitts_noise.base_resistance_noise(n, c_tank, r_tank, i_bias, 15.0, TEMP, OFFSET,
                                                  2, a_tank)
    assert ours == pytest.approx(letter, rel=2e-3)


def test_series_resistance_noise_grows_with_the_resistance():
    n, i_bias, _, _, _, a_e, isf = letter_case()
    current = model.letter_current(i_bias, a_e)
    one = model.series_resistance_noise(isf, n, current, 5.0, TEMP, OFFSET)
    two = model.series_resistance_noise(isf, n, current, 10.0, TEMP, OFFSET)
    assert two == pytest.approx(2 * one)


def test_collector_current_averages_to_the_bias():
    x = model.phases()
    assert np.mean(model.collector_current(x, 1.5e-3, 7.0)) == pytest.approx(1.5e-3, rel=1e-9)
    assert np.argmax(model.collector_current(x, 1.5e-3, 7.0)) == 0


def test_folded_current_reproduces_a_known_waveform():
    x = np.linspace(0, 40 * np.pi, 20001)
    folded = model.measured_current(x, 2e-3 + 1e-3 * np.cos(x))
    grid = np.linspace(0, 2 * np.pi, 50)
    assert np.allclose(folded(grid), 2e-3 + 1e-3 * np.cos(grid), atol=2e-5)


def test_a_current_pulse_away_from_the_isf_zero_raises_the_shot_noise():
    n, i_bias, _, _, _, a_e, isf = letter_case()
    centred = model.collector_shot(isf, n, model.letter_current(i_bias, a_e), OFFSET)
    late = model.collector_shot(isf, n, lambda x: model.collector_current(x - 0.5, i_bias, a_e),
                                OFFSET)
    assert late > 1.5 * centred


def test_frequency_modulation_by_hand():
    # 1 kHz/rtHz at 1 MHz: (1e3)^2 / (2 * 1e12) = 5e-7, -63 dBc/Hz
    assert model.frequency_modulation(1e3, 1e6) == pytest.approx(5e-7)
    assert float(model.dbc(5e-7)) == pytest.approx(-63.01, abs=0.01)


def test_tank_resistance_from_the_referred_density():
    density = 2 * 4 * K * TEMP / 180.0
    assert model.tank_resistance(density, TEMP) == pytest.approx(180.0)


def test_even_part_keeps_the_mean_and_even_harmonics():
    isf = IsfFourier(dc=1.0, cos=np.array([2.0, 3.0, 4.0]), sin=np.array([5.0, 6.0, 7.0]))
    even = model.even_part(isf)
    assert even.dc == 1.0
    assert list(even.cos) == [0.0, 3.0, 0.0]
    assert list(even.sin) == [0.0, 6.0, 0.0]


def test_a_common_source_through_both_emitters_sees_twice_the_even_part():
    isf = IsfFourier(dc=1e12, cos=np.array([0.0, 0.0]), sin=np.array([4e12, 0.0]))
    common = model.stationary(model.scaled(model.even_part(isf), 2), {0: 1e-22, 1: 1e-22, 2: 1e-22},
                              OFFSET)
    assert common == pytest.approx(4 * (1e12) ** 2 * 1e-22 / (2 * DOMEGA ** 2))


# figures

@pytest.mark.parametrize("values", [{0: -101.0, 1: -99.5}, {0: -99.5, 1: -101.0}])
def test_worse_band_is_the_larger_phase_noise_in_either_order(values):
    assert model.worst_band(values) == -99.5


def test_worse_band_refuses_nothing_and_nan():
    with pytest.raises(model.ModelError):
        model.worst_band({})
    with pytest.raises(model.ModelError):
        model.worst_band({0: -100.0, 1: float("nan")})


def test_frequency_error():
    assert model.frequency_error_pct(10.1e9, 10.0e9) == pytest.approx(1.0)
    assert model.frequency_error_pct(9.9e9, 10.0e9) == pytest.approx(1.0)


def test_phase_noise_must_be_positive():
    with pytest.raises(model.ModelError):
        model.dbc(0.0)


# the pair's terms read by impulses at their sources

def test_series_voltage_noise_through_a_sine_isf_by_hand():
    # rms^2 of H sin x is H^2 / 2; two sides, each 4 k T r in series
    height, resistance = 4e10, 12.0
    expected = 2 * height ** 2 / 2 * 4 * K * TEMP * resistance / (2 * DOMEGA ** 2)
    got = model.series_voltage_noise(sine_isf(height, 3), resistance, TEMP, OFFSET)
    assert got == pytest.approx(expected, rel=1e-9)


def test_series_voltage_noise_takes_the_mean_at_the_offset_too():
    isf = IsfFourier(dc=3e10, cos=np.zeros(2), sin=np.zeros(2))
    got = model.series_voltage_noise(isf, 5.0, TEMP, OFFSET, sides=1)
    assert got == pytest.approx((3e10) ** 2 * 4 * K * TEMP * 5.0 / (2 * DOMEGA ** 2), rel=1e-9)


def test_series_voltage_noise_refuses_a_zero_resistance():
    with pytest.raises(model.ModelError):
        model.series_voltage_noise(sine_isf(1e10), 0.0, TEMP, OFFSET)


def test_shot_at_the_emitter_is_eq_21_when_the_emitter_isf_is_eq_17():
    n, i_bias, r_tank, c_tank, a_tank, a_e, isf = letter_case()
    current = model.letter_current(i_bias, a_e)
    emitter = model.scaled(isf, 1 - n)
    assert model.shot_at_emitter(emitter, current, OFFSET) == \
        pytest.approx(model.collector_shot(isf, n, current, OFFSET), rel=1e-9)


def test_shot_at_the_emitter_of_a_steady_current_by_hand():
    height, current = 8e11, 2e-3
    expected = 2 * height ** 2 / 2 * 2 * Q * current / (2 * DOMEGA ** 2)
    got = model.shot_at_emitter(sine_isf(height), lambda x: np.full_like(x, current), OFFSET)
    assert got == pytest.approx(expected, rel=1e-6)
