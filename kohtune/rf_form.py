"""Band edges with the varactor gates and the band switch in the kit's RF form (rfmode=1)."""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kohtune.spice import write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
DECK = "tb/tuning_point.sp"
# The RF form's channel model makes a transient several times slower, so only the two points
# that the coverage rows judge are run, side by side: the low band's bottom and the high
# band's top (code 2).
EDGES = {"f_min_ghz": (0, 0.0), "f_max_ghz": (2, 1.0)}
FREQUENCY = re.compile(r"(?m)^f_ghz = (\S+)\s*$")
CORE = "netlist/vco_core.spice"
MOS = "sg13_lv_nmos"
ROLES = ("varactor gate", "band switch")

TOKEN = re.compile(r"""(?:[^\s'"{]|'[^']*'|"[^"]*"|\{[^}]*\})+""")
INLINE_COMMENT = re.compile(r"\s\$|;")
RFMODE = re.compile(r"(?i)(?<![\w.])(rfmode\s*=\s*)(\S+)")
SWITCH_SIDE = re.compile(r"(?i)^(.*[_/.])?(swp|swn)$")
FAILED_MEASURE = re.compile(
    r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|^(\w+) *= +failed *$")
LOG_ERROR = re.compile(
    r"(?im)^\s*(?:error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted"
    r"|unable to open input file|could not find a valid modelname|^undefined parameter")


class RfFormError(ValueError):
    pass


@dataclasses.dataclass
class Card:
    """One element or control line with its continuation lines."""

    first: int
    last: int
    words: list


@dataclasses.dataclass
class Instance:
    name: str
    nodes: list
    model: str
    card: Card


@dataclasses.dataclass
class Choice:
    role: str
    path: str
    nets: tuple
    card: Card


# netlist reading

def code_of(line):
    """The line less its inline comment ('$' after a blank, or ';')."""
    match = INLINE_COMMENT.search(line)
    return line[:match.start()] if match else line


def cards(lines):
    found = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        code = code_of(line).strip()
        if stripped.startswith("+"):
            if not found:
                raise RfFormError(f"line {index + 1} continues nothing: {stripped}")
            found[-1].last = index
            found[-1].words += TOKEN.findall(code[1:])
        else:
            found.append(Card(index, index, TOKEN.findall(code)))
    for card in found:
        card.words = TOKEN.findall(re.sub(r"\s*=\s*", "=", " ".join(card.words)))
    return found


def split_instance(card):
    """Nodes and subcircuit of an X line, which are the words ahead of the first parameter."""
    plain = []
    for word in card.words[1:]:
        if "=" in word:
            break
        if word.lower() != "params:":
            plain.append(word.lower())
    if len(plain) < 2:
        raise RfFormError(f"line {card.first + 1}: {card.words[0]} has no nodes or no subcircuit")
    return Instance(card.words[0].lower(), plain[:-1], plain[-1], card)


def read_netlist(text):
    """{subcircuit: (ports, instances)}, with what stands outside every subcircuit under ''.

    ngspice keeps the first definition of a subcircuit, so a later one is left out here too.
    """
    cells, inside, control = {"": ([], [])}, None, False
    for card in cards(text.split("\n")):
        first = card.words[0].lower()
        control = first == ".control" or control and first != ".endc"
        if control:
            continue
        if first == ".subckt":
            if inside is not None:
                raise RfFormError(f"line {card.first + 1}: .subckt inside {inside}")
            if len(card.words) < 2:
                raise RfFormError(f"line {card.first + 1}: .subckt without a name")
            name = card.words[1].lower()
            ports = [word.lower() for word in card.words[2:]
                     if "=" not in word and word.lower() != "params:"]
            inside = name if name not in cells else f"{name} (second definition)"
            cells.setdefault(name, (ports, []))
        elif first == ".ends":
            if inside is None:
                raise RfFormError(f"line {card.first + 1}: .ends outside a subcircuit")
            inside = None
        elif first.startswith("x"):
            instance = split_instance(card)
            if inside is None or inside in cells:
                cells[inside or ""][1].append(instance)
    if inside is not None:
        raise RfFormError(f"subcircuit {inside} has no .ends")
    return cells


def kit_mos(cells, models=(MOS,)):
    """Each kit MOS of the models reached from a top cell, with its four nets named as in that cell."""
    used = {instance.model for _, instances in cells.values() for instance in instances}
    tops = [name for name in cells if name and name not in used]
    if cells[""][1]:
        tops.insert(0, "")
    found = []

    def walk(name, nets, prefix, stack):
        if name in stack:
            raise RfFormError(f"subcircuit {name} contains itself")

        def net(node):
            return nets.get(node, node if node in ("0", "gnd") else prefix + node)

        for instance in cells[name][1]:
            where = f"line {instance.card.first + 1}: {instance.name}"
            path = prefix + instance.name
            if instance.model in models:
                if len(instance.nodes) != 4:
                    raise RfFormError(f"{where} has {len(instance.nodes)} nodes, "
                                      "not drain, gate, source and bulk")
                found.append((path, tuple(map(net, instance.nodes)), instance.card))
            elif instance.model in cells:
                ports = cells[instance.model][0]
                if len(ports) != len(instance.nodes):
                    raise RfFormError(f"{where} gives {len(instance.nodes)} nodes to "
                                      f"{instance.model}, which has {len(ports)} ports")
                inner = dict(zip(ports, map(net, instance.nodes)))
                walk(instance.model, inner, path + "_", (*stack, name))

    for top in tops:
        walk(top, {port: port for port in cells[top][0]}, "", ())
    return found


# selection

def role_of(nets):
    drain, gate, source, _ = nets
    if drain == source == "vtune" and gate != "vtune":
        return "varactor gate"
    sides = [SWITCH_SIDE.match(node) for node in (drain, source)]
    if gate in ("a_on", "b_on") and all(sides) and sides[0][1] == sides[1][1]:
        if {side[2].lower() for side in sides} == {"swp", "swn"}:
            return "band switch"
    return None


def chosen_devices(text):
    found = kit_mos(read_netlist(text))
    chosen = [Choice(role, path, nets, card) for path, nets, card in found if (role := role_of(nets))]
    for card in {id(choice.card): choice.card for choice in chosen}.values():
        uses = [path for path, _, other in found if other is card]
        picked = [choice.path for choice in chosen if choice.card is card]
        if len(picked) != len(uses):
            raise RfFormError(f"line {card.first + 1} is used as {', '.join(uses)}, "
                              f"and only {', '.join(picked)} is a varactor gate or band switch")
    return chosen


def schematic_counts(root=None):
    """How many varactor gates and band switches the core's schematic holds."""
    root = root or ROOT
    chosen = chosen_devices("\n".join(expand(Path(root, CORE), root)))
    counts = {role: sum(choice.role == role for choice in chosen) for role in ROLES}
    if not all(counts.values()):
        raise RfFormError(f"{CORE} holds {counts}, so it is not the core")
    return counts


def choose(text, expected):
    """The devices to turn to the RF form. Each role must have exactly its expected count."""
    chosen = chosen_devices(text)
    for role, count in expected.items():
        paths = [choice.path for choice in chosen if choice.role == role]
        if len(paths) != count:
            raise RfFormError(f"found {len(paths)} {role} devices ({', '.join(paths) or 'none'}), "
                              f"expected {count}")
    return chosen


# rewriting

def with_rfmode(lines, card):
    """The lines with rfmode=1 on the card, where it is given or else at the end of its code."""
    lines = list(lines)
    places = [(index, match) for index in range(card.first, card.last + 1)
              for match in RFMODE.finditer(code_of(lines[index]))]
    if len(places) > 1:
        raise RfFormError(f"line {card.first + 1} gives rfmode {len(places)} times")
    if places:
        index, match = places[0]
        lines[index] = lines[index][:match.start(2)] + "1" + lines[index][match.end(2):]
        return lines
    last = lines[card.last]
    code = code_of(last).rstrip()
    lines[card.last] = code + " rfmode=1" + last[len(code):]
    return lines


def rf_netlist(text, expected=None):
    """The netlist with the varactor gates and the band switch in the RF form, and the choices."""
    chosen = choose(text, expected or schematic_counts())
    lines = text.split("\n")
    for card in {id(choice.card): choice.card for choice in chosen}.values():
        lines = with_rfmode(lines, card)
    return "\n".join(lines), chosen


# deck

def expand(path, root, parents=()):
    """The deck's lines with the project's own .include files read in."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        line = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), line)
        match = re.match(r"""(?i)\s*\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", line)
        if not match:
            lines.append(line)
            continue
        if match[1].lower() == "lib":
            raise RfFormError(f"{path}: a deck loads no models of its own: {line.strip()}")
        name = Path(os.path.expandvars(match[2]))
        places = [place for place in (Path(path).parent / name, Path(root) / name) if place.is_file()]
        if not places:
            raise RfFormError(f"{path}: no file {name}")
        if places[0].resolve() in parents:
            raise RfFormError(f"{path}: {name} includes itself")
        lines += expand(places[0], root, (*parents, Path(path).resolve()))
    return lines


def bench_deck(deck, header, netlist, root=ROOT, settings=()):
    """The deck as signoff builds it. The header's parameters come again at the end, where they win."""
    lines = expand(Path(root, deck), root)
    title, body = lines[0], [line for line in lines[1:] if line.strip().lower() != ".end"]
    header_lines = Path(header).read_text().split("\n")
    parameters = [line for line in header_lines if line.lower().startswith(".param")]
    # signoff ends its decks with these, because ngspice can lose a parameter defined twice
    # unless more follow
    spares = ".param " + " ".join(f"signoff_spare{number}=0" for number in range(100))
    lines = [f"{title} (RF form)", f'.include "{header}"', f'.include "{netlist}"',
             *body, *parameters, *settings, spares, ".end"]
    return "\n".join(lines) + "\n"


# log

def log_faults(text):
    faults = [line.strip() for line in text.split("\n") if LOG_ERROR.search(line)]
    failed = [next(filter(None, match)) for match in FAILED_MEASURE.findall(text)]
    return faults + [f"measure {name} failed" for name in failed]


def run_ngspice(folder, deck_name, log_name):
    """Exit code and log of one batch run. The log is written as ngspice goes."""
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        init = Path(folder, "spiceinit")
        init.mkdir(exist_ok=True)
        write_spiceinit(init)
        environment["SPICE_USERINIT_DIR"] = str(init)
    log = Path(folder, log_name)
    with log.open("w") as output:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck_name], cwd=folder,
                              env=environment, stdout=output, stderr=subprocess.STDOUT)
    return done.returncode, log.read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kohtune.rf_form", description=__doc__)
    parser.add_argument("--varactor-gates", type=int, help="expected count (default: the schematic's)")
    parser.add_argument("--band-switches", type=int, help="expected count (default: the schematic's)")
    args = parser.parse_args(argv)

    try:
        folder, header, netlist = (Path(os.environ[f"SIGNOFF_{name}"])
                                   for name in ("DIR", "HEADER", "NETLIST"))
    except KeyError as missing:
        print(f"rf_form: {missing.args[0]} is not set (run the bench through signoff sim)",
              file=sys.stderr)
        return 1

    try:
        expected = schematic_counts()
        for role, count in zip(ROLES, (args.varactor_gates, args.band_switches)):
            if count is not None:
                expected[role] = count
        text, chosen = rf_netlist(netlist.read_text(), expected)
        cells_rf = folder / "cells_rf.spice"
        cells_rf.write_text(text)
        decks = {}
        for name, (band, tune) in EDGES.items():
            deck = folder / f"rf_{name}.sp"
            # With a switch cell off, the RF form's steps sit near 0.3 ps under the default charge
            # tolerance; ten times it, as in function_rf, moved the high band's top by 2 MHz at tt
            deck.write_text(bench_deck(DECK, header.resolve(), cells_rf.resolve(),
                                       settings=[f".param band_sel={band}",
                                                 f".param tune_sel={tune}",
                                                 ".options chgtol=1e-13"]))
            decks[name] = deck
    except (OSError, RfFormError) as error:
        print(f"rf_form: {error}", file=sys.stderr)
        return 1
    for choice in chosen:
        print(f"rf_form: RF form on {choice.role} {choice.path} ({' '.join(choice.nets)})",
              file=sys.stderr)

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = {name: pool.submit(run_ngspice, folder, deck.name, f"{deck.stem}.log")
                for name, deck in decks.items()}
        runs = {name: future.result() for name, future in runs.items()}
    print(f"rf_form: ngspice took {time.monotonic() - start:.0f} s", file=sys.stderr)

    values = {}
    for name, (code, log) in runs.items():
        faults = log_faults(log) + [f"ngspice exit code {code}"] * (code != 0)
        found = FREQUENCY.findall(log)
        if not faults and len(found) != 1:
            faults.append(f"f_ghz printed {len(found)} times")
        if faults:
            print(f"rf_form: {decks[name]}: {', '.join(faults[:3])}", file=sys.stderr)
            return 1
        try:
            values[name] = float(found[0])
        except ValueError:
            print(f"rf_form: {decks[name]}: f_ghz = {found[0]!r} is not a number",
                  file=sys.stderr)
            return 1
    if not values["f_max_ghz"] > values["f_min_ghz"] > 0:
        print(f"rf_form: the high band's top ({values['f_max_ghz']} GHz) is not above the low "
              f"band's bottom ({values['f_min_ghz']} GHz)", file=sys.stderr)
        return 1

    print(f"rf_varactor_gates = {sum(choice.role == 'varactor gate' for choice in chosen)}")
    print(f"rf_band_switches = {sum(choice.role == 'band switch' for choice in chosen)}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
