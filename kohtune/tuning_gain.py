"""Large-signal tuning gain, supply pushing and varactor gate-bias noise of the whole macro."""

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy

from kohtune.spice import CORNERS, ROOT, SpiceError, kit_header, run_deck, write_spiceinit

BANDS = (0, 1, 2)
GROUPS = ("top", "high", "middle", "low")
POINTS = 11
TUNE_MARGIN = 0.1
SWEEP_CYCLES = 40
SWEEP_STOP = "12n"
PUSH_CYCLES = 50
PUSH_STOP = "13.5n"
PUSH_STEP = 0.05
RAIL_CEILING = 1.60
OFFSET = 1e6
INJECTION = 5e-9
WORKERS = 4

# the varactor brings its gate and bias nets out to the core, so both views share these names
CORE = "xvco.xcore."
CELLS = ("vco_core", "vco_controls", "vco_buffer", "tank_inductor")
FIXTURES = ("netlist/kohtune_vco.spice", "tb/bench_fixture.sp", "tb/iref_source.sp",
            "tb/divider_input.sp")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class GainError(ValueError):
    pass


class BandGain(NamedTuple):
    peak: float
    average: float
    ratio: float
    steep_vtune: float
    floor: float


# Figure math

def tuning_inputs(vdd, points=POINTS):
    """Evenly spaced tuning inputs from 0.1 V to vdd - 0.1 V."""
    span = vdd - 2 * TUNE_MARGIN
    if points < 2 or not span > 0:
        raise GainError(f"no tuning span at vdd = {vdd} V with {points} points")
    return [TUNE_MARGIN + span * k / (points - 1) for k in range(points)]


def frequency(span, cycles):
    if not span > 0:
        raise GainError(f"{cycles} cycles took {span} s")
    return cycles / span


def step_gains(tune, freq):
    """Large-signal gain of each step of the sweep, in the units of freq per volt."""
    if len(tune) != len(freq) or len(tune) < 2:
        raise GainError(f"{len(tune)} tuning inputs against {len(freq)} frequencies")
    gains = []
    for k in range(len(tune) - 1):
        step = tune[k + 1] - tune[k]
        if not step > 0:
            raise GainError(f"tuning inputs do not rise at point {k + 1}")
        gains.append((freq[k + 1] - freq[k]) / step)
    return gains


def band_gain(tune, freq):
    """Peak and average gain of one band, the midpoint of its steepest step, and its floor.

    The floor is the flattest step's gain over the average, so a curve that goes flat over part
    of the input reads near zero even when its peak stays close to the average.
    """
    gains = step_gains(tune, freq)
    average = (freq[-1] - freq[0]) / (tune[-1] - tune[0])
    if not average > 0:
        raise GainError(f"the band does not rise with vtune ({freq[0]:.6g} to {freq[-1]:.6g})")
    steepest = max(range(len(gains)), key=gains.__getitem__)
    peak = gains[steepest]
    return BandGain(peak, average, peak / average, (tune[steepest] + tune[steepest + 1]) / 2,
                    min(gains) / average)


def push_rails(vdd, step=PUSH_STEP, ceiling=RAIL_CEILING):
    """Lower and upper rail of the pushing pair, kept at or under the ceiling."""
    if vdd + step <= ceiling + 1e-9:
        return vdd, vdd + step
    return vdd - step, vdd


def pushing(f_lower_rail, f_upper_rail, step=PUSH_STEP):
    return abs(f_upper_rail - f_lower_rail) / step


def gate_gains(f_base, v_base, moved):
    """Large-signal gain of each gate group (Hz/V) from steady runs with one bias moved at a time.

    A current into one group's filter moves its tap most, but the string shares it, so every tap
    moves a little. Each run gives f - f_base = sum over groups of gain * (v - v_base), and the
    runs together are solved for the gains.
    """
    groups = list(v_base)
    shifts = numpy.array([[run[1][group] - v_base[group] for group in groups] for run in moved])
    changes = numpy.array([run[0] - f_base for run in moved])
    if shifts.shape != (len(groups), len(groups)):
        raise GainError(f"{len(moved)} moved runs for {len(groups)} gate groups")
    if not all(abs(shifts[index, index]) > 1e-4 for index in range(len(groups))):
        raise GainError("an injected current moved its own gate bias by less than 0.1 mV")
    if numpy.linalg.cond(shifts) > 1e3:
        raise GainError("the moved runs do not separate the gate groups")
    return dict(zip(groups, numpy.linalg.solve(shifts, changes)))


def phase_noise_dbc_hz(density, offset=OFFSET):
    """Phase noise at the offset from a one-sided frequency-noise density in Hz/rtHz."""
    if not density > 0:
        raise GainError(f"no phase noise from a frequency-noise density of {density} Hz/rtHz")
    return 10 * math.log10(density ** 2 / (2 * offset ** 2))


def worst_band(values, worst=max):
    """Worse of the bands: the larger for every figure here but the gain floor."""
    if not values:
        raise GainError("no band to choose from")
    return worst(values.values())


def read_values(text, names, source="ngspice output"):
    """The named 'name = number' lines, each printed exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise GainError(f"{source}: {name} is printed more than once")
        try:
            number = float(value)
        except ValueError:
            raise GainError(f"{source}: {name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise GainError(f"{source}: {name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise GainError(f"{source}: no value for {', '.join(missing)}")
    return found


NOISE_SOURCE = re.compile(r"^\s*onoise_n\.(\S+)\s*=\s*(\S+)\s*$")


def resistor_noise(text, source="noise run"):
    """The noise of each poly resistor (the kit's rppd and rhigh, whose body is nr1)."""
    found = {}
    for line in text.splitlines():
        match = NOISE_SOURCE.match(line)
        if match and match.group(1).endswith(".nr1"):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise GainError(f"{source}: {line.strip()!r} is not a number") from None
    return found


def check_resistor_noise(found, expected, source="noise run"):
    """Every feed and filter resistor must make noise, or .noise has silenced the poly."""
    loud = [name for name, value in found.items() if value > 0]
    if len(loud) < expected:
        raise GainError(f"{source}: only {len(loud)} poly resistors add noise, "
                        f"the varactor alone has {expected}")


# Decks

def deck(title, includes, rail, band, vtune, control, extra=()):
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        f".param rail = {rail:.6g}",
        "",
        "* analog rail for the macro, bias generator and load, logic rail for the drivers",
        "VDD vdd 0 {rail}",
        "VBIAS vbias 0 {rail}",
        "VLOAD vload 0 {rail}",
        "VDDD vddd 0 {vddd}",
        "VDRV vdrv 0 {vddd}",
        "",
        "* controls through the fixture's drivers and loop filter, enabled from the start",
        "VENSRC en_src 0 {vddd}",
        "XENDRV en_src en vdrv 0 logic_driver",
        f"VBAND0SRC band0_src 0 {{{band % 2} * vddd}}",
        f"VBAND1SRC band1_src 0 {{{band // 2} * vddd}}",
        "XBAND0DRV band0_src band0 vdrv 0 logic_driver",
        "XBAND1DRV band1_src band1 vdrv 0 logic_driver",
        f"VTUNESRC vtune_src 0 dc {vtune:.12g}" + (" ac 1" if "noise" in " ".join(control) else ""),
        "XFILTER vtune_src vtune 0 loop_filter",
        "XIREF iref_gen vbias 0 iref_source",
        "VIREF iref_gen iref 0",
        "",
        "XVCO vdd 0 vddd en band0 band1 vtune iref outp outn kohtune_vco",
        "XDIV outp outn vload 0 divider_input",
        "",
    ]
    lines += list(extra)
    if "noise" in " ".join(control):
        # KLU has no .noise
        lines += ["", ".options method=gear reltol=1e-4 sparse"]
    else:
        lines += [
            "* the differential start of tb/tuning_point.sp",
            ".ic v(xvco.tankp)={rail - 0.05} v(xvco.tankn)={rail - 0.25}",
            ".options method=gear reltol=1e-4",
        ]
    return "\n".join(lines + [""] + control + [".end", ""])


def injection(group, current=INJECTION):
    """A small DC current into one group's filtered bias, which moves it by tens of mV."""
    return [f"* {group} group bias moved by a small current",
            f"IINJECT 0 {CORE}quiet_{group} dc {current:g}", ""]


def frequency_noise(gains):
    """Each gate moves only its own side, so it carries half its group's gain."""
    lines = ["* frequency noise: every gate weighted by half its group's gain (Hz/V)"]
    node = "0"
    for group in GROUPS:
        for side in ("p", "n"):
            upper = f"fsum_{side}_{group}"
            lines.append(f"E{side}_{group} {upper} {node} {CORE}gate{side}_{group} 0 "
                         f"{gains[group] / 2:.9g}")
            node = upper
    lines += [f"RFSUM {node} 0 1meg", ""]
    return lines, node


def transient_control(cycles, stop, biases=False):
    lines = [".control"]
    if biases:
        lines += ["op"]
        lines += [f"let bias_{group} = v({CORE}quiet_{group})" for group in GROUPS]
        lines += ["print " + " ".join(f"bias_{group}" for group in GROUPS)]
    lines += [
        "save v(outp) v(outn)",
        f"tran 1p {stop} 0 1p",
        "let vout = v(outp) - v(outn)",
        f"meas tran span trig vout val=0 rise=1 td=7n targ vout val=0 rise={cycles + 1} td=7n",
        "let span_s = span",
        "print span_s",
        ".endc",
    ]
    return lines


def noise_control(node):
    return [
        ".control",
        f"noise v({node}) vtunesrc lin 1 {OFFSET:g} {OFFSET:g} 1",
        "let frequency_noise = onoise_spectrum",
        "print all",
        ".endc",
    ]


# Runs

def snapshot(folder, sources):
    """Copy the sources under folder and return a short hash of their contents.

    The netlists are edited while long sweeps run, so every run of one call reads these copies
    rather than the work tree, and the hash names the version that was simulated.
    """
    digest = hashlib.sha1()
    for relative in sorted(sources):
        target = folder / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / relative, target)
        digest.update(relative.encode() + b"\0" + target.read_bytes())
    return digest.hexdigest()[:10]


def schematic_sources():
    """Every netlist, because the leaves include their blocks by relative path."""
    netlists = [str(path.relative_to(ROOT)) for path in (ROOT / "netlist").glob("*.spice")]
    return sorted(set(netlists) | set(FIXTURES))


def submit(pool, folder, name, text):
    return name, pool.submit(run_deck, folder, name, text, None)


def collect(job, names):
    name, future = job
    return read_values(future.result(), names, f"{name}.sp")


def sweep_jobs(pool, folder, includes, vdd):
    tune = tuning_inputs(vdd)
    control = transient_control(SWEEP_CYCLES, SWEEP_STOP)
    jobs = {}
    for band in BANDS:
        for index, vtune in enumerate(tune):
            name = f"sweep_b{band}_{index:02d}"
            title = f"Kohtune tuning gain sweep, band {band}, vtune {vtune:.3f} V"
            jobs[band, index] = submit(pool, folder, name,
                                       deck(title, includes, vdd, band, vtune, control))
    return tune, jobs


def sweep_frequencies(tune, jobs):
    return {band: [frequency(collect(jobs[band, index], ["span_s"])["span_s"], SWEEP_CYCLES)
                   for index in range(len(tune))] for band in BANDS}


def measure(folder, includes, vdd, pool):
    """Every figure of one corner, in the order they are printed."""
    tune, jobs = sweep_jobs(pool, folder, includes, vdd)
    freq = sweep_frequencies(tune, jobs)
    gains = {band: band_gain(tune, freq[band]) for band in BANDS}

    rails = push_rails(vdd)
    biases = [f"bias_{group}" for group in GROUPS]
    push = {}
    moved = {}
    for band in BANDS:
        vtune = gains[band].steep_vtune
        control = transient_control(PUSH_CYCLES, PUSH_STOP, biases=True)
        moved[band] = {
            group: submit(pool, folder, f"gain_b{band}_{group or 'base'}",
                          deck(f"Kohtune gate gain, band {band}, vtune {vtune:.3f} V, "
                               f"{group or 'no'} group moved", includes, vdd, band, vtune,
                               control, injection(group) if group else ()))
            for group in (None, *GROUPS)
        }
        # The gain's base run is the steady run at the corner's own rail, so only the other
        # rail of the pair has a run of its own.
        control = transient_control(PUSH_CYCLES, PUSH_STOP)
        push[band] = [
            moved[band][None] if math.isclose(rail, vdd, abs_tol=1e-9) else
            submit(pool, folder, f"push_b{band}_{rail * 1000:.0f}mv",
                   deck(f"Kohtune supply pushing, band {band}, rail {rail:.3f} V, "
                        f"vtune {vtune:.3f} V", includes, rail, band, vtune, control))
            for rail in rails
        ]

    figures = {}
    for band in BANDS:
        for index, value in enumerate(freq[band]):
            figures[f"f_b{band}_{index:02d}"] = value / 1e9
    for key, field, scale in (("gain_peak_ghz_v", "peak", 1e-9),
                              ("gain_average_ghz_v", "average", 1e-9),
                              ("gain_ratio", "ratio", 1),
                              ("gain_floor", "floor", 1)):
        for band in BANDS:
            figures[f"{key}_b{band}"] = getattr(gains[band], field) * scale
    figures["gain_ratio"] = worst_band({band: gains[band].ratio for band in BANDS})
    figures["gain_floor"] = worst_band({band: gains[band].floor for band in BANDS}, min)
    for band in BANDS:
        figures[f"steep_vtune_v_b{band}"] = gains[band].steep_vtune

    pushes = {}
    for band in BANDS:
        lower, upper = (frequency(collect(job, ["span_s"])["span_s"], PUSH_CYCLES)
                        for job in push[band])
        pushes[band] = pushing(lower, upper) / 1e6
        figures[f"pushing_mhz_v_b{band}"] = pushes[band]
    figures["pushing_mhz_v"] = worst_band(pushes)

    noise = {}
    for band in BANDS:
        base = collect(moved[band][None], ["span_s", *biases])
        runs = []
        for group in GROUPS:
            values = collect(moved[band][group], ["span_s", *biases])
            runs.append((frequency(values["span_s"], PUSH_CYCLES),
                         {name: values[f"bias_{name}"] for name in GROUPS}))
        group_gains = gate_gains(frequency(base["span_s"], PUSH_CYCLES),
                                 {name: base[f"bias_{name}"] for name in GROUPS}, runs)
        for group in GROUPS:
            figures[f"gate_gain_ghz_v_{group}_b{band}"] = group_gains[group] / 1e9
        extra, node = frequency_noise(group_gains)
        noise[band] = submit(pool, folder, f"noise_b{band}",
                             deck(f"Kohtune gate-bias noise, band {band}, "
                                  f"vtune {gains[band].steep_vtune:.3f} V",
                                  includes, vdd, band, gains[band].steep_vtune,
                                  noise_control(node), extra))

    phase = {}
    for band in BANDS:
        name, future = noise[band]
        text = future.result()
        density = read_values(text, ["frequency_noise"], f"{name}.sp")["frequency_noise"]
        check_resistor_noise(resistor_noise(text, f"{name}.sp"), 3 * len(GROUPS), f"{name}.sp")
        figures[f"frequency_noise_hz_b{band}"] = density
        phase[band] = phase_noise_dbc_hz(density)
        figures[f"bias_noise_dbc_hz_b{band}"] = phase[band]
    figures["bias_noise_dbc_hz"] = worst_band(phase)
    return figures


def run_pool(work):
    """Run work(pool) on WORKERS threads, and drop queued runs once one has failed."""
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        return work(pool)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


# Entry points

def signoff_bench():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise GainError(f"{missing.args[0]} is not set: run under signoff, "
                        "or give --corner or --curve") from None
    except ValueError:
        raise GainError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    snapshot(folder / "source", FIXTURES)
    includes = [header, netlist, *(folder / "source" / path for path in FIXTURES)]
    write_spiceinit(folder)
    return run_pool(lambda pool: measure(folder, includes, vdd, pool))


def corner_setup(folder, corner, source, core=None):
    """Own header and the copied netlists for a run outside signoff, the core extracted if given."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit_header(corner))
    write_spiceinit(folder)
    cells = [source / "netlist" / f"{cell}.spice" for cell in CELLS]
    if core is not None:
        cells[CELLS.index("vco_core")] = core
    return [header, *cells, *(source / path for path in FIXTURES)], CORNERS[corner]["vdd"]


def corner_bench(corner, work):
    source = work / "source"
    snapshot(source, schematic_sources())
    folder = work / corner
    includes, vdd = corner_setup(folder, corner, source)
    return run_pool(lambda pool: measure(folder, includes, vdd, pool))


def netlist_revision():
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--",
                                  "netlist", "tb"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
    return f"at commit {commit}" + (" with local changes in netlist/ or tb/" if changes else "")


def curve_table(curves, revision, view):
    lines = [
        "# generated by make tuning-curve (python3 -m kohtune.tuning_gain --curve) from "
        f"{view} {revision}, models from kohtune.spice.kit_header",
        f"# steady frequency over {SWEEP_CYCLES} cycles from 7 ns with a fixed 1 ps step and "
        "the differential start of tb/tuning_point.sp",
    ]
    for corner, (tune, freq) in curves.items():
        settings = CORNERS[corner]
        gains = {band: band_gain(tune, freq[band]) for band in BANDS}
        lines += ["", f"corner {corner}, vdd {settings['vdd']:.2f} V, {settings['temp']} C",
                  "vtune_v  " + "  ".join(f"f_b{band}_ghz" for band in BANDS)]
        for index, vtune in enumerate(tune):
            lines.append(f"{vtune:7.3f}  " + "  ".join(f"{freq[band][index] / 1e9:8.4f}"
                                                     for band in BANDS))
        for label, field, scale in (("gain_peak_ghz_v", "peak", 1e-9),
                                    ("gain_average_ghz_v", "average", 1e-9),
                                    ("gain_ratio", "ratio", 1),
                                    ("gain_floor", "floor", 1)):
            lines.append(f"{label}  " + "  ".join(f"{getattr(gains[band], field) * scale:.3f}"
                                                  for band in BANDS))
    return "\n".join(lines) + "\n"


def curve_plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colors = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}
    styles = ("-", "--", ":")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, (tune, freq) in curves.items():
        for band in BANDS:
            axes.plot(tune, [value / 1e9 for value in freq[band]], marker="o", markersize=3,
                      color=colors.get(corner), linestyle=styles[band % len(styles)],
                      label=f"{corner}, band {band}")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small", ncol=3, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def tuning_curves(corners, work, out, extracted=None):
    source = work / "source"
    revision = netlist_revision()
    sources = schematic_sources()
    core = None
    view = "the schematic netlists in netlist/"
    if extracted is not None:
        relative = str(Path(extracted).resolve().relative_to(ROOT))
        sources.append(relative)
        core = source / relative
        view = f"the extracted core ({relative}, made by make extracted) and the other schematics"
    revision += f", content hash {snapshot(source, sources)}"

    def sweep_all(pool):
        started = {}
        for corner in corners:
            includes, vdd = corner_setup(work / corner, corner, source, core)
            started[corner] = sweep_jobs(pool, work / corner, includes, vdd)
        return {corner: (tune, sweep_frequencies(tune, jobs))
                for corner, (tune, jobs) in started.items()}

    curves = run_pool(sweep_all)
    out.mkdir(parents=True, exist_ok=True)
    table = curve_table(curves, revision, view)
    (out / "tuning_curve.txt").write_text(table)
    curve_plot(curves, out / "tuning_curve.png")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--corner", choices=list(CORNERS),
                      help="the whole bench at one corner on the schematic, outside signoff")
    mode.add_argument("--curve", action="store_true",
                      help="tuning curves at tt, ss and ff on the schematic, for the docs")
    parser.add_argument("--extracted", help="with --curve: the core's extracted netlist")
    parser.add_argument("--work", default="build/tuning_gain")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    try:
        if args.curve:
            print(tuning_curves(("tt", "ss", "ff"), ROOT / args.work, ROOT / args.out,
                                args.extracted), end="")
            return 0
        figures = corner_bench(args.corner, ROOT / args.work) if args.corner else signoff_bench()
    except (SpiceError, GainError) as error:
        print(f"tuning_gain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
