"""Impulse runs of the oscillator in ngspice and the ISF extracted from them."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kohtune import isf
from kohtune.spice import ROOT, SpiceError, figures, kit_header, run_deck
from kohtune.waveform import read_wrdata

DIFFERENTIAL_INDUCTANCE = 0.290e-9
PULSE_WIDTH = 2e-12
MAX_STEP = 0.2e-12
START = 8e-9
CHARGE_SHARE = 0.01
SPACING_TARGET = 2.0e-9
SETTLE = 1.2e-9
GUARD = 0.1e-9
LINEARITY_TOLERANCE = 0.10
BANDS = (0, 1, 2)
LINEARITY_BAND = 1
WORKERS = 4

ASSEMBLY = """\
.include netlist/vco_core.spice
.include netlist/vco_controls.spice
.include netlist/tank_inductor.spice
.include netlist/vco_buffer.spice
.include netlist/kohtune_vco.spice
.include tb/bench_fixture.sp
.include tb/iref_source.sp
.include tb/divider_input.sp

VDD vdd 0 {{vdd}}
VDDD vddd 0 {{vddd}}
VBIAS vbias 0 {{vdd}}
VLOAD vload 0 {{vdd}}
XIREF iref vbias 0 iref_source
VEN en 0 {{vddd}}
VBAND0 band0 0 {band0_level}
VBAND1 band1 0 {band1_level}
VTUNESRC vtune_src 0 {{0.1 + 0.5 * (vdd - 0.2)}}
XFILTER vtune_src vtune 0 loop_filter

XVCO vdd 0 vddd en band0 band1 vtune iref outp outn kohtune_vco
XDIV outp outn vload 0 divider_input

* differential charge into the tank's p side, out of its n side
IIMP xvco.tankn xvco.tankp pwl({pwl})

.ic v(xvco.tankp)={{vdd - 0.05}} v(xvco.tankn)={{vdd - 0.25}}
.options method=gear reltol=1e-4
"""


# Every pulse corner sits on a grid of 2^-44 s, so that it either meets a breakpoint of the
# coil's noise source (2^-37 s apart) exactly or stays clear of it. Two breakpoints a rounding
# error apart stopped the transient with "timestep too small".
GRID = 2.0 ** -44


def on_grid(time):
    return round(time / GRID) * GRID


def pulse_train(times, charges):
    """PWL points of 2 ps rectangular current pulses carrying the given charges."""
    points = [(0.0, 0.0)]
    edge = 2 * GRID
    width = on_grid(PULSE_WIDTH)
    for time, charge in zip(times, charges):
        start = on_grid(time)
        # the two ramps add half an edge each, so the trapezoid carries exactly the charge
        current = charge / (width + edge)
        points += [
            (start - edge, 0.0), (start, current),
            (start + width, current), (start + width + edge, 0.0),
        ]
    return " ".join(f"{float(t)!r} {float(i)!r}" for t, i in points)


def pulse_centroids(times):
    """Charge centroid of each pulse of pulse_train, which is the time the ISF is read at.

    Reading at the pulse's start instead puts 1 ps of a 2 ps pulse, 0.066 rad at 10.5 GHz,
    into every phase.
    """
    width = on_grid(PULSE_WIDTH)
    return np.array([on_grid(time) + width / 2 for time in np.atleast_1d(times)])


def deck(title, header, band, times, charges, stop, wrdata=None):
    stop = on_grid(stop)
    body = ASSEMBLY.format(band0_level=f"{{{band % 2} * vddd}}", band1_level=f"{{{band // 2} * vddd}}", pwl=pulse_train(times, charges))
    control = [".control", "save v(xvco.tankp) v(xvco.tankn)",
               f"tran {MAX_STEP:.3e} {stop!r} 0 {MAX_STEP:.3e}",
               "let vd = v(xvco.tankp) - v(xvco.tankn)"]
    if wrdata:
        control += ["set wr_singlescale", "set wr_vecnames", f"wrdata {wrdata} vd"]
    else:
        window = f"from={stop - 2e-9:.6e} to={stop:.6e}"
        control += [
            f"meas tran vd_max max vd {window}",
            f"meas tran vd_min min vd {window}",
            f"meas tran period trig vd val=0 rise=1 td={stop - 2e-9:.6e} "
            f"targ vd val=0 rise=11 td={stop - 2e-9:.6e}",
            "meas tran last_rise when vd=0 rise=last",
            "let amplitude_v = (vd_max - vd_min) / 4",
            "let period_s = period / 10",
            'echo "amplitude_v = $&amplitude_v"',
            'echo "period_s = $&period_s"',
            'echo "last_rise_s = $&last_rise"',
        ]
    control += [".endc", ".end"]
    return f"{title}\n{header}{body}" + "\n".join(control) + "\n"


def settle_run(folder, header, band):
    """Per-side amplitude, period and last rising crossing of the undisturbed oscillator."""
    text = deck(f"Kohtune ISF settling, band {band}", header, band, [], [], START)
    values = figures(run_deck(folder, f"settle_band{band}", text, None))
    for name in ("amplitude_v", "period_s", "last_rise_s"):
        if name not in values:
            raise SpiceError(f"settling run of band {band} printed no {name}")
    return values["amplitude_v"], values["period_s"], values["last_rise_s"]


def run_pair(pool, folder, header, band, name, times, charges, stop):
    """Impulse run and its reference with the same pulse sources at zero amplitude, side by side
    on the pool."""
    jobs = {
        "reference": deck(f"Kohtune ISF reference, {name}", header, band, times,
                          [0.0] * len(times), stop, wrdata=f"{name}_reference.dat"),
        "impulse": deck(f"Kohtune ISF impulses, {name}", header, band, times, charges,
                        stop, wrdata=f"{name}_impulse.dat"),
    }
    done = {kind: pool.submit(run_deck, folder, f"{name}_{kind}", text, None)
            for kind, text in jobs.items()}
    for future in done.values():
        future.result()
    reference = read_wrdata(Path(folder) / f"{name}_reference.dat", required=("vd",))
    impulse = read_wrdata(Path(folder) / f"{name}_impulse.dat", required=("vd",))
    return reference, impulse


def tank_capacitance(period):
    """Capacitance per side that resonates with the coil's differential inductance."""
    return period ** 2 / ((2 * math.pi) ** 2 * DIFFERENTIAL_INDUCTANCE)


def band_isf(pool, folder, header, band, phases, settled):
    amplitude, period, _ = settled
    frequency = 1 / period
    capacitance = tank_capacitance(period)
    q_max = capacitance * amplitude
    dq = CHARGE_SHARE * q_max

    # a whole number of periods plus 1/phases of one, so the impulses walk the cycle
    spacing = round(SPACING_TARGET / period) * period + period / phases
    times = START + spacing * np.arange(1, phases + 1)
    stop = times[-1] + spacing
    reference, impulse = run_pair(pool, folder, header, band, f"band{band}", times,
                                  [dq] * phases, stop)
    result = isf.extract_isf(reference.scale, reference["vd"], impulse.scale, impulse["vd"],
                             pulse_centroids(times), dq, q_max, SETTLE, GUARD, spacing=spacing)
    return dict(band=band, frequency=frequency, amplitude=amplitude, capacitance=capacitance,
                q_max=q_max, dq=dq, result=result)


def linearity_run(pool, folder, header, band, at_phase, settled):
    """+dq, -dq and 2 dq at one phase of the cycle, in one run against its reference."""
    amplitude, period, last_rise = settled
    capacitance = tank_capacitance(period)
    dq = CHARGE_SHARE * capacitance * amplitude
    spacing = round(SPACING_TARGET / period) * period

    # the run matches the settling run up to its first pulse, so its crossings carry over
    delay = (at_phase - 1.5 * math.pi) % (2 * math.pi) / (2 * math.pi) * period
    first = last_rise + round(spacing / period) * period + delay
    times = first + spacing * np.arange(3)
    stop = times[-1] + spacing
    reference, impulse = run_pair(pool, folder, header, band, "linearity", times,
                                  [dq, -dq, 2 * dq], stop)
    result = isf.extract_isf(reference.scale, reference["vd"], impulse.scale, impulse["vd"],
                             pulse_centroids(times), dq, capacitance * amplitude, SETTLE, GUARD,
                             spacing=spacing)
    return result


def plot(bands, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    x = np.linspace(0, 2 * np.pi, 200)
    axes.plot(x, -np.sin(x) / 2, color="0.6", label="ideal tank, -sin(x)/N")
    for entry, marker in zip(bands, "os^"):
        result = entry["result"]
        axes.plot(result.phases_sorted, result.gamma_sorted / 2, marker, label=f"band {entry['band']}")
    axes.set_xlabel("phase x from the positive peak of the tank voltage (rad)")
    axes.set_ylabel("ISF per tank half, N = 2")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--phases", type=int, default=16)
    parser.add_argument("--out", default="doc")
    parser.add_argument("--work", default="build/isf")
    args = parser.parse_args(argv)

    header = kit_header("tt")
    work = ROOT / args.work / f"phases{args.phases}"
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    # The bands' own threads only wait on their pairs, which share the pool of ngspice runs.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool, \
            ThreadPoolExecutor(max_workers=len(BANDS) + 1) as bands_pool:
        settling = {band: pool.submit(settle_run, work / f"band{band}", header, band)
                    for band in BANDS}
        settled = {band: future.result() for band, future in settling.items()}
        futures = [bands_pool.submit(band_isf, pool, work / f"band{band}", header, band,
                                     args.phases, settled[band]) for band in BANDS]
        linear = bands_pool.submit(linearity_run, pool, work / "linearity", header,
                                   LINEARITY_BAND, 0.5 * math.pi, settled[LINEARITY_BAND])
        bands = [future.result() for future in futures]
        linear_result = linear.result()

    lines = [f"# generated by make isf (kohtune.isf_run, {args.phases} phases a band), "
             "schematic at tt, impulses on the tank"]
    lines.append("band  f_ghz  amplitude_v  c_side_pf  dq_fc  isf_rms  isf_rms_per_half  "
                 "ideal_per_half")
    for entry in bands:
        result = entry["result"]
        rms = isf.isf_rms(result.phases, result.gamma)
        lines.append(
            f"{entry['band']}  {entry['frequency'] / 1e9:.3f}  {entry['amplitude']:.3f}  "
            f"{entry['capacitance'] * 1e12:.3f}  {entry['dq'] * 1e15:.2f}  {rms:.3f}  "
            f"{rms / 2:.3f}  {1 / (2 * math.sqrt(2)):.3f}"
        )
    error_minus, error_double = isf.linearity(*linear_result.steps)
    lines.append(
        f"linearity at x = {linear_result.phases[0]:.2f} rad, band {LINEARITY_BAND}: steps "
        + ", ".join(f"{step:.4e}" for step in linear_result.steps)
        + f" rad for +dq, -dq, 2 dq; errors {error_minus:.3f} and {error_double:.3f}"
    )
    lines.append("band  phase_rad  gamma")
    for entry in bands:
        result = entry["result"]
        for phase, gamma in zip(result.phases_sorted, result.gamma_sorted):
            lines.append(f"{entry['band']}  {phase:.4f}  {gamma:.4f}")
    summary = "\n".join(lines) + "\n"
    (out / f"isf_tt_{args.phases}.txt").write_text(summary)
    plot(bands, out / f"isf_tt_{args.phases}.png")
    print(summary)

    isf.check_linearity(*linear_result.steps, LINEARITY_TOLERANCE)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, isf.IsfError, ValueError) as error:
        print(f"isf_run: {error}", file=sys.stderr)
        sys.exit(1)
