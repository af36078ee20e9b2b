import numpy as np
import pytest

from kohtune import colpitts_noise as colpitts

DESIGN = dict(c_tank=0.633e-12, r_tank=230.0, i_bias=2.5e-3, r_base=15.0, temp=300.15,
              offset_hz=1e6)

# example of section 3 of the letter
LETTER = dict(c_tank=142e-15, r_tank=100.0, i_bias=18e-3, r_base=12.0, temp=310.0,
              offset_hz=1e6)


def contributions(n, values, n_sides):
    common = dict(c_tank=values["c_tank"], r_tank=values["r_tank"], i_bias=values["i_bias"],
                  temp=values["temp"], offset_hz=values["offset_hz"], n_sides=n_sides)
    return (colpitts.tank_resistance_noise(n, **common),
            colpitts.collector_shot_noise(n, **common),
            colpitts.base_resistance_noise(n, r_base=values["r_base"], **common),
            colpitts.phase_noise_prefactor(n, **common))


@pytest.mark.parametrize("values", [DESIGN, LETTER])
@pytest.mark.parametrize("n_sides", [1, 2])
@pytest.mark.parametrize("n", [0.15, 0.3, 0.5, 0.75])
def test_bracket_is_the_sum_of_the_three_sources(n, n_sides, values):
    tank, collector, base, prefactor = contributions(n, values, n_sides)
    bracket = colpitts.phase_noise_bracket(n, values["r_tank"], values["i_bias"],
                                           values["r_base"], values["temp"])
    assert (tank + collector + base) / prefactor == pytest.approx(bracket, rel=1e-12)
    assert colpitts.phase_noise_dbc_hz(n, n_sides=n_sides, **values) == pytest.approx(
        10 * np.log10(tank + collector + base), abs=1e-9)


def test_tank_and_collector_noise_make_the_prefactor():
    tank, collector, _, prefactor = contributions(0.3, DESIGN, 2)
    assert tank + collector == pytest.approx(prefactor, rel=1e-12)
    assert collector / tank == pytest.approx((1 - 0.3) / (2 * 0.3), rel=1e-12)


@pytest.mark.parametrize("n", [0.1, 0.3, 0.6, 0.85])
def test_amplitude_solves_eq_1_with_eq_9(n):
    i_bias, r_tank, temp = 2.5e-3, 230.0, 300.15
    a_tank = colpitts.amplitude(n, i_bias, r_tank, temp)
    a_e = n * a_tank / colpitts.thermal_voltage(temp)
    i_1 = 2 * i_bias * colpitts.bessel_ratio(a_e)
    assert a_tank == pytest.approx(i_1 * r_tank * (1 - n), rel=1e-10)
    assert 0 < a_tank < 2 * i_bias * r_tank * (1 - n)


def test_bessel_ratio_against_the_integral_of_eq_7():
    x = 3.7
    angle = np.linspace(0, np.pi, 20001)

    def bessel(m):
        return np.trapezoid(np.exp(x * np.cos(angle)) * np.cos(m * angle), angle) / np.pi

    assert colpitts.bessel_ratio(x) == pytest.approx(bessel(1) / bessel(0), rel=1e-9)
    assert colpitts.base_noise_bessel_factor(x) == pytest.approx(
        np.trapezoid(np.exp(2 * x * np.cos(angle)) * np.cos(angle), angle) / np.pi
        / (bessel(0) * bessel(1)), rel=1e-9)


def test_fundamental_tends_to_twice_the_bias_for_large_drive():
    i_bias = 2.5e-3
    currents = [colpitts.fundamental_current(i_bias, a_e) for a_e in (10.0, 100.0, 1000.0)]
    assert np.all(np.diff(currents) > 0)
    assert currents[-1] == pytest.approx(2 * i_bias, rel=1e-3)
    assert np.isfinite(colpitts.base_noise_bessel_factor(1000.0))


def test_fundamental_is_the_bias_times_drive_for_small_drive():
    assert colpitts.fundamental_current(1e-3, 1e-3) == pytest.approx(1e-6, rel=1e-6, abs=0)


def test_phase_noise_moves_6_db_per_octave_of_offset():
    at_1_mhz = colpitts.phase_noise_dbc_hz(0.3, **DESIGN)
    at_2_mhz = colpitts.phase_noise_dbc_hz(0.3, **{**DESIGN, "offset_hz": 2e6})
    at_half_mhz = colpitts.phase_noise_dbc_hz(0.3, **{**DESIGN, "offset_hz": 0.5e6})
    assert at_2_mhz - at_1_mhz == pytest.approx(-20 * np.log10(2), abs=1e-9)
    assert at_half_mhz - at_1_mhz == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_given_amplitude_is_used():
    solved = colpitts.phase_noise_dbc_hz(0.3, **DESIGN)
    a_tank = colpitts.amplitude(0.3, DESIGN["i_bias"], DESIGN["r_tank"], DESIGN["temp"])
    assert colpitts.phase_noise_dbc_hz(0.3, amplitude=a_tank, **DESIGN) == pytest.approx(solved)
    # the base-resistance term falls with a_e, so halving the amplitude costs under 6 dB
    halved = colpitts.phase_noise_dbc_hz(0.3, amplitude=a_tank / 2, **DESIGN)
    brackets = [colpitts.phase_noise_bracket(0.3, DESIGN["r_tank"], DESIGN["i_bias"],
                                             DESIGN["r_base"], DESIGN["temp"], amplitude)
                for amplitude in (a_tank, a_tank / 2)]
    expected = 20 * np.log10(2) + 10 * np.log10(brackets[1] / brackets[0])
    assert halved - solved == pytest.approx(expected, abs=1e-9)
    assert halved - solved < 20 * np.log10(2)


def test_letter_example_optimum():
    # Eq. 32 as printed gives 0.48 for these values. The letter reads about 0.3 off
    # its Figure 4, which is where the prefactor alone has its minimum (0.29).
    choice = colpitts.optimum_n(**LETTER)
    assert choice.best_n == pytest.approx(0.48, abs=0.005)
    assert not choice.at_edge
    grid = choice.n
    prefactor = [colpitts.phase_noise_prefactor(n, **{k: v for k, v in LETTER.items()
                                                      if k != "r_base"}) for n in grid]
    assert grid[int(np.argmin(prefactor))] == pytest.approx(0.29, abs=0.005)


@pytest.mark.xfail(strict=True, reason="eq. 32 as printed gives 0.48, not the letter's 0.3")
def test_letter_example_optimum_near_the_letter_value():
    assert colpitts.optimum_n(**LETTER).best_n == pytest.approx(0.3, abs=0.05)


def test_design_optimum():
    choice = colpitts.optimum_n(**DESIGN)
    assert choice.best_n == pytest.approx(0.41, abs=0.005)
    assert choice.n[0] == pytest.approx(0.10) and choice.n[-1] == pytest.approx(0.85)
    assert choice.n.size == 76


def test_core_that_does_not_start_fails():
    with pytest.raises(colpitts.NoOscillation, match="does not start"):
        colpitts.amplitude(0.3, 0.1e-3, 230.0, 300.15)


def test_no_start_leaves_a_gap_in_the_curve():
    choice = colpitts.optimum_n(**{**DESIGN, "i_bias": 0.8e-3})
    assert np.isnan(choice.phase_noise[0])
    assert np.isfinite(choice.best_phase_noise)


@pytest.mark.parametrize("n", [0.0, 1.0, -0.2])
def test_ratio_outside_zero_to_one_fails(n):
    with pytest.raises(colpitts.ColpittsError, match="n must lie"):
        colpitts.phase_noise_dbc_hz(n, **DESIGN)


def test_capacitive_ratio_and_series_capacitance():
    assert colpitts.capacitive_ratio(1.08e-12, 0.46e-12) == pytest.approx(0.46 / 1.54)
    assert colpitts.series_capacitance(1.08e-12, 0.46e-12) == pytest.approx(
        1.08e-12 * 0.46e-12 / 1.54e-12, rel=1e-9, abs=0)
