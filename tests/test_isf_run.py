import numpy as np
import pytest

from kohtune.isf_run import BANDS, GRID, deck, pulse_centroids, pulse_train, tank_capacitance


def points(text):
    values = np.array([float(field) for field in text.split()])
    return values[0::2], values[1::2]


def test_pulses_carry_their_charge_in_either_sign():
    times, current = points(pulse_train([1.0e-8, 1.2e-8], [3e-15, -6e-15]))
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(times)
    charge = np.concatenate(([0.0], np.cumsum(steps)))
    first = charge[np.searchsorted(times, 1.1e-8)]
    assert first == pytest.approx(3e-15, rel=0.002, abs=0)
    assert charge[-1] - first == pytest.approx(-6e-15, rel=0.002, abs=0)


def test_pulses_from_numpy_values_write_plain_numbers():
    # numpy 2 writes np.float64(...) for repr(), which ngspice cannot read
    text = pulse_train(np.array([1.0e-8]), np.array([3e-15]))
    assert "np." not in text
    times, current = points(text)
    assert np.all(np.isfinite(times)) and np.all(np.isfinite(current))


def test_pulse_corners_sit_on_the_binary_grid():
    times, _ = points(pulse_train([1.23456789e-8], [3e-15]))
    assert np.all(np.diff(times) > 0)
    assert np.allclose(times / GRID, np.round(times / GRID), rtol=0, atol=1e-6)


def test_tank_capacitance_of_the_plan():
    # 0.290 nH per side resonates with 0.873 pF at 10 GHz
    assert tank_capacitance(1e-10) == pytest.approx(0.873e-12, rel=0.002, abs=0)


def test_impulse_time_is_the_charge_centroid():
    starts = [1.0e-8, 1.23456789e-8]
    times, current = points(pulse_train(starts, [3e-15, 3e-15]))
    centroids = pulse_centroids(starts)
    for start, centroid in zip(starts, centroids):
        inside = (times >= start - 1e-12) & (times <= start + 4e-12)
        t, i = times[inside], current[inside]
        weight = 0.5 * (i[1:] + i[:-1]) * np.diff(t)
        # each trapezoid segment's own centroid, weighted by its charge
        first_moment = np.sum(np.diff(t) * (t[:-1] * (2 * i[:-1] + i[1:])
                                            + t[1:] * (i[:-1] + 2 * i[1:])) / 6)
        assert first_moment / np.sum(weight) == pytest.approx(centroid, rel=0, abs=1e-16)
        assert centroid - start == pytest.approx(1e-12, rel=0.01)


def test_every_band_code_reaches_the_two_pins():
    assert BANDS == (0, 1, 2)
    levels = {0: ("0", "0"), 1: ("1", "0"), 2: ("0", "1")}
    for band in BANDS:
        text = deck("t", "", band, [], [], 1e-9)
        assert f"VBAND0 band0 0 {{{levels[band][0]} * vddd}}" in text
        assert f"VBAND1 band1 0 {{{levels[band][1]} * vddd}}" in text
