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
    "startup": {"band": ["0", "1"], "tune": ["0", "1"]},
    "function": {"band": ["0", "1"]},
    "tuning": {},
}

FIGURES = re.compile(r"^\w+=\S+(, \w+=\S+)*( and \d+ more)?$")


class CrossingError(RuntimeError):
    pass


def same_benches(config, reference):
    """Fail unless the two configurations have the same [library] and [[bench]] entries."""
    ours, theirs = (tomllib.loads(Path(path).read_text()) for path in (config, reference))
    for key in ("library", "bench"):
        if ours.get(key) != theirs.get(key):
            raise CrossingError(f"{config}: [{key}] differs from {reference}; copy it over")
    return [corner["name"] for corner in ours.get("corner", [])]


def as_signoff_prints(value):
    try:
        return str(float(value))
    except ValueError:
        return value


def points(conditions):
    """Every combination of the conditions, as the text that signoff sim puts after the corner name."""
    names = sorted(conditions)
    return [" ".join(f"{name}={as_signoff_prints(value)}" for name, value in zip(names, values))
            for values in itertools.product(*(conditions[name] for name in names))]


def read_summaries(bench, output):
    """{(corner, point): ({figure: text}, fault)} from the lines that signoff sim prints for each run."""
    found = {}
    for line in output.split("\n"):
        match = re.match(rf"^{re.escape(bench)} (\S+)((?: \w+=\S+)*): (.*)$", line)
        if not match:
            continue
        corner, point, summary = match[1], match[2].strip(), match[3].strip()
        if FIGURES.match(summary):
            found[(corner, point)] = (dict(word.split("=", 1) for word in re.sub(r" and \d+ more$", "", summary).split(", ")), "")
        else:
            found[(corner, point)] = ({}, summary)
    return found


def table(bench, conditions, corners, found):
    """Figures down, crossings across, a block of rows for each point, and the faults below."""
    wanted = points(conditions)
    figures = list(dict.fromkeys(name for point in wanted for corner in corners
                                 for name in found.get((corner, point), ({}, ""))[0]))
    rows = [["figure", *(["point"] if conditions else []), *corners]]
    for name in figures:
        for point in wanted:
            cells = []
            for corner in corners:
                values, fault = found.get((corner, point), (None, ""))
                cells.append("missing" if values is None else "failed" if fault else values.get(name, "not printed"))
            rows.append([name, *([point] if conditions else []), *cells])
    if not figures:
        rows.append(["(no figures)", *([""] if conditions else []), *("" for _ in corners)])
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    for corner in corners:
        for point in wanted:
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
    command += [option for name, values in conditions.items() for option in ("--at", f"{name}={','.join(values)}")]
    if bench == "startup":
        command += ["--samples", "0"]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - start
    Path(build).mkdir(parents=True, exist_ok=True)
    Path(build, f"{bench}.out").write_text(done.stdout)
    return command, done, seconds


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout
    return (head or "unknown") + (", with uncommitted changes" if dirty.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kohtune.crossings", description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corner", help="crossings to run, with commas between them (default: all)")
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="benches to run (default: all)")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUES",
                        help="conditions in place of the benches' own")
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--build", default="build/crossings")
    parser.add_argument("--out", default="doc/crossings.txt")
    args = parser.parse_args(argv)

    lines = [f"python3 -m kohtune.crossings {' '.join(argv if argv is not None else sys.argv[1:])}".rstrip()
             + f" on commit {commit()}", ""]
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
            command, done, seconds = run_bench(bench, conditions, corners, args.config, args.cores, args.build)
            found = read_summaries(bench, done.stdout)
            lines += [f"{bench}: {' '.join(command)} ({seconds:.0f} s, exit {done.returncode})", ""]
            lines += table(bench, conditions, corners, found)
            lost = [key for key in itertools.product(corners, points(conditions)) if key not in found or found[key][1]]
            if done.returncode != 0 or lost:
                failed.append(bench)
                tail = [line for line in done.stdout.strip().split("\n") if line][-3:]
                if done.returncode != 0 and not lost:
                    lines += [f"failed: signoff sim exited with {done.returncode}", *(f"  {line}" for line in tail)]
                elif not found:
                    lines += ["signoff sim printed:", *(f"  {line}" for line in tail)]
            lines.append("")
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        failed.append("setup")
        lines += [f"failed: {error}", ""]
    finally:
        Path(ROOT, args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(ROOT, args.out).write_text("\n".join(lines).rstrip() + "\n")

    if failed:
        print(f"crossings: failures in {', '.join(failed)}; see {args.out}", file=sys.stderr)
        return 1
    print(f"crossings: written {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
