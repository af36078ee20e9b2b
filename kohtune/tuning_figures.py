"""Coverage, overlap and tuning range from the four band-edge frequencies of the tuning bench."""

import os
import re
import sys
from pathlib import Path

EDGES = ("f_low_min_ghz", "f_low_max_ghz", "f_high_min_ghz", "f_high_max_ghz")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class TuningError(ValueError):
    pass


def read_edges(text):
    """The four edge frequencies, each printed exactly once as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in EDGES:
            continue
        name, value = match.groups()
        if name in found:
            raise TuningError(f"{name} is printed more than once")
        try:
            found[name] = float(value)
        except ValueError:
            raise TuningError(f"{name} = {value!r} is not a number") from None
    missing = [name for name in EDGES if name not in found]
    if missing:
        raise TuningError(f"no value for {', '.join(missing)}")
    for name, value in found.items():
        if not value > 0:
            raise TuningError(f"{name} = {value} is not a frequency")
    return found


def band_figures(f_low_min, f_low_max, f_high_min, f_high_max):
    for low, high, band in ((f_low_min, f_low_max, "low"), (f_high_min, f_high_max, "high")):
        if not high > low:
            raise TuningError(f"the {band} band does not rise with vtune ({low} to {high} GHz)")

    # A swapped band pin would otherwise read the width of both bands as overlap.
    low_centre, high_centre = (f_low_min + f_low_max) / 2, (f_high_min + f_high_max) / 2
    if not high_centre > low_centre:
        raise TuningError(
            f"the high band's centre ({high_centre:.6g} GHz) is not above the low band's "
            f"({low_centre:.6g} GHz), as with a swapped or stuck band pin"
        )

    def tuning_pct(low, high):
        return 100 * (high - low) / ((high + low) / 2)

    return {
        "f_min_ghz": min(f_low_min, f_high_min),
        "f_max_ghz": max(f_low_max, f_high_max),
        "overlap_mhz": 1000 * (f_low_max - f_high_min),
        "tune_pct": min(tuning_pct(f_low_min, f_low_max), tuning_pct(f_high_min, f_high_max)),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        edges = read_edges(log.read_text())
        values = band_figures(*(edges[name] for name in EDGES))
    except FileNotFoundError:
        print(f"tuning_figures: {log} not found", file=sys.stderr)
        return 1
    except TuningError as error:
        print(f"tuning_figures: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
