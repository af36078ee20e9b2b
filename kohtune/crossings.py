"""Macro benches at the corner crossings, run with signoff sim and tabled in doc/crossings.txt."""

import argparse
import itertools
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/kohtune_crossings.toml"
SIGNOFF_CONFIG = "signoff/kohtune.toml"

# conditions of each bench, as signoff sim --at options
BENCHES = {
    "startup": {"band": ["0", "1", "2"], "tune": ["0", "1"]},
    "function": {"band": ["0", "1", "2"], "tune_mid": ["0", "1"]},
    "tuning": {},
    "pair": {},
    "mirror": {},
    "varactor": {},
}

FIGURES = re.compile(r"^\w+=\S+(, \w+=\S+)*( and \d+ more)?$")


class CrossingError(RuntimeError):
    pass


def same_benches(config, reference):
    """The crossings of the configuration, once its [library] and benches match the reference."""
    ours, theirs = (tomllib.loads(Path(path).read_text()) for path in (config, reference))
    for key in ("library", "cell", "bench"):
        if ours.get(key) != theirs.get(key):
            raise CrossingError(f"{config}: [{key}] differs from {reference}, copy it over")
    return [corner["name"] for corner in ours.get("corner", [])]


def as_printed(value):
    try:
        return str(float(value))
    except ValueError:
        return value


def points(conditions):
    """Each combination of the conditions, written as signoff sim writes it after the corner."""
    names = sorted(conditions)
    combinations = itertools.product(*(conditions[name] for name in names))
    return [" ".join(f"{name}={as_printed(value)}" for name, value in zip(names, values))
            for values in combinations]


def read_summaries(bench, output):
    """{(corner, point): ({figure: text}, fault)} from the line that signoff sim prints per run."""
    found = {}
    for line in output.split("\n"):
        match = re.match(rf"^{re.escape(bench)} (\S+)((?: \w+=\S+)*): (.*)$", line)
        if not match:
            continue
        key, summary = (match[1], match[2].strip()), match[3].strip()
        if FIGURES.match(summary):
            words = re.sub(r" and \d+ more$", "", summary).split(", ")
            found[key] = (dict(word.split("=", 1) for word in words), "")
        else:
            found[key] = ({}, summary)
    return found


def table(conditions, corners, found):
    """Figures down and crossings across, a row per figure and point, then the failures."""
    wanted = points(conditions)
    figures = list(dict.fromkeys(name for point in wanted for corner in corners
                                 for name in found.get((corner, point), ({}, ""))[0]))
    point_column = ["point"] if conditions else []
    rows = [["figure", *point_column, *corners]]
    for name in figures:
        for point in wanted:
            cells = []
            for corner in corners:
                values, fault = found.get((corner, point), (None, ""))
                if values is None:
                    cells.append("missing")
                else:
                    cells.append("failed" if fault else values.get(name, "not printed"))
            rows.append([name, *([point] if conditions else []), *cells])
    if not figures:
        rows.append(["(none)", *([""] if conditions else []), *("" for _ in corners)])
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in rows]
    for corner, point in itertools.product(corners, wanted):
        values, fault = found.get((corner, point), (None, ""))
        where = f"{corner} {point}".strip()
        if values is None:
            lines.append(f"missing: {where} printed nothing")
        elif fault:
            lines.append(f"failed: {where}: {fault}")
    return lines


def run_bench(bench, conditions, corners, config, cores, build):
    command = ["signoff", "sim", "-j", str(cores), config, bench, "--corner", ",".join(corners),
               "--out", str(Path(build, bench))]
    for name, values in conditions.items():
        command += ["--at", f"{name}={','.join(values)}"]
    if bench == "startup":
        command += ["--samples", "0"]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    seconds = time.monotonic() - start
    Path(build).mkdir(parents=True, exist_ok=True)
    Path(build, f"{bench}.out").write_text(done.stdout)
    return command, done, seconds


def commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout

    head = git("rev-parse", "--short", "HEAD").strip() or "unknown"
    return head + (", with uncommitted changes" if git("status", "--porcelain").strip() else "")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m kohtune.crossings", description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corner", help="crossings, with commas between them (default: all)")
    parser.add_argument("--bench", action="append", choices=list(BENCHES),
                        help="benches to run (default: all)")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUES",
                        help="conditions in place of the bench's own")
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--build", default="build/crossings")
    parser.add_argument("--out", default="doc/crossings.txt")
    args = parser.parse_args(argv)

    lines = [f"python3 -m kohtune.crossings {' '.join(argv)}".rstrip() + f" on commit {commit()}",
             "",
             "A cell reads 'none' where a measure failed, 'failed' where the run failed, 'missing'",
             "where signoff printed nothing for the run, and 'not printed' where the run printed",
             "other figures but not this one.",
             ""]
    failed = []
    try:
        corners = same_benches(ROOT / args.config, ROOT / SIGNOFF_CONFIG)
        if args.corner:
            unknown = [name for name in args.corner.split(",") if name not in corners]
            if unknown:
                raise CrossingError(f"{args.config} has no corner {', '.join(unknown)}")
            corners = args.corner.split(",")
        for bench in args.bench or BENCHES:
            conditions = dict(BENCHES[bench])
            for option in args.at:
                name, values = option.split("=", 1)
                conditions[name] = values.split(",")
            command, done, seconds = run_bench(bench, conditions, corners, args.config, args.cores,
                                               args.build)
            found = read_summaries(bench, done.stdout)
            lines += [f"{bench}: {' '.join(command)} ({seconds:.0f} s, exit {done.returncode})", ""]
            lines += table(conditions, corners, found)
            lost = [key for key in itertools.product(corners, points(conditions))
                    if key not in found or found[key][1]]
            if done.returncode != 0 or lost:
                failed.append(bench)
                tail = [line for line in done.stdout.split("\n") if line.strip()][-3:]
                if done.returncode != 0 and not lost or not found:
                    lines += [f"failed: signoff sim exited with {done.returncode}, ending:",
                              *(f"  {line}" for line in tail)]
            lines.append("")
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        failed.append("setup")
        lines += [f"failed: {error}", ""]
    finally:
        out = Path(ROOT, args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(lines).rstrip() + "\n")

    if failed:
        print(f"crossings: failures in {', '.join(failed)}, see {args.out}", file=sys.stderr)
        return 1
    print(f"crossings: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
