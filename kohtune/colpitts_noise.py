"""Amplitude and phase noise of the common-collector Colpitts core.

The equations are those of "Phase noise of a common-collector Colpitts VCO by the
impulse sensitivity function" (section 2, eq. 1 to 10, and section 3, eq. 11 to 32).
"""

from dataclasses import dataclass

import numpy as np
from scipy import constants
from scipy.optimize import brentq
from scipy.special import ive

BOLTZMANN = constants.k
ELEMENTARY_CHARGE = constants.e


class ColpittsError(ValueError):
    pass


class NoOscillation(ColpittsError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise ColpittsError(f"{name} must be positive, got {value!r}")


def _non_negative(**values):
    for name, value in values.items():
        if not value >= 0:
            raise ColpittsError(f"{name} must not be negative, got {value!r}")


def _ratio(n):
    if not 0 < n < 1:
        raise ColpittsError(f"capacitive ratio n must lie in (0, 1), got {n!r}")


def thermal_voltage(temp):
    _positive(temp=temp)
    return BOLTZMANN * temp / ELEMENTARY_CHARGE


def capacitive_ratio(c1, c2):
    _positive(c1=c1, c2=c2)
    return c2 / (c1 + c2)


def series_capacitance(c1, c2):
    _positive(c1=c1, c2=c2)
    return c1 * c2 / (c1 + c2)


def bessel_ratio(a_e):
    """B1(a_e) / B0(a_e) from the scaled Bessel functions, which do not overflow."""
    return ive(1, a_e) / ive(0, a_e)


def base_noise_bessel_factor(a_e):
    """B1(2 a_e) / (B0(a_e) B1(a_e)); the exponential scalings of ive cancel."""
    return ive(1, 2 * a_e) / (ive(0, a_e) * ive(1, a_e))


def fundamental_current(i_bias, a_e):
    return 2 * i_bias * bessel_ratio(a_e)


def emitter_drive(n, a_tank, temp):
    return n * a_tank / thermal_voltage(temp)


def amplitude(n, i_bias, r_tank, temp):
    """Tank amplitude of eq. 1, with I1 from eq. 9 and a_e = n A_tank / V_T (eq. 3, 8)."""
    _ratio(n)
    _positive(i_bias=i_bias, r_tank=r_tank, temp=temp)
    v_t = thermal_voltage(temp)

    # A_tank = I1 R_T (1 - n) with A_tank = a_e V_T / n
    def balance(a_e):
        return a_e * v_t / n - fundamental_current(i_bias, a_e) * r_tank * (1 - n)

    loop_gain = i_bias * r_tank * n * (1 - n) / v_t
    if loop_gain <= 1:
        raise NoOscillation(
            f"small-signal loop gain {loop_gain:.3g} at n = {n:.3g} is not above 1, "
            "so the oscillator does not start"
        )
    a_e_max = 2 * i_bias * r_tank * (1 - n) * n / v_t
    a_e = brentq(balance, 1e-9 * a_e_max, a_e_max, xtol=1e-14, rtol=1e-13, maxiter=200)
    return a_e * v_t / n


def _drive(n, i_bias, r_tank, temp, a_tank):
    """Tank amplitude (given, or from eq. 1 and 9) and a_e of eq. 8."""
    if a_tank is None:
        a_tank = amplitude(n, i_bias, r_tank, temp)
    _ratio(n)
    _positive(amplitude=a_tank, i_bias=i_bias, r_tank=r_tank)
    return a_tank, emitter_drive(n, a_tank, temp)


def _sides(n_sides):
    if n_sides not in (1, 2):
        raise ColpittsError(f"N is 1 (single-ended) or 2 (differential), got {n_sides!r}")


def _denominator(n, c_tank, r_tank, a_tank, offset_hz, n_sides):
    """2 N R_T n C^2 A_tank^2 dw^2, common to eq. 21, 31 and 32."""
    _sides(n_sides)
    _positive(c_tank=c_tank, offset_hz=offset_hz)
    delta_omega = 2 * np.pi * offset_hz
    return 2 * n_sides * r_tank * n * c_tank**2 * a_tank**2 * delta_omega**2


def tank_resistance_noise(n, c_tank, r_tank, i_bias, temp, offset_hz, n_sides=2,
                          amplitude=None):
    """Eq. 11 with eq. 12 and 13, as a power ratio per hertz.

    A differential tank has one R_T per side, each with the ISF sin(x)/N, so we sum
    N such sources. This is the reading under which eq. 32 is the sum of the three
    contributions.
    """
    _sides(n_sides)
    _positive(c_tank=c_tank, offset_hz=offset_hz)
    a_tank, _ = _drive(n, i_bias, r_tank, temp, amplitude)
    gamma_rms_squared = 1 / (2 * n_sides**2)
    current_density = 4 * BOLTZMANN * temp / r_tank
    q_max = a_tank * c_tank
    delta_omega = 2 * np.pi * offset_hz
    one_source = gamma_rms_squared * current_density / (2 * q_max**2 * delta_omega**2)
    return n_sides * one_source


def collector_shot_noise(n, c_tank, r_tank, i_bias, temp, offset_hz, n_sides=2,
                         amplitude=None):
    """Eq. 21, as a power ratio per hertz."""
    a_tank, _ = _drive(n, i_bias, r_tank, temp, amplitude)
    return (BOLTZMANN * temp * (1 - n)
            / _denominator(n, c_tank, r_tank, a_tank, offset_hz, n_sides))


def base_resistance_noise(n, c_tank, r_tank, i_bias, r_base, temp, offset_hz, n_sides=2,
                          amplitude=None):
    """Eq. 31, as a power ratio per hertz."""
    _non_negative(r_base=r_base)
    a_tank, a_e = _drive(n, i_bias, r_tank, temp, amplitude)
    v_t = thermal_voltage(temp)
    return (BOLTZMANN * temp * i_bias * r_base * (1 - n)
            / (v_t * _denominator(n, c_tank, r_tank, a_tank, offset_hz, n_sides))
            * base_noise_bessel_factor(a_e))


def phase_noise_prefactor(n, c_tank, r_tank, i_bias, temp, offset_hz, n_sides=2,
                          amplitude=None):
    """The factor ahead of the bracket in eq. 32."""
    a_tank, _ = _drive(n, i_bias, r_tank, temp, amplitude)
    return (BOLTZMANN * temp * (1 + n)
            / _denominator(n, c_tank, r_tank, a_tank, offset_hz, n_sides))


def phase_noise_bracket(n, r_tank, i_bias, r_base, temp, amplitude=None):
    """The bracket of eq. 32, which is 1 plus eq. 31 over the prefactor."""
    _non_negative(r_base=r_base)
    _, a_e = _drive(n, i_bias, r_tank, temp, amplitude)
    v_t = thermal_voltage(temp)
    return 1 + (i_bias * r_base * (1 - n) / (v_t * (1 + n))
                * base_noise_bessel_factor(a_e))


def phase_noise_dbc_hz(n, c_tank, r_tank, i_bias, r_base, temp, offset_hz, n_sides=2,
                       amplitude=None):
    """Eq. 32 in dBc/Hz."""
    a_tank, _ = _drive(n, i_bias, r_tank, temp, amplitude)
    prefactor = phase_noise_prefactor(n, c_tank, r_tank, i_bias, temp, offset_hz, n_sides,
                                      a_tank)
    bracket = phase_noise_bracket(n, r_tank, i_bias, r_base, temp, a_tank)
    return 10 * np.log10(prefactor * bracket)


@dataclass(frozen=True)
class NChoice:
    n: np.ndarray
    phase_noise: np.ndarray
    best_n: float
    best_phase_noise: float

    @property
    def at_edge(self):
        return self.best_n in (self.n[0], self.n[-1])


def optimum_n(c_tank, r_tank, i_bias, r_base, temp, offset_hz, n_sides=2, grid=None):
    """Minimum of eq. 32 over n; an n at which the core does not start is left as NaN."""
    if grid is None:
        grid = np.round(np.arange(0.10, 0.85 + 1e-9, 0.01), 2)
    grid = np.asarray(grid, dtype=float)

    curve = np.full(grid.size, np.nan)
    for index, n in enumerate(grid):
        try:
            curve[index] = phase_noise_dbc_hz(n, c_tank, r_tank, i_bias, r_base, temp,
                                              offset_hz, n_sides)
        except NoOscillation:
            pass
    if np.all(np.isnan(curve)):
        raise ColpittsError("the core starts at no n of the grid")
    best = int(np.nanargmin(curve))
    return NChoice(n=grid, phase_noise=curve, best_n=float(grid[best]),
                   best_phase_noise=float(curve[best]))
