"""Impulse sensitivity function from a reference and an impulse transient of the oscillator."""

from dataclasses import dataclass

import numpy as np

MIN_CROSSINGS = 3
RISING_CROSSING_PHASE = 1.5 * np.pi


class IsfError(ValueError):
    pass


class RelaxationTooSlow(IsfError):
    """The phase still relaxes at the longest time constant of the grid: no window is long enough
    to show where it settles, so no ISF can be read from the run."""


def _wrap(phase):
    # np.mod returns exactly 2 pi for a tiny negative phase
    phase = np.mod(phase, 2 * np.pi)
    return np.where(phase >= 2 * np.pi, 0.0, phase)


def _trace(t, v, name="waveform"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise IsfError(f"{name}: time and voltage must be 1-D arrays of one length")
    if t.size < 2:
        raise IsfError(f"{name}: fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise IsfError(f"{name}: samples are not finite")
    if np.any(np.diff(t) <= 0):
        raise IsfError(f"{name}: time does not increase")
    return t, v


def _time_mean(t, v):
    return np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0])


def _span(t, v, start, stop):
    """Samples covering [start, stop], one sample beyond each end where there is one."""
    first = max(np.searchsorted(t, start, side="right") - 1, 0)
    last = min(np.searchsorted(t, stop, side="left") + 1, t.size)
    return t[first:last], v[first:last]


def _crossings(t, v, level):
    below = v[:-1] < level
    above = v[1:] >= level
    index = np.nonzero(below & above)[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_crossings(t, v, level=None):
    t, v = _trace(t, v)
    if level is None:
        level = _time_mean(t, v)
    return _crossings(t, v, level)


def _whole_cycle_level(t, v, start, stop, name):
    """Mean of v over the whole cycles inside [start, stop]."""
    t_span, v_span = _span(t, v, start, stop)
    rough = _crossings(t_span, v_span, _time_mean(t_span, v_span))
    rough = rough[(rough >= start) & (rough <= stop)]
    if rough.size < 2:
        raise IsfError(
            f"{name}: fewer than 2 rising crossings in [{start:.6g}, {stop:.6g}] s"
        )
    t_cycles, v_cycles = _span(t_span, v_span, rough[0], rough[-1])
    # clip to exactly the whole cycles before averaging
    t_cycles = np.concatenate(([rough[0]], t_cycles[1:-1], [rough[-1]]))
    v_cycles = np.interp(t_cycles, t_span, v_span)
    return _time_mean(t_cycles, v_cycles)


def _window_crossings(t, v, start, stop, level, name):
    t_span, v_span = _span(t, v, start, stop)
    crossings = _crossings(t_span, v_span, level)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < MIN_CROSSINGS:
        raise IsfError(
            f"{name}: {crossings.size} rising crossings in [{start:.6g}, {stop:.6g}] s, "
            f"at least {MIN_CROSSINGS} are needed"
        )
    return crossings


def _check_window(t, start, stop, name):
    if not stop > start:
        raise IsfError(f"window [{start:.6g}, {stop:.6g}] s is empty")
    if start < t[0] or stop > t[-1]:
        raise IsfError(
            f"{name}: window [{start:.6g}, {stop:.6g}] s runs past the waveform, "
            f"which spans [{t[0]:.6g}, {t[-1]:.6g}] s"
        )


def _paired_leads(t_ref, v_ref, t_imp, v_imp, start, stop):
    """Reference crossing times in the window and the impulse run's lead at each, in rad."""
    _check_window(t_ref, start, stop, "reference")
    _check_window(t_imp, start, stop, "impulse run")

    # one crossing level for both runs, so a level error cancels
    level = _whole_cycle_level(t_ref, v_ref, start, stop, "reference")
    ref = _window_crossings(t_ref, v_ref, start, stop, level, "reference")
    imp = _window_crossings(t_imp, v_imp, start, stop, level, "impulse run")
    period = (ref[-1] - ref[0]) / (ref.size - 1)

    # pair every reference crossing with its nearest impulse-run crossing
    nearest = np.clip(np.searchsorted(imp, ref), 1, imp.size - 1)
    nearest = np.where(
        np.abs(imp[nearest - 1] - ref) < np.abs(imp[nearest] - ref), nearest - 1, nearest
    )
    lead = ref - imp[nearest]
    paired = np.abs(lead) < 0.5 * period
    if np.count_nonzero(paired) < MIN_CROSSINGS:
        raise IsfError(
            f"only {np.count_nonzero(paired)} crossings pair up in "
            f"[{start:.6g}, {stop:.6g}] s, at least {MIN_CROSSINGS} are needed"
        )
    return ref[paired], 2 * np.pi * lead[paired] / period


def _phase_offset(t_ref, v_ref, t_imp, v_imp, start, stop):
    return float(np.mean(_paired_leads(t_ref, v_ref, t_imp, v_imp, start, stop)[1]))


def settled_offsets(leads, origins, relaxation):
    """The phase each window settles to, where the phase still relaxes as one exponential.

    After an impulse the amplitude relaxes with the oscillator's time constant, and its
    amplitude-to-phase conversion moves the phase along the same exponential. What is left of
    earlier impulses decays with that time constant too, so one fit of a + c exp(-(t - t_k) / tau)
    over each window gives the phase that every impulse up to t_k leaves for good. leads is a
    list of (times, leads), origins the impulse time before each window.
    """
    if not relaxation > 0:
        raise IsfError(f"relaxation time must be positive, got {relaxation!r}")
    settled, residual = [], 0.0
    for (times, lead), origin in zip(leads, origins):
        if times.size < MIN_CROSSINGS:
            raise IsfError(f"{times.size} crossings cannot carry the relaxation fit")
        basis = np.column_stack((np.ones_like(times), np.exp(-(times - origin) / relaxation)))
        coefficients, *_ = np.linalg.lstsq(basis, lead, rcond=None)
        settled.append(coefficients[0])
        residual += float(np.sum((basis @ coefficients - lead) ** 2))
    return np.array(settled), residual


RELAXATION_GRID = np.geomspace(0.02e-9, 20e-9, 151)
RELAXATION_SHARE = 0.5
# a phase that moves by less than 1 urad rms within its windows does not relax
RELAXATION_FLOOR = 1e-6


def relaxation_time(leads, origins, grid=RELAXATION_GRID):
    """The time constant that fits every window best, or None where the phase does not relax.

    The fit must explain at least half of what the windows' plain means leave, and they must
    leave more than RELAXATION_FLOOR; less is taken as crossing noise, and the plain means stand. A best fit at either end of the grid is
    refused, because the grid cannot place it; at the long end as RelaxationTooSlow.
    """
    plain = sum(float(np.sum((lead - np.mean(lead)) ** 2)) for _, lead in leads)
    if plain <= RELAXATION_FLOOR ** 2 * sum(lead.size for _, lead in leads):
        return None
    residuals = np.array([settled_offsets(leads, origins, tau)[1] for tau in grid])
    best = int(np.argmin(residuals))
    if residuals[best] > RELAXATION_SHARE * plain:
        return None
    if best == len(grid) - 1:
        raise RelaxationTooSlow(f"the phase relaxation fits best at the long end of the grid "
                                f"({grid[best]:.3g} s), so no time constant can be read")
    if best == 0:
        raise IsfError(f"the phase relaxation fits best at the short end of the grid "
                       f"({grid[best]:.3g} s), so no time constant can be read")
    return float(grid[best])


def phase_offset(t_ref, v_ref, t_imp, v_imp, start, stop):
    t_ref, v_ref = _trace(t_ref, v_ref, "reference")
    t_imp, v_imp = _trace(t_imp, v_imp, "impulse run")
    return _phase_offset(t_ref, v_ref, t_imp, v_imp, start, stop)


def impulse_phases(t_ref, v_ref, t_impulses):
    t_ref, v_ref = _trace(t_ref, v_ref, "reference")
    t_impulses = np.atleast_1d(np.asarray(t_impulses, dtype=float))
    rough = _crossings(t_ref, v_ref, _time_mean(t_ref, v_ref))

    phases = np.empty(t_impulses.size)
    for k, t_k in enumerate(t_impulses):
        # the level comes from three whole cycles around the impulse
        j = np.searchsorted(rough, t_k, side="right") - 1
        if j < 1 or j + 2 >= rough.size:
            raise IsfError(
                f"impulse at {t_k:.6g} s has fewer than two reference cycles on either side"
            )
        level = _whole_cycle_level(t_ref, v_ref, rough[j - 1], rough[j + 2], "reference")
        t_span, v_span = _span(t_ref, v_ref, rough[j - 1], rough[j + 2])
        local = _crossings(t_span, v_span, level)
        i = np.searchsorted(local, t_k, side="right") - 1
        if i < 0 or i + 1 >= local.size:
            raise IsfError(f"no pair of reference crossings around the impulse at {t_k:.6g} s")
        fraction = (t_k - local[i]) / (local[i + 1] - local[i])
        phases[k] = _wrap(RISING_CROSSING_PHASE + 2 * np.pi * fraction)
    return phases


@dataclass(frozen=True)
class IsfResult:
    times: np.ndarray
    reference_phases: np.ndarray
    phases: np.ndarray
    steps: np.ndarray
    gamma: np.ndarray
    offsets: np.ndarray
    windows: np.ndarray
    relaxation: object = None

    @property
    def order(self):
        return np.argsort(self.phases)

    @property
    def phases_sorted(self):
        return self.phases[self.order]

    @property
    def gamma_sorted(self):
        return self.gamma[self.order]


def impulse_windows(t_impulses, settle, guard, spacing=None):
    t_impulses = np.atleast_1d(np.asarray(t_impulses, dtype=float))
    if t_impulses.ndim != 1 or t_impulses.size == 0:
        raise IsfError("no impulse times")
    if np.any(np.diff(t_impulses) <= 0):
        raise IsfError("impulse times must increase")
    if spacing is None:
        if t_impulses.size < 2:
            raise IsfError("a single impulse needs its spacing given")
        spacing = np.mean(np.diff(t_impulses))
    length = spacing - settle - guard
    if settle < 0 or guard < 0 or length <= 0:
        raise IsfError(
            f"settle {settle:.6g} s and guard {guard:.6g} s leave no window "
            f"in a spacing of {spacing:.6g} s"
        )

    # window k + 1 follows impulse k, window 0 precedes the first
    starts = np.concatenate(([t_impulses[0] - spacing + settle], t_impulses + settle))
    stops = np.concatenate((t_impulses - guard, [t_impulses[-1] + settle + length]))
    if np.any(stops <= starts):
        raise IsfError("impulses too close together for the settle and guard times")
    return np.column_stack((starts, stops))


def extract_isf(t_ref, v_ref, t_imp, v_imp, t_impulses, dq, q_max, settle, guard,
                spacing=None, relaxation=None):
    """ISF samples from the phase offset of the impulse run in the window after each impulse.

    With relaxation given, each window's offset is the phase that it settles to by the fit of
    settled_offsets, "fit" to take the time constant that suits the run best (None in the
    result where the phase does not relax); without it, the mean offset over the window.
    """
    t_ref, v_ref = _trace(t_ref, v_ref, "reference")
    t_imp, v_imp = _trace(t_imp, v_imp, "impulse run")
    if dq == 0:
        raise IsfError("impulse charge dq is zero")
    if not q_max > 0:
        raise IsfError(f"q_max must be positive, got {q_max!r}")
    t_impulses = np.atleast_1d(np.asarray(t_impulses, dtype=float))
    windows = impulse_windows(t_impulses, settle, guard, spacing)

    if relaxation is None:
        offsets = np.array([
            _phase_offset(t_ref, v_ref, t_imp, v_imp, start, stop) for start, stop in windows
        ])
    else:
        # the window ahead of the first impulse has nothing to relax from
        leads = [_paired_leads(t_ref, v_ref, t_imp, v_imp, start, stop) for start, stop in windows]
        if relaxation == "fit":
            relaxation = relaxation_time(leads[1:], t_impulses)
        if relaxation is None:
            settled = [np.mean(lead) for _, lead in leads[1:]]
        else:
            settled, _ = settled_offsets(leads[1:], t_impulses, relaxation)
        offsets = np.concatenate(([np.mean(leads[0][1])], settled))
    steps = np.angle(np.exp(1j * np.diff(offsets)))

    # The impulse run leads the reference by the offset already gathered, so each
    # impulse meets the oscillation that much later in its cycle.
    reference_phases = impulse_phases(t_ref, v_ref, t_impulses)
    phases = _wrap(reference_phases + offsets[:-1])
    return IsfResult(
        relaxation=relaxation,
        times=t_impulses,
        reference_phases=reference_phases,
        phases=phases,
        steps=steps,
        gamma=steps * q_max / dq,
        offsets=offsets,
        windows=windows,
    )


@dataclass(frozen=True)
class IsfFourier:
    dc: float
    cos: np.ndarray
    sin: np.ndarray

    @property
    def harmonics(self):
        return self.cos.size

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        harmonic = np.arange(1, self.harmonics + 1)
        angle = np.multiply.outer(x, harmonic)
        return self.dc + np.cos(angle) @ self.cos + np.sin(angle) @ self.sin

    @property
    def rms(self):
        return float(np.sqrt(self.dc**2 + 0.5 * np.sum(self.cos**2 + self.sin**2)))


def largest_phase_gap(phases):
    ordered = np.sort(_wrap(np.asarray(phases, dtype=float)))
    return float(np.max(np.diff(np.concatenate((ordered, [ordered[0] + 2 * np.pi])))))


def isf_fourier(phases, gamma, harmonics=4):
    """Least-squares fit of the ISF by its first harmonics.

    The number of harmonics is cut to what the samples can carry: at most (K - 1) / 2
    for K samples, and fewer than pi over the largest gap between neighbouring phases,
    because a wider gap lets the higher harmonics swing freely inside it.
    """
    phases = np.asarray(phases, dtype=float).ravel()
    gamma = np.asarray(gamma, dtype=float).ravel()
    if phases.size != gamma.size:
        raise IsfError("phases and gamma differ in length")
    if phases.size < 3:
        raise IsfError(f"{phases.size} samples cannot carry one harmonic, at least 3 are needed")
    gap = largest_phase_gap(phases)
    harmonics = min(harmonics, (phases.size - 1) // 2, int(np.ceil(np.pi / gap)) - 1)
    if harmonics < 1:
        raise IsfError(
            f"phases leave a gap of {gap:.3g} rad in the cycle, "
            "they must spread around it with no gap of pi or more"
        )

    angle = np.multiply.outer(phases, np.arange(1, harmonics + 1))
    basis = np.column_stack((np.ones_like(phases), np.cos(angle), np.sin(angle)))
    coefficients, _, rank, _ = np.linalg.lstsq(basis, gamma, rcond=None)
    if rank < basis.shape[1]:
        raise IsfError(f"phases do not spread enough around the cycle for {harmonics} harmonics")
    return IsfFourier(
        dc=float(coefficients[0]),
        cos=coefficients[1:harmonics + 1],
        sin=coefficients[harmonics + 1:],
    )


def isf_rms(phases, gamma, harmonics=4):
    """Rms over one cycle of the Fourier fit, by Parseval."""
    return isf_fourier(phases, gamma, harmonics).rms


def linearity(step_plus, step_minus, step_double):
    """Relative errors of the -dq step against -step_plus and of the 2 dq step against 2 step_plus."""
    if step_plus == 0:
        raise IsfError("phase step for +dq is zero, linearity is undefined")
    error_minus = abs(step_minus + step_plus) / abs(step_plus)
    error_double = abs(step_double - 2 * step_plus) / abs(2 * step_plus)
    return error_minus, error_double


def check_linearity(step_plus, step_minus, step_double, tolerance):
    error_minus, error_double = linearity(step_plus, step_minus, step_double)
    failures = []
    if error_minus > tolerance:
        failures.append(
            f"-dq gives {step_minus:.4g} rad against {-step_plus:.4g} "
            f"(error {error_minus:.3g})"
        )
    if error_double > tolerance:
        failures.append(
            f"2 dq gives {step_double:.4g} rad against {2 * step_plus:.4g} "
            f"(error {error_double:.3g})"
        )
    if failures:
        raise IsfError(
            f"phase steps are not linear within {tolerance:.3g}: " + "; ".join(failures)
        )
    return error_minus, error_double
