"""Coverage, overlap and tuning range from the band-edge frequencies of the tuning bench.

The bench prints each band's frequency at both ends of the tuning input, bands in code order
(0 low, 1 middle, 2 high). The figures are taken over all of them: lowest and highest
frequency, the narrowest band's range as a share of its centre, and the smallest overlap of
two adjacent bands."""

import os
import re
import sys
from pathlib import Path

BANDS = 3
EDGES = tuple(f"f_b{band}_{end}_ghz" for band in range(BANDS) for end in ("min", "max"))
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class TuningError(ValueError):
    pass


def read_edges(text):
    """The edge frequencies, each printed exactly once as 'name = number'."""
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


def band_figures(*edges):
    """Figures of bands given as (low, high) edge pairs in code order, flattened."""
    if len(edges) < 4 or len(edges) % 2:
        raise TuningError(f"band edges come in pairs, two bands or more, got {len(edges)} values")
    bands = [(edges[index], edges[index + 1]) for index in range(0, len(edges), 2)]
    for code, (low, high) in enumerate(bands):
        if not high > low:
            raise TuningError(f"band {code} does not rise with vtune ({low} to {high} GHz)")

    # A swapped or stuck band pin would otherwise read one band's width as overlap.
    centres = [(low + high) / 2 for low, high in bands]
    for code in range(1, len(bands)):
        if not centres[code] > centres[code - 1]:
            raise TuningError(
                f"band {code}'s centre ({centres[code]:.6g} GHz) is not above band "
                f"{code - 1}'s ({centres[code - 1]:.6g} GHz), as with a swapped or stuck band pin"
            )

    def tuning_pct(low, high):
        return 100 * (high - low) / ((high + low) / 2)

    return {
        "f_min_ghz": min(low for low, _ in bands),
        "f_max_ghz": max(high for _, high in bands),
        "overlap_mhz": min(1000 * (bands[code - 1][1] - bands[code][0])
                           for code in range(1, len(bands))),
        "tune_pct": min(tuning_pct(low, high) for low, high in bands),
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
