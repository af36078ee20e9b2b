"""Reduction of the extracted core before it is simulated: fingers merged, tiny couplings dropped.

Magic extracts every gate finger as its own transistor and hangs hundreds of capacitors under
0.1 fF on the short nets between resistor segments. Without the reduction the extracted core
simulated 6 times slower than the schematic, which the sign-off's transient benches cannot
afford. Parallel fingers with the same nets and length are one transistor whose width, finger
count and diffusion areas are the fingers' sums. Every other parameter that the extraction wrote
is kept as it stands, and fingers that differ in one are refused. The extraction writes
pre_layout=0, the kit's post-layout form, in which the model shortens its overlap and charge
lengths because the extracted netlist carries that layout capacitance itself. A merged device
without it would fall back to the schematic form and count the capacitance twice. The dropped
capacitors add up to well under 1 % of the total.

Fingers are merged only up to the devices of the schematic. Magic's flat netlist does not say
which PCell a finger came from, so where the schematic holds several instances on the same nets
(a varactor group drawn as three PCells of four fingers), the fingers are dealt out to that many
devices with the schematic's finger counts. The kit's RF form puts its gate resistance on every
instance, and its MOS model divides the outer fringe capacitance by the finger count, so one
merged device for the whole group would carry the resistance and fringe of a single PCell.
"""

import argparse
import re
import sys
from pathlib import Path

from kohtune.rf_form import RfFormError, expand, kit_mos, read_netlist, split_instance

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "netlist" / "vco_core.spice"
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "l", "ng", "ad", "as", "pd", "ps")
SMALLEST = 0.1e-15
DROPPED_LIMIT = 0.01
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$",
                    re.IGNORECASE)


class ReductionError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ReductionError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def parameters(fields):
    found = {}
    for field in fields:
        if "=" in field:
            name, text = field.split("=", 1)
            found[name.lower()] = text
    return found


def kept_parameters(found):
    """The parameters that merging leaves as they are, in the order written."""
    return {name: text for name, text in found.items() if name not in SUMMED}


def merge_key(nets, model, found):
    drain, gate, source, body = nets
    return frozenset((drain, source)), gate, body, model, value(found["l"])


class Merged:
    def __init__(self, name, nets, model, found):
        self.name = name
        self.drain, self.gate, self.source, self.body = nets
        self.model = model
        self.length = found["l"]
        self.width = 0.0
        self.fingers = 0
        self.areas = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        self.kept = kept_parameters(found)
        self.count = 0

    def add(self, nets, found):
        kept = kept_parameters(found)
        if kept != self.kept:
            differing = sorted(name for name in set(kept) | set(self.kept)
                               if kept.get(name) != self.kept.get(name))
            raise ReductionError(f"fingers of {self.name} differ in {', '.join(differing)}, "
                                 "so they are not one transistor")
        flipped = nets[0] != self.drain
        self.width += value(found["w"])
        self.fingers += int(value(found.get("ng", "1")))
        for drain_side, source_side in (("ad", "as"), ("pd", "ps")):
            here = value(found.get(drain_side, "0"))
            there = value(found.get(source_side, "0"))
            if flipped:
                here, there = there, here
            self.areas[drain_side] += here
            self.areas[source_side] += there
        self.count += 1

    def line(self):
        sizes = " ".join(f"{name}={amount:.6g}" for name, amount in self.areas.items())
        kept = "".join(f" {name}={text}" for name, text in self.kept.items())
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={self.width * 1e6:.6g}u l={self.length} ng={self.fingers} {sizes}{kept}")


def schematic_fingers(text):
    """{merge key: finger count of each instance} of the schematic's transistors, nets as extracted."""
    try:
        found = kit_mos(read_netlist(text), TRANSISTORS)
    except RfFormError as error:
        raise ReductionError(f"schematic: {error}") from None
    fingers = {}
    for _, nets, card in found:
        sizes = parameters(card.words)
        key = merge_key(nets, split_instance(card).model, sizes)
        fingers.setdefault(key, []).append(int(value(sizes.get("ng", "1"))))
    return fingers


def deal(key, fingers, schematic):
    """The key's extracted fingers split into the schematic's devices, in the order met."""
    counts = (schematic or {}).get(key)
    if not counts:
        return [fingers]
    if sum(counts) != len(fingers):
        drain_source, gate = sorted(key[0]), key[1]
        raise ReductionError(f"{len(fingers)} fingers on {'/'.join(drain_source)} with gate {gate} "
                             f"in the layout, {sum(counts)} in the schematic")
    groups, start = [], 0
    for count in counts:
        groups.append(fingers[start:start + count])
        start += count
    return groups


def reduce(text, cell="vco_core", smallest=SMALLEST, schematic=None):
    """The netlist with the cell's fingers merged and its capacitors under smallest dropped.

    schematic maps a merge key to the finger counts of its instances (schematic_fingers); the
    fingers of a key that it lists are merged into exactly those devices, the rest into one.
    """
    lines = text.splitlines()
    out = []
    inside = False
    found_cell = False
    merged = {}
    kept = dropped = 0.0
    fingers = capacitors = 0

    for number, line in enumerate(lines, 1):
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = found_cell = True
        elif head == ".ends":
            inside = False
        if not inside or not fields or head.startswith(("*", ".")):
            out.append(line)
            continue

        if head.startswith("x") and set(fields) & set(TRANSISTORS):
            nets = [field for field in fields[1:] if "=" not in field]
            if len(nets) != 5 or nets[4] not in TRANSISTORS or "w" not in parameters(fields):
                raise ReductionError(f"line {number}: cannot read transistor {line.strip()!r}")
            found = parameters(fields)
            key = merge_key(nets[:4], nets[4], found)
            if key not in merged:
                merged[key] = []
                out.append(key)
            merged[key].append((fields[0], nets[:4], nets[4], found))
            fingers += 1
            continue

        if head.startswith("c"):
            if len(fields) < 4:
                raise ReductionError(f"line {number}: cannot read capacitor {line.strip()!r}")
            capacitance = value(fields[3])
            capacitors += 1
            if capacitance < smallest:
                dropped += capacitance
                continue
            kept += capacitance
        out.append(line)

    if not found_cell:
        raise ReductionError(f"no subcircuit {cell} in the netlist")
    if not capacitors:
        raise ReductionError(f"{cell} holds no capacitors, so it is not an extracted netlist")
    share = dropped / (kept + dropped)
    if share > DROPPED_LIMIT:
        raise ReductionError(f"capacitors under {smallest * 1e15:g} fF hold {share:.1%} of the "
                             f"total, more than the {DROPPED_LIMIT:.0%} that may be dropped")

    devices = {}
    for key, found in merged.items():
        devices[key] = []
        for group in deal(key, found, schematic):
            device = Merged(*group[0])
            for _, nets, _, sizes in group:
                device.add(nets, sizes)
            devices[key].append(device.line())
    body = [line for item in out for line in (devices[item] if isinstance(item, tuple) else [item])]
    summary = (f"* reduced by kohtune.extracted: {fingers} transistor fingers merged into "
               f"{sum(map(len, devices.values()))} devices, capacitors under {smallest * 1e15:g} fF dropped "
               f"({dropped * 1e15:.2f} of {(kept + dropped) * 1e15:.1f} fF, {share:.2%})")
    return "\n".join([summary, *body]) + "\n", share


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="netlist written by signoff extract")
    parser.add_argument("target", type=Path, help="reduced netlist to simulate")
    parser.add_argument("--cell", default="vco_core")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC,
                        help="the cell's schematic, whose instances bound the merging")
    arguments = parser.parse_args(argv)
    try:
        schematic = "\n".join(expand(arguments.schematic, ROOT))
        text, share = reduce(arguments.source.read_text(), arguments.cell,
                             schematic=schematic_fingers(schematic))
    except (OSError, RfFormError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    except ReductionError as error:
        print(f"extracted: {arguments.source}: {error}", file=sys.stderr)
        return 1
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(text)
    print(text.splitlines()[0][2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
