"""Steady swing of the function bench with the varactor gates and band switch in the kit's RF form."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

from kohtune.rf_form import RfFormError, bench_deck, log_faults, rf_netlist, run_ngspice, schematic_counts

DECK = "tb/function.sp"
# One point a run: the row's at gives band, tune_mid and vdd through the header
POINT = ("BAND", "TUNE_MID")
FIGURES = ("swing_mv", "cm_mv", "f_ghz", "kick_ua")
# A tank that never starts has no period, which is a result for the row and not a fault
MAY_FAIL = {"period"}
VALUE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


def figures(log):
    """The bench's figures from its log, each printed once."""
    found = {}
    for name, value in VALUE.findall(log):
        if name in FIGURES:
            found.setdefault(name, []).append(value)
    repeated = [name for name, values in found.items() if len(values) != 1]
    if repeated:
        raise RfFormError(f"printed more than once: {', '.join(repeated)}")
    try:
        return {name: float(values[0]) for name, values in found.items()}
    except ValueError as error:
        raise RfFormError(f"a figure is not a number: {error}") from None


def faults_of(code, log):
    allowed = {f"measure {name} failed" for name in MAY_FAIL}
    faults = [fault for fault in log_faults(log) if fault not in allowed]
    return faults + [f"ngspice exit code {code}"] * (code != 0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kohtune.function_rf", description=__doc__)
    parser.parse_args(argv)

    try:
        folder, header, netlist = (Path(os.environ[f"SIGNOFF_{name}"])
                                   for name in ("DIR", "HEADER", "NETLIST"))
    except KeyError as missing:
        print(f"function_rf: {missing.args[0]} is not set (run the bench through signoff sim)",
              file=sys.stderr)
        return 1
    missing = [name.lower() for name in POINT if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        print(f"function_rf: no {' or '.join(missing)} for this run; give them in the row's at "
              "or with --at", file=sys.stderr)
        return 1

    try:
        text, chosen = rf_netlist(netlist.read_text(), schematic_counts())
        cells_rf = folder / "cells_rf.spice"
        cells_rf.write_text(text)
        deck = folder / "function_rf.sp"
        # At reltol 1e-3 the RF form's first steps stalled on the shifted band line at ss, band 0,
        # 1.60 V (timestep too small at 0.15 ps).
        # With a switch cell off, the RF form's steps are held near 0.3 ps by the charge
        # tolerance (tt, band 2: 214k points and 10 minutes). At ten times the default chgtol the
        # same run takes 35k points and reads the swing 0.3 mV lower.
        deck.write_text(bench_deck(DECK, header.resolve(), cells_rf.resolve(),
                                   settings=(".options reltol=1e-4 chgtol=1e-13",)))
    except (OSError, RfFormError) as error:
        print(f"function_rf: {error}", file=sys.stderr)
        return 1
    for choice in chosen:
        print(f"function_rf: RF form on {choice.role} {choice.path} ({' '.join(choice.nets)})",
              file=sys.stderr)

    start = time.monotonic()
    code, log = run_ngspice(folder, deck.name, f"{deck.stem}.log")
    print(f"function_rf: ngspice took {time.monotonic() - start:.0f} s", file=sys.stderr)
    faults = faults_of(code, log)
    if faults:
        print(f"function_rf: {deck}: {', '.join(faults[:3])}", file=sys.stderr)
        return 1
    try:
        values = figures(log)
    except RfFormError as error:
        print(f"function_rf: {deck}: {error}", file=sys.stderr)
        return 1
    if "swing_mv" not in values:
        print(f"function_rf: {deck}: no swing_mv printed", file=sys.stderr)
        return 1

    for name in FIGURES:
        if name in values:
            print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
