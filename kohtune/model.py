"""Tuning curve, amplitude and phase noise of the Kohtune VCO from its block simulations.

Phase noise follows the impulse sensitivity function (ISF) of "A general theory of phase noise
in electrical oscillators" (the theory below), its section on stationary sources and its section
on cyclostationary ones, and "Phase noise of a common-collector Colpitts VCO by the
impulse sensitivity function" (called the letter below), section 2 for the amplitude and
section 3 for the pair's sources. Every ISF here is in radians per coulomb, h(x) = dphi / dq,
which is the letter's Gamma(x) / q_max, so no q_max has to be guessed. x is the phase from the
positive peak of the tank voltage on the side that the charge goes into.
"""

from dataclasses import dataclass

import numpy as np
from scipy import constants
from scipy.special import ive

from kohtune.colpitts_noise import amplitude as letter_amplitude
from kohtune.isf import IsfFourier

BOLTZMANN = constants.k
ELEMENTARY_CHARGE = constants.e
GRID = 4096


class ModelError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise ModelError(f"{name} must be positive and finite, got {value!r}")


def thermal_voltage(temp_kelvin):
    _positive(temp_kelvin=temp_kelvin)
    return BOLTZMANN * temp_kelvin / ELEMENTARY_CHARGE


def kelvin(temp_celsius):
    return temp_celsius + constants.zero_Celsius


def phases(points=GRID):
    return 2 * np.pi * np.arange(points) / points


# Tank and tuning curve

def describing_capacitance(capacitance, bias, swing, points=GRID):
    """Large-signal capacitance of a C(V) driven by bias + swing cos(x).

    The fundamental of C(v) dv/dt in quadrature with the drive, over swing times omega:
    (2 / pi) * integral over 0..pi of C(bias + swing cos x) sin(x)^2 dx. For a constant C
    it is C. capacitance is a callable of the voltage.
    """
    if swing < 0:
        raise ModelError(f"swing must not be negative, got {swing!r}")
    x = phases(points)
    return float(np.mean(capacitance(bias + swing * np.cos(x)) * 2 * np.sin(x) ** 2))


def resonance(inductance, capacitance, series_resistance=0.0):
    """Resonance of an inductor with its series resistance across a capacitor, in Hz.

    The admittance's imaginary part vanishes at omega^2 = 1 / (L C) - (R / L)^2.
    """
    _positive(inductance=inductance, capacitance=capacitance)
    square = 1 / (inductance * capacitance) - (series_resistance / inductance) ** 2
    if not square > 0:
        raise ModelError("the series resistance leaves no resonance")
    return float(np.sqrt(square) / (2 * np.pi))


@dataclass(frozen=True)
class GateGroup:
    """One varactor group's share of the differential C against its gate bias offset.

    The sweep is taken at mid-tune. Another tuning input moves the group's channel, and so the
    gate against it, the other way, so it is read at the offset shift = channel at mid-tune -
    channel at the tuning input. The channel is vtune itself, or a net that follows it.
    """

    offsets: np.ndarray
    capacitance: np.ndarray
    swing: float

    def at(self, offset):
        if np.any(np.abs(offset) > np.max(np.abs(self.offsets)) + 1e-12):
            raise ModelError(f"a swing of {self.swing:.3g} V runs past the swept offsets "
                             f"({self.offsets[0]:.3g} to {self.offsets[-1]:.3g} V)")
        return np.interp(offset, self.offsets, self.capacitance)

    def describing(self, shift=0.0):
        return describing_capacitance(self.at, shift, self.swing)

    def large_signal(self, shift=0.0):
        """What the swing adds to the small-signal capacitance at the shift."""
        return self.describing(shift) - float(self.at(shift))

    def slope(self, step=0.01):
        """d(large-signal C)/d(gate bias) at mid-tune, by central difference."""
        return (self.describing(step) - self.describing(-step)) / (2 * step)


def tank_capacitance(base, groups, shift=0.0, pair=0.0):
    """Large-signal differential capacitance: the small-signal one with every group averaged,
    plus what the running pair adds (pair, usually negative). shift is one offset for every
    group, or a mapping of group to its own offset."""
    shifts = shift if isinstance(shift, dict) else dict.fromkeys(groups, shift)
    missing = sorted(set(groups) - set(shifts))
    if missing:
        raise ModelError(f"no shift for the groups {', '.join(missing)}")
    capacitance = base + pair + sum(group.large_signal(shifts[name])
                                    for name, group in groups.items())
    _positive(differential_capacitance=capacitance)
    return capacitance


def tuning_frequency(inductance, series_resistance, base, groups, shift=0.0, pair=0.0):
    """Resonance of the differential coil with the large-signal differential capacitance, shift
    as tank_capacitance takes it."""
    return resonance(inductance, tank_capacitance(base, groups, shift, pair), series_resistance)


def gate_gains(inductance, series_resistance, base, groups, pair=0.0):
    """Large-signal tuning gain of each group's bias at mid-tune (Hz/V), both gates moved.

    f = 1 / (2 pi sqrt(L C)), so df = -f / (2 C) dC.
    """
    frequency = tuning_frequency(inductance, series_resistance, base, groups, pair=pair)
    capacitance = tank_capacitance(base, groups, pair=pair)
    return {name: -frequency / (2 * capacitance) * group.slope() for name, group in groups.items()}


def pair_capacitance(admittance, frequency, base, groups):
    """What the running pair adds to the tank's differential capacitance.

    admittance is the core's differential admittance at the frequency with the tank driven at
    its amplitude and the pair running, and the rest is the same core's C-V with the pair off
    and the groups averaged over their swing. In a Colpitts core the pair's transconductance
    acts as a negative resistance in series with C1 and C2, which lowers their effective
    capacitance.
    """
    _positive(frequency=frequency)
    return float(np.imag(admittance)) / (2 * np.pi * frequency) - tank_capacitance(base, groups)


# Amplitude, the letter's section 2

def collector_current(x, i_bias, a_e):
    """Eq. 4 with eq. 6: I_c(x) = I_BIAS exp(a_e cos x) / B0(a_e), scaled so that nothing overflows."""
    _positive(i_bias=i_bias)
    if a_e < 0:
        raise ModelError(f"a_e must not be negative, got {a_e!r}")
    return i_bias * np.exp(a_e * (np.cos(x) - 1)) / ive(0, a_e)


def tank_amplitude(n, i_bias, r_tank, temp_kelvin):
    """Eq. 1 with I1 from eq. 9, per side."""
    return letter_amplitude(n, i_bias, r_tank, temp_kelvin)


# Phase noise, ISF theory

def dbc(ratio):
    ratio = np.asarray(ratio, dtype=float)
    if np.any(~(ratio > 0)):
        raise ModelError("phase noise is not positive")
    return 10 * np.log10(ratio)


def stationary(isf, density, offset):
    """Phase noise of a stationary source through its ISF, as a power ratio per hertz.

    The ISF's coefficient c_m mixes the noise at m f0 down to the offset (the theory's section
    on stationary sources, here in one-sided densities): L = [h0^2 S(offset) + sum (a_m^2 + b_m^2) / 2 S(m f0)]
    / (2 (2 pi offset)^2). density maps m (0 for the offset itself) to the one-sided current
    density in A^2/Hz. Harmonics of the ISF without a density are left out, and so is a density
    without its harmonic in the fit.
    """
    _positive(offset=offset)
    if 0 not in density:
        raise ModelError("the source's density at the offset itself (m = 0) is missing")
    total = isf.dc ** 2 * density[0]
    for m in range(1, isf.harmonics + 1):
        if m in density:
            total += 0.5 * (isf.cos[m - 1] ** 2 + isf.sin[m - 1] ** 2) * density[m]
    return total / (2 * (2 * np.pi * offset) ** 2)


def cyclostationary(isf, modulation, density, offset, points=GRID):
    """A white source whose density is density * modulation(x)^2, through the effective ISF
    h(x) modulation(x) (the theory's section on cyclostationary sources, the letter's eq. 14)."""
    _positive(offset=offset)
    x = phases(points)
    effective = isf(x) * modulation(x)
    return float(np.mean(effective ** 2)) * density / (2 * (2 * np.pi * offset) ** 2)


def collector_shot(tank_isf, n, current, offset, sides=2):
    """The pair's collector shot noise, the letter's eq. 18 to 21 with the measured tank ISF.

    Eq. 17 and 18 carry the tank's ISF to the emitter by (1 - n). The noise's density follows
    the collector current over the cycle, 2 q I_c(x), which eq. 19 writes as exp(a_e cos x);
    current is I_c(x), a callable (eq. 4, or the current of the transistor in a transient).
    Each side has its own transistor.
    """
    _ratio(n)
    x = phases()
    mean = float(np.mean(current(x)))
    _positive(mean_collector_current=mean)

    def modulation(x):
        return (1 - n) * np.sqrt(np.maximum(current(x), 0.0) / mean)

    return sides * cyclostationary(tank_isf, modulation, 2 * ELEMENTARY_CHARGE * mean, offset)


def series_resistance_noise(tank_isf, n, current, resistance, temp_kelvin, offset,
                            transconductance_ratio=None, sides=2):
    """Noise of a resistance in series with the pair's junction, the letter's eq. 22 to 31.

    Eq. 29 gives the ISF of the resistance's noise current as the collector's times
    g_m(x) r_b, and its density is 4 k T / r_b. g_m(x) = I_c(x) / V_T by eq. 26, or I_c(x) times
    the operating point's g_m / I_c where that is given. The base resistance is the letter's
    case; the emitter resistance drives the junction in the same way.
    """
    _ratio(n)
    _positive(resistance=resistance)
    ratio = transconductance_ratio or 1 / thermal_voltage(temp_kelvin)

    def modulation(x):
        return (1 - n) * ratio * np.maximum(current(x), 0.0) * resistance

    return sides * cyclostationary(tank_isf, modulation, 4 * BOLTZMANN * temp_kelvin / resistance,
                                   offset)


def shot_at_emitter(emitter_isf, current, offset, sides=2):
    """The pair's collector shot noise through the emitter's own charge ISF.

    The collector sits at AC ground, so the shot current 2 q I_c(x) flows into the emitter node,
    and the emitter's measured ISF replaces eq. 17's (1 - n) times the tank's.
    """
    x = phases()
    mean = float(np.mean(current(x)))
    _positive(mean_collector_current=mean)

    def modulation(x):
        return np.sqrt(np.maximum(current(x), 0.0) / mean)

    return sides * cyclostationary(emitter_isf, modulation, 2 * ELEMENTARY_CHARGE * mean, offset)


def series_voltage_noise(voltage_isf, resistance, temp_kelvin, offset, sides=2):
    """Thermal noise of a resistance as a voltage 4 k T r in series with a terminal, through the
    ISF of a series voltage read there (rad per V s). Any modulation by the transistor's g_m(x),
    and the division by the base's capacitances, is already in that ISF."""
    _positive(resistance=resistance)
    white = 4 * BOLTZMANN * temp_kelvin * resistance
    density = {m: white for m in range(voltage_isf.harmonics + 1)}
    return sides * stationary(voltage_isf, density, offset)


def letter_current(i_bias, a_e):
    """I_c(x) of eq. 4 and 6 as a callable."""
    return lambda x: collector_current(x, i_bias, a_e)


def measured_current(x_samples, current_samples, bins=256):
    """I_c(x) folded from a transient onto one cycle, as a periodic callable."""
    x_samples = np.mod(np.asarray(x_samples, dtype=float), 2 * np.pi)
    current_samples = np.asarray(current_samples, dtype=float)
    index = np.minimum((x_samples / (2 * np.pi) * bins).astype(int), bins - 1)
    counts = np.bincount(index, minlength=bins)
    if np.any(counts == 0):
        raise ModelError(f"the transient leaves {np.count_nonzero(counts == 0)} of {bins} "
                         "phase bins of the collector current empty")
    folded = np.bincount(index, weights=current_samples, minlength=bins) / counts
    centres = (np.arange(bins) + 0.5) * 2 * np.pi / bins
    return lambda x: np.interp(np.mod(x, 2 * np.pi), centres, folded, period=2 * np.pi)


def frequency_modulation(frequency_density, offset):
    """A frequency noise of one-sided density frequency_density (Hz/rtHz) at the offset:
    S_phi = S_f / offset^2, and L is half of S_phi."""
    _positive(offset=offset)
    if not frequency_density >= 0:
        raise ModelError(f"frequency noise density must not be negative, got {frequency_density!r}")
    return frequency_density ** 2 / (2 * offset ** 2)


def even_part(isf):
    """The harmonics of even order (and the mean), which a source common to both sides sees."""
    cos = np.where(np.arange(1, isf.harmonics + 1) % 2 == 0, isf.cos, 0.0)
    sin = np.where(np.arange(1, isf.harmonics + 1) % 2 == 0, isf.sin, 0.0)
    return IsfFourier(dc=isf.dc, cos=cos, sin=sin)


def with_mean(isf, mean):
    return IsfFourier(dc=mean, cos=isf.cos, sin=isf.sin)


def scaled(isf, factor):
    return IsfFourier(dc=isf.dc * factor, cos=isf.cos * factor, sin=isf.sin * factor)


def _ratio(n):
    if not 0 < n < 1:
        raise ModelError(f"capacitive ratio n must lie in (0, 1), got {n!r}")


def tank_resistance(density, temp_kelvin):
    """R_T per side from the tank's density referred to one side's node.

    Both sides' R_T are seen from one node through the differential mode, 4 k T / R_T each,
    so the referred density is 2 * 4 k T / R_T.
    """
    _positive(density=density)
    return 2 * 4 * BOLTZMANN * temp_kelvin / density


# Figures

def worst_band(values):
    """The worse band: the larger phase noise, or the larger frequency error."""
    if not values:
        raise ModelError("no band to choose from")
    figures = {band: float(value) for band, value in values.items()}
    if not all(np.isfinite(value) for value in figures.values()):
        raise ModelError(f"a band's figure is not finite: {figures}")
    return max(figures.values())


def frequency_error_pct(model, transistors):
    _positive(model=model, transistors=transistors)
    return 100 * abs(model - transistors) / transistors
