"""The Kohtune model's simulations at one corner and the figures kohtune.model draws from them."""

import argparse
import itertools
import math
import os
import queue
import re
import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, Future, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kohtune import isf, model
from kohtune.isf_run import pulse_centroids, pulse_train
from kohtune.rf_form import RfFormError, read_netlist
from kohtune.spice import CORNERS, ROOT, SpiceError, run_deck, write_spiceinit
from kohtune.tuning_gain import (FIXTURES, GROUPS, check_resistor_noise, corner_setup,
                                 resistor_noise, schematic_sources, snapshot, tuning_inputs)
from kohtune.waveform import read_wrdata

BANDS = (0, 1, 2)
OFFSET = 1e6
OFFSETS = (1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7)
HARMONICS = 4
# gate offsets at mid-tune, wide enough for the tuning span and the swing on top of it
GATE_OFFSETS = tuple(round(0.1 * step, 1) for step in range(-13, 14) if step)
CV_FREQUENCY = 10e9
COIL_FREQUENCY = 1e9
PAIR_OFF = 1.05
WORKERS = 6
# The specification's phase-noise limit at 1 MHz. Where a band's ISF cannot be read, its terms
# that need no ISF give a lower bound on its phase noise, and only a bound above this limit
# decides anything: every row on the figure is at this limit or tighter.
SPEC_PHASE_NOISE = -98.0

# Runs are queued by rank: the short ones that the impulse runs wait for, then the tail of each
# band (drive and gate-bias noise) as soon as it can go, then the long impulse runs, and the
# pushes and referrals last to fill the gaps.
RANKS = {"op": 0, "coil": 0, "settle": 1, "cv": 1, "drive": 2, "fm": 2, "reference": 3,
         "impulse": 3, "series": 3, "push": 4, "referral": 4}

# impulse runs
MAX_STEP = 0.3e-12
START = 3e-9
PHASES = 12
STRIDE = 5
SETTLE = 0.3e-9
WINDOW_PERIODS = 3.5
GUARD = 0.1e-9
CHARGE_SHARE = 0.01
MEASURE = 3e-9
# Two impulse runs share the reference and its times: charge into the tank and the p emitter in
# one, voltage in series with the p base and the p emitter in the other. Each run gives all of
# one target's impulses before the next target's, so that what one impulse leaves unsettled
# falls on the same target.
TARGETS = ("tank", "emitter")
SERIES_TARGETS = ("base", "emitter_series")
# 6 mV for 2 ps, a quarter of V_T, keeps the junction's exponential within 3 % of linear
SERIES_AREA = 6e-3 * 2e-12
PROBE_NODES = {"base": "base_probe", "emitter_series": "emitter_probe"}

# the tank driven at its amplitude with the pair running
DRIVE_STEP = 0.2e-12
DRIVE_STOP = 3e-9
DRIVE_CYCLES = 10

# steady runs with a small current into both emitters, for the emitter ISF's mean
PUSH_SHARE = 0.01
PUSH_STEP = 0.5e-12
PUSH_FROM = 4e-9
PUSH_CYCLES = 50

# KLU runs the transients about 1.5 times faster than the sparse solver
TRANSIENT_OPTIONS = "method=gear reltol=1e-4 klu"
# Every operating point of the AC and noise runs fails its first plain Newton attempt and then
# converges by gmin stepping, so noopiter skips that attempt (a quarter of their iterations).
# KLU has no .noise.
STEADY_OPTIONS = "method=gear reltol=1e-4 noopiter sparse"

CORE = "xvco.xcore."
NOISE_LINE = re.compile(r"^\s*onoise_(\S.*?)\s*=\s*(\S+)\s*$")
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MARK = "@@"
SUPPLIES = {"vdd", "vss", "0", "gnd"}
# the bench's own loop filter stands for the PLL's, whose noise belongs to the PLL, and the
# summing resistors are the bench's
LEFT_OUT = ("xfilter", "rcm", "rfsum")


class BenchError(RuntimeError):
    pass


# Reading ngspice output

def values(text, names, source):
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{source}: {match.group(1)} is printed more than once")
            try:
                number = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: {line.strip()!r} is not a number") from None
            if not math.isfinite(number):
                raise BenchError(f"{source}: {line.strip()!r} is not finite")
            found[match.group(1)] = number
    missing = sorted(set(names) - set(found))
    if missing:
        raise BenchError(f"{source}: no value for {', '.join(missing[:6])}"
                         + (f" and {len(missing) - 6} more" if len(missing) > 6 else ""))
    return found


def blocks(text, source):
    """The output between marker lines '@@ name', by name."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith(MARK):
            name = line[len(MARK):].strip()
            if name == "end":
                name = None
                continue
            if name in found:
                raise BenchError(f"{source}: block {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {name: "\n".join(lines) for name, lines in found.items()}


def device_noise(text, source):
    """Each noise generator's output density (V/rtHz) in one .noise block, devices only.

    ngspice prints a device's total and then its parts under the total's name and a suffix,
    so a name that extends another by '_' is a part and is dropped.
    """
    found = {}
    for line in text.splitlines():
        match = NOISE_LINE.match(line)
        if not match or match.group(1) == "spectrum":
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{source}: {line.strip()!r} is not a number") from None
    if not found:
        raise BenchError(f"{source}: the noise run printed no sources")
    names = sorted(found)
    parts = {name for name in names for other in names if name.startswith(other + "_")}
    return {name: value for name, value in found.items() if name not in parts}


def instance_of(source):
    """Instance path of a noise generator: 'n.xvco.xcore.x8.nsg13_lv_nmos' -> 'xvco.xcore.x8'."""
    kind, _, rest = source.partition(".")
    if not rest:
        return source
    return rest.rsplit(".", 1)[0] if "." in rest else rest


def left_out(path):
    """The bench's own devices, matched on the top instance: a resistor directly inside the
    loop filter has the instance path 'xfilter' alone."""
    return path.split(".", 1)[0] in LEFT_OUT


# The core's devices by connection, the same in the schematic and the extracted view

@dataclass
class Roles:
    pair: str
    tail: list
    tail_p: list
    mirror: list
    pair_all: list = field(default_factory=list)

    def role(self, path):
        if any(path == device or path.startswith(device + ".") for device in self.pair_all):
            return "pair"
        if path in self.tail:
            return "tail"
        if path in self.mirror or path.startswith("xiref."):
            return "mirror"
        if left_out(path):
            return "left out"
        return "tank"


def core_instances(text):
    """(path, model, nets) of every kit device inside vco_core, with the path and the nets below
    the core as a deck names them ('xvar.xmp_top1', 'xvar.vshift')."""
    try:
        cells = read_netlist(text)
    except RfFormError as error:
        raise BenchError(f"netlist: {error}") from None
    if "vco_core" not in cells:
        raise BenchError("the netlist has no vco_core")
    found = []

    def walk(name, nets, prefix, depth):
        if depth > 20:
            raise BenchError(f"subcircuit {name} nests too deep")
        for instance in cells[name][1]:
            local = [nets.get(node, node if node in SUPPLIES else prefix + node)
                     for node in instance.nodes]
            path = prefix + instance.name
            if instance.model in cells:
                ports = cells[instance.model][0]
                if len(ports) != len(local):
                    raise BenchError(f"{path} gives {len(local)} nodes to {instance.model}")
                walk(instance.model, dict(zip(ports, local)), path + ".", depth + 1)
            else:
                found.append((path, instance.model, local))

    ports = cells["vco_core"][0]
    walk("vco_core", {port: port for port in ports}, "", 0)
    return found


def core_devices(text):
    """(path, model, nets) of every kit device inside vco_core, nets named at the core's level."""
    return [(CORE + path, model_name, [net.replace(".", "/") for net in nets])
            for path, model_name, nets in core_instances(text)]


GATE_NET = re.compile(r"^gate[pn]_(\w+)$")


def channel_nets(text):
    """The net under each varactor group's channel: 'vtune', or the deck's name of a net inside
    the core that follows it ('xvco.xcore.xvar.vshift')."""
    found = {}
    for path, kind, nets in core_instances(text):
        if not (kind.startswith("sg13_") and "mos" in kind and len(nets) >= 3):
            continue
        match = GATE_NET.match(nets[1])
        if match and match.group(1) in GROUPS:
            found.setdefault(match.group(1), set()).update((nets[0], nets[2]))
    missing = [group for group in GROUPS if group not in found]
    if missing:
        raise BenchError(f"no varactor device on the gates of group {', '.join(missing)}")
    channels = {}
    for group in GROUPS:
        if len(found[group]) != 1:
            raise BenchError(f"the {group} group's channels sit on "
                             f"{', '.join(sorted(found[group]))}, not on one net")
        net = next(iter(found[group]))
        channels[group] = net if net == "vtune" else CORE + net
    return channels


def followers(channels):
    """The channel nets other than vtune, each once."""
    return sorted(set(channels.values()) - {"vtune"})


def roles(text):
    devices = core_devices(text)
    pairs = [(path, nets) for path, kind, nets in devices
             if kind == "npn13g2" and nets[1] in ("tankp", "tankn") and nets[2] in ("emitp", "emitn")]
    if sorted(nets[1] for _, nets in pairs) != ["tankn", "tankp"]:
        raise BenchError(f"found {len(pairs)} pair transistors on the tank and emitters, not 2")
    tails = [(path, nets) for path, kind, nets in devices
             if kind == "sg13_lv_nmos" and {nets[0], nets[2]} & {"emitp", "emitn"}]
    if not tails:
        raise BenchError("no tail transistor on the emitters")
    gates = {nets[1] for _, nets in tails}

    # the reference side: devices that reach the tails' gate other than by their own gate
    reached, mirror = set(gates), set()
    stop = SUPPLIES | {"emitp", "emitn", "tankp", "tankn", "outp", "outn", "ct", "vtune"}
    tail_paths = {path for path, _ in tails}
    changed = True
    while changed:
        changed = False
        for path, kind, nets in devices:
            if path in mirror or path in tail_paths:
                continue
            terminals = [nets[0], nets[2]] if kind.startswith("sg13_") and "mos" in kind else nets
            if set(terminals) & reached:
                mirror.add(path)
                reached |= set(terminals) - stop
                changed = True
    pair_p = next(path for path, nets in pairs if nets[1] == "tankp")
    return Roles(pair=pair_p, tail=sorted(tail_paths),
                 tail_p=[path for path, nets in tails if "emitp" in (nets[0], nets[2])],
                 mirror=sorted(mirror), pair_all=[path for path, _ in pairs])


def holding_cell(cells, path):
    """The subcircuit that holds a core device, and the device's instance there."""
    words = path[len(CORE):].split(".") if path.startswith(CORE) else []
    if not words:
        raise BenchError(f"{path} is not inside the core")
    cell = "vco_core"
    for word in words:
        found = [instance for instance in cells[cell][1] if instance.name == word]
        if len(found) != 1:
            raise BenchError(f"{cell} holds {len(found)} instances named {word}")
        if word == words[-1]:
            return cell, found[0]
        cell = found[0].model
        if cell not in cells:
            raise BenchError(f"{path}: {cell} is not a subcircuit of the netlist")


def series_probe(text, roles_, times, areas):
    """The subcircuit holding the p transistor of the pair, again, with a PWL voltage source in
    series with its base and one with its emitter. ngspice keeps the first definition of a
    subcircuit, so a deck that includes this ahead of the netlist runs the probed pair."""
    try:
        cells = read_netlist(text)
    except RfFormError as error:
        raise BenchError(f"netlist: {error}") from None
    cell, instance = holding_cell(cells, roles_.pair)
    lines = text.split("\n")
    opening = re.compile(rf"(?i)^\s*\.subckt\s+{re.escape(cell)}(\s|$)")
    start = next((index for index, line in enumerate(lines) if opening.match(line)), None)
    if start is None or not start < instance.card.first:
        raise BenchError(f"no .subckt line of {cell} ahead of {instance.name}")
    end = next((index for index in range(instance.card.last + 1, len(lines))
                if re.match(r"(?i)^\s*\.ends\b", lines[index])), None)
    if end is None:
        raise BenchError(f"{cell} has no .ends after {instance.name}")
    used = {node for other in cells[cell][1] for node in other.nodes} | set(cells[cell][0])
    if used & set(PROBE_NODES.values()):
        raise BenchError(f"{cell} already has a net named {sorted(used & set(PROBE_NODES.values()))}")

    words = list(instance.card.words)
    base, emitter = words[2], words[3]
    words[2], words[3] = PROBE_NODES["base"], PROBE_NODES["emitter_series"]
    body = lines[start:instance.card.first] + [" ".join(words)] + lines[instance.card.last + 1:end]
    pulses = {target: pulse_train(times, [float(area) for area in areas[target]])
              for target in SERIES_TARGETS}
    body += ["* impulse sources in series with the base and the emitter",
             f"VPROBEB {PROBE_NODES['base']} {base} pwl({pulses['base']})",
             f"VPROBEE {PROBE_NODES['emitter_series']} {emitter} pwl({pulses['emitter_series']})",
             lines[end]]
    return "\n".join(body) + "\n"


# Decks

def assembly(title, includes, rail, band, vtune, extra, options, emitter_dc=None):
    lines = [title, *(f".include {path}" for path in includes), "",
             f".param rail = {rail:.6g}",
             "VDD vdd 0 {rail}", "VBIAS vbias 0 {rail}", "VLOAD vload 0 {rail}",
             "VDDD vddd 0 {vddd}", "",
             "* The control pins are held by ideal sources, enabled from the start. They stay",
             "* put in every run here, and the fixture's inverters cost a tenth of every step.",
             "VEN en 0 {vddd}", f"VBAND0 band0 0 {{{band % 2} * vddd}}",
             f"VBAND1 band1 0 {{{band // 2} * vddd}}", "",
             "* tuning input through the fixture's loop filter",
             f"VTUNESRC vtune_src 0 dc {vtune:.12g} ac 0", "XFILTER vtune_src vtune 0 loop_filter",
             "XIREF iref vbias 0 iref_source", "",
             "XVCO vdd 0 vddd en band0 band1 vtune iref outp outn kohtune_vco",
             "XDIV outp outn vload 0 divider_input", "", *extra, ""]
    if emitter_dc is not None:
        # The tank starts off balance. With the mirror's gate line behind its 1 Mohm filter, KLU
        # failed that first point at ff unless the emitters start from the operating point's.
        lines.append(".ic v(xvco.tankp)={rail - 0.05} v(xvco.tankn)={rail - 0.25}")
        lines.append(f".nodeset v({CORE}emitp)={emitter_dc:.6g} v({CORE}emitn)={emitter_dc:.6g}")
    lines.append(f".options {options}")
    return "\n".join(lines) + "\n"


def pair_name(path):
    return f"q.{path}.qnpn13g2"


def operating_deck(title, includes, rail, band, vtune, roles_, tune=(), nets=()):
    """The operating point at the point's vtune, then each net of nets at every tuning input."""
    q = pair_name(roles_.pair)
    control = [".control", "op",
               f"let i_c = @{q}[ic]", f"let i_b = @{q}[ib]", f"let g_m = @{q}[gm]",
               f"let g_x = @{q}[gx]", f"let v_emitter = v({CORE}emitp)"]
    control += [f"let bias_{group} = v({CORE}quiet_{group})" for group in GROUPS]
    for name in ("i_c", "i_b", "g_m", "g_x", "v_emitter", *(f"bias_{group}" for group in GROUPS)):
        control.append(f'echo "{name} = $&{name}"')
    control.append(f"showmod {q} : rbx re")
    for index, value in enumerate(tune if nets else ()):
        control += [f"alter vtunesrc dc = {value:.9g}", "op"]
        for number, net in enumerate(nets):
            name = f"channel_{number}_{index}"
            control += [f"let {name} = v({net})", f'echo "{name} = $&{name}"']
    control += [".endc", ".end"]
    return assembly(title, includes, rail, band, vtune, [], STEADY_OPTIONS) \
        + "\n".join(control) + "\n"


def pair_off(current, emitter_dc=None):
    """DC currents into the emitters equal to the tails', so that the pair carries almost none."""
    lines = ["* the pair held just off: its tails are fed from ideal sources, open to AC",
             f"IOFFP 0 {CORE}emitp dc {current:.9g}", f"IOFFN 0 {CORE}emitn dc {current:.9g}"]
    if emitter_dc is not None:
        # Fed a little over the tails' current, the emitters have no DC path but the tails'
        # output slope. At ff in the middle band gmin and source stepping failed from the
        # default start and every point fell back to a transient operating point.
        lines.append(f".nodeset v({CORE}emitp)={emitter_dc:.6g} v({CORE}emitn)={emitter_dc:.6g}")
    return lines


def capacitance_deck(title, includes, rail, band, tune, biases, current, emitter_dc=None):
    extra = pair_off(current, emitter_dc) + ["* differential drive across the tank",
                                             "ICV xvco.tankn xvco.tankp dc 0 ac 1"]
    extra += [f"VQ{group} {CORE}quiet_{group} 0 dc {biases[group]:.9g}" for group in GROUPS]
    control = [".control", "* the coil out of the way: 1 H per winding is open at 10 GHz",
               "alter l.xvco.xcoil.l1 = 1", "alter l.xvco.xcoil.l2 = 1"]

    def point(name):
        return [f"ac lin 1 {CV_FREQUENCY:g} {CV_FREQUENCY:g}",
                "let y = 1 / (v(xvco.tankp) - v(xvco.tankn))",
                f"let {name} = imag(y) / (2 * pi * {CV_FREQUENCY:g})",
                f'echo "{name} = $&{name}"', "destroy all"]

    for index, vtune in enumerate(tune):
        control.append(f"alter vtunesrc dc = {vtune:.9g}")
        control += point(f"c_{index}_base")
    control.append(f"alter vtunesrc dc = {tune[len(tune) // 2]:.9g}")
    for group in GROUPS:
        for step, offset in enumerate(GATE_OFFSETS):
            control.append(f"alter vq{group} dc = {biases[group] + offset:.9g}")
            control += point(f"c_{group}_{step}")
        control.append(f"alter vq{group} dc = {biases[group]:.9g}")
    control += ["destroy all", ".endc", ".end"]
    return assembly(title, includes, rail, band, tune[0], extra, STEADY_OPTIONS) \
        + "\n".join(control) + "\n"


def coil_deck(title, includes):
    body = [title, *(f".include {path}" for path in includes), "",
            "XCOIL tankp tankn ct 0 tank_inductor", "VCT ct 0 0",
            "IDRIVE tankn tankp dc 0 ac 1", ".options method=gear reltol=1e-4", ".control",
            f"ac lin 1 {COIL_FREQUENCY:g} {COIL_FREQUENCY:g}", "let z = v(tankp) - v(tankn)",
            "let coil_r = real(z)", f"let coil_l = imag(z) / (2 * pi * {COIL_FREQUENCY:g})",
            'echo "coil_r = $&coil_r"', 'echo "coil_l = $&coil_l"', ".endc", ".end"]
    return "\n".join(body) + "\n"


def noise_frequencies(frequency):
    return {**{f"o{index}": offset for index, offset in enumerate(OFFSETS)},
            **{f"h{m}": m * frequency for m in range(1, HARMONICS + 1)}}


def referral_deck(title, includes, rail, band, vtune, current, frequency, emitter_dc=None):
    """Every source's density referred to the tank's p node, to the p emitter and to both emitters."""
    extra = pair_off(current, emitter_dc) + [
        "* reference injections: the tank's p node, the p emitter, both emitters",
        "ITANK 0 xvco.tankp dc 0 ac 0", f"IEMP 0 {CORE}emitp dc 0 ac 0",
        f"IEMN 0 {CORE}emitn dc 0 ac 0",
        "* the emitters' common mode", f"ECMP cmhalf 0 {CORE}emitp 0 0.5",
        f"ECMN cm cmhalf {CORE}emitn 0 0.5", "RCM cm 0 1meg"]
    control = [".control"]
    for name, f in noise_frequencies(frequency).items():
        sweep = f"lin 1 {f:.9g} {f:.9g}"
        for where, source, output, other in (
                ("tank", "itank", "v(xvco.tankp, xvco.tankn)", None),
                ("emitter", "iemp", f"v({CORE}emitp)", None),
                ("common", "iemp", "v(cm)", "iemn")):
            control += [f"alter {source} ac = 1"]
            control += [f"alter {other} ac = 1"] if other else []
            control += [f"ac {sweep}", f"let transfer = mag({output})",
                        f'echo "g_{where}_{name} = $&transfer"',
                        f"noise {output} {source} {sweep} 1", f"echo {MARK} {where} {name}",
                        "print all", f"echo {MARK} end", f"alter {source} ac = 0"]
            control += [f"alter {other} ac = 0"] if other else []
            control += ["destroy all"]
    control += [".endc", ".end"]
    return assembly(title, includes, rail, band, vtune, extra,
                    STEADY_OPTIONS) + "\n".join(control) + "\n"


def frequency_noise_deck(title, includes, rail, band, vtune, gains):
    """Each gate weighted by half its group's gain (Hz/V), since each moves only its own side."""
    extra, node = ["* frequency noise of the gate biases"], "0"
    for group in GROUPS:
        for side in ("p", "n"):
            upper = f"fsum_{side}_{group}"
            extra.append(f"E{side}_{group} {upper} {node} {CORE}gate{side}_{group} 0 "
                         f"{gains[group] / 2:.9g}")
            node = upper
    extra.append(f"RFSUM {node} 0 1meg")
    control = [".control", "alter vtunesrc ac = 1"]
    for index, offset in enumerate(OFFSETS):
        control += [f"noise v({node}) vtunesrc lin 1 {offset:.9g} {offset:.9g} 1",
                    f"echo {MARK} fm o{index}", "print all", "destroy all"]
    control += [f"echo {MARK} end", ".endc", ".end"]
    return assembly(title, includes, rail, band, vtune, extra,
                    STEADY_OPTIONS) + "\n".join(control) + "\n"


def impulse_spacing(period, phases=PHASES, stride=STRIDE):
    """Impulse spacing: whole periods that leave each window WINDOW_PERIODS after its settling
    time, then a fraction of a period, so that a target's consecutive impulses step
    stride / phases of a cycle and visit every phase once.

    The stride keeps the phases spread when the period drifts after the settling run: with a
    step of one phase, a drift of 0.14 % over 22 periods between a target's impulses bunched
    them into half the cycle.
    """
    if math.gcd(stride, phases) != 1:
        raise BenchError(f"stride {stride} shares a factor with {phases} phases")
    whole = math.ceil((SETTLE + GUARD) / period + WINDOW_PERIODS)
    return whole * period + period * stride / phases


PUSH_NODES = {"emitter": (f"{CORE}emitp", f"{CORE}emitn"), "tank": ("xvco.tankp", "xvco.tankn")}


def current_push_deck(title, includes, rail, band, vtune, emitter_dc, current, stop,
                      where="emitter"):
    """A steady run with the same DC current into both emitters (less tail current in effect) or
    into both tank nodes."""
    p_node, n_node = PUSH_NODES[where]
    extra = [f"* a small current into both {where} nodes",
             f"IPUSHP 0 {p_node} dc {current:.9g}", f"IPUSHN 0 {n_node} dc {current:.9g}"]
    control = [".control", "save v(xvco.tankp) v(xvco.tankn)",
               f"tran {PUSH_STEP:.3e} {stop:.4e} 0 {PUSH_STEP:.3e}",
               "let vd = v(xvco.tankp) - v(xvco.tankn)",
               f"meas tran span trig vd val=0 rise=1 td={PUSH_FROM:.3e} targ vd val=0 "
               f"rise={PUSH_CYCLES + 1} td={PUSH_FROM:.3e}", 'echo "span_s = $&span"', ".endc", ".end"]
    return assembly(title, includes, rail, band, vtune, extra, TRANSIENT_OPTIONS,
                    emitter_dc) + "\n".join(control) + "\n"


def impulse_deck(title, includes, rail, band, vtune, emitter_dc, times, charges, stop, probes,
                 wrdata):
    """Pulses into the tank's p node and the p emitter at the same times, charges given by
    target. Every run of a band carries both sources, so all of them take the same breakpoints."""
    times = [float(time) for time in times]
    stop = float(stop)
    tank = pulse_train(times, [float(charge) for charge in charges["tank"]])
    emitter = pulse_train(times, [float(charge) for charge in charges["emitter"]])
    extra = ["* charge into the tank's p node and into the p emitter",
             f"IIMPT 0 xvco.tankp pwl({tank})", f"IIMPE 0 {CORE}emitp pwl({emitter})"]
    control = [".control", "save " + " ".join(probes),
               f"tran {MAX_STEP:.3e} {stop!r} 0 {MAX_STEP:.3e}",
               "let vd = v(xvco.tankp) - v(xvco.tankn)", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {wrdata} vd " + " ".join(probes), ".endc", ".end"]
    return assembly(title, includes, rail, band, vtune, extra, TRANSIENT_OPTIONS,
                    emitter_dc) + "\n".join(control) + "\n"


def drive_deck(title, includes, rail, band, vtune, amplitude, frequency, wrdata):
    """The tank held to a differential sine of the given amplitude per side, the pair running."""
    sine = f"sin(0 {amplitude:.9g} {frequency:.9g})"
    extra = ["* a sine across the tank, its common mode left to the circuit",
             f"VDRIVEP xvco.tankp drivemid dc 0 {sine}", f"VDRIVEN drivemid xvco.tankn dc 0 {sine}"]
    control = [".control", "* the coil out of the way, as in the C-V",
               "alter l.xvco.xcoil.l1 = 1", "alter l.xvco.xcoil.l2 = 1",
               "save v(xvco.tankp) v(xvco.tankn) i(vdrivep)",
               f"tran {DRIVE_STEP:.3e} {DRIVE_STOP:.3e} 0 {DRIVE_STEP:.3e}",
               "let vd = v(xvco.tankp) - v(xvco.tankn)", "let id = -i(vdrivep)",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {wrdata} vd id", ".endc", ".end"]
    return assembly(title, includes, rail, band, vtune, extra, TRANSIENT_OPTIONS) \
        + "\n".join(control) + "\n"


# Waveforms

def fundamental(t, v, start, stop, frequency):
    """Complex amplitude of the fundamental over whole periods inside [start, stop]."""
    period = 1 / frequency
    cycles = math.floor((stop - start) / period * (1 + 1e-9))
    if cycles < 3:
        raise BenchError(f"fewer than 3 periods in [{start:.4g}, {stop:.4g}] s")
    grid = np.linspace(stop - cycles * period, stop, cycles * 64, endpoint=False)
    samples = np.interp(grid, t, v)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def settle_figures(wave, stop):
    t, vd = wave.scale, wave["vd"]
    start = stop - 1.5e-9
    crossings = isf.rising_crossings(t[t >= start], vd[t >= start])
    if crossings.size < 4:
        raise BenchError(f"the settling run has {crossings.size} rising crossings in its last 1.5 ns")
    period = (crossings[-1] - crossings[0]) / (crossings.size - 1)
    amplitude = abs(fundamental(t, wave["v(xvco.tankp)"], start, stop, 1 / period))
    return period, amplitude


def core_admittance(wave, frequency, stop=None):
    """The core's differential admittance from a drive run: the fundamental of the current into
    the p side over that of the differential voltage, over the last DRIVE_CYCLES periods."""
    stop = wave.scale[-1] if stop is None else stop
    start = stop - DRIVE_CYCLES / frequency
    voltage = fundamental(wave.scale, wave["vd"], start, stop, frequency)
    if not abs(voltage) > 0:
        raise BenchError("the drive run shows no voltage across the tank")
    return complex(fundamental(wave.scale, wave["id"], start, stop, frequency) / voltage)


# One band at mid-tune, step by step

@dataclass(frozen=True)
class Point:
    band: int
    tune: tuple

    @property
    def middle(self):
        return len(self.tune) // 2

    @property
    def vtune(self):
        return self.tune[self.middle]

    @property
    def tag(self):
        return f"b{self.band}"

    @property
    def title(self):
        return f"Kohtune model, band {self.band}"


class RunQueue:
    """Worker threads that take queued jobs by rank, and in the order queued within a rank."""

    def __init__(self, workers):
        self.jobs = queue.PriorityQueue()
        self.order = itertools.count()
        self.lock = threading.Lock()
        self.closed = False
        self.threads = [threading.Thread(target=self.work, daemon=True) for _ in range(workers)]
        for thread in self.threads:
            thread.start()

    def submit(self, rank, job):
        future = Future()
        with self.lock:
            if self.closed:
                raise BenchError("no run can be queued once the queue is shut down")
            self.jobs.put((rank, next(self.order), future, job))
        return future

    def work(self):
        while True:
            _, _, future, job = self.jobs.get()
            if job is None:
                return
            if not future.set_running_or_notify_cancel():
                continue
            try:
                result = job()
            except BaseException as error:
                future.set_exception(error)
            else:
                future.set_result(result)

    def shutdown(self, cancel=False):
        """Let the workers finish the runs they hold, and the queued ones unless cancel."""
        with self.lock:
            self.closed = True
            while cancel:
                try:
                    _, _, future, _ = self.jobs.get_nowait()
                except queue.Empty:
                    break
                future.cancel()
            for _ in self.threads:
                self.jobs.put((math.inf, next(self.order), None, None))
        for thread in self.threads:
            thread.join()


@dataclass(frozen=True)
class WaveJob:
    """A queued run that writes its waves to a file. Whoever asks for the result reads the
    file, so that reading the long impulse runs (seconds each) does not hold a worker."""
    run: Future
    path: Path
    required: tuple

    def result(self):
        self.run.result()
        return read_wrdata(self.path, required=self.required)


@dataclass
class Bench:
    pool: RunQueue
    folder: Path
    includes: list
    rail: float
    roles: Roles
    text: str = ""
    channels: dict = field(default_factory=lambda: dict.fromkeys(GROUPS, "vtune"))

    def run(self, name, text, read=None):
        """Queue one ngspice run at the rank of its kind; its future gives read(log), or the
        log itself."""
        def job():
            log = run_deck(self.folder, name, text, None)
            return read(log) if read else log
        return self.pool.submit(RANKS[name.split("_")[0]], job)

    def wave(self, name, text, required):
        return WaveJob(self.run(name, text), self.folder / f"{name}.dat", tuple(required))

    def args(self, point):
        """A deck's includes, rail, band and tuning input at the point."""
        return self.includes, self.rail, point.band, point.vtune

    def probed(self, name, times, areas):
        """The includes with the probed pair ahead of the netlist."""
        path = self.folder / f"{name}_probe.spice"
        path.write_text(series_probe(self.text, self.roles, times, areas))
        return [self.includes[0], path, *self.includes[1:]]


# operating point

@dataclass(frozen=True)
class OperatingPoint:
    i_c: float
    i_b: float
    g_m: float
    g_x: float
    rbx: float
    re: float
    biases: dict
    emitter: float = None
    channels: dict = field(default_factory=dict)

    @property
    def pair_current(self):
        return self.i_c + self.i_b


def read_operating_point(text, source, nets=(), points=0):
    """The pair's bias and parameters, and each of nets at the points tuning inputs."""
    channel_names = {net: [f"channel_{number}_{index}" for index in range(points)]
                     for number, net in enumerate(nets)}
    names = ["i_c", "i_b", "g_m", "g_x", "v_emitter", *(f"bias_{group}" for group in GROUPS),
             *(name for names_ in channel_names.values() for name in names_)]
    found = values(text, names, source)
    params = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("rbx", "re"):
            params[words[0]] = float(words[1])
    if set(params) != {"rbx", "re"}:
        raise BenchError(f"{source}: showmod printed no rbx or re for the pair")
    return OperatingPoint(found["i_c"], found["i_b"], found["g_m"], found["g_x"], params["rbx"],
                          params["re"], {group: found[f"bias_{group}"] for group in GROUPS},
                          found["v_emitter"],
                          {net: tuple(found[name] for name in names_)
                           for net, names_ in channel_names.items()})


def start_operating_point(bench, point):
    name = f"op_{point.tag}"
    nets = followers(bench.channels)
    deck = operating_deck(f"{point.title}: operating point", *bench.args(point), bench.roles,
                          point.tune, nets)
    return bench.run(name, deck, lambda text: read_operating_point(text, name, nets,
                                                                    len(point.tune)))


# C-V with the pair held off

@dataclass(frozen=True)
class Sweep:
    """The differential C at every tuning input, and with each group's bias moved by the gate
    offsets at mid-tune."""
    base: tuple
    groups: dict

    def gate_groups(self, middle, swing):
        offsets = np.array(sorted((*GATE_OFFSETS, 0.0)))
        groups = {}
        for group, caps in self.groups.items():
            shares = {0.0: 0.0, **{offset: cap - self.base[middle]
                                   for offset, cap in zip(GATE_OFFSETS, caps)}}
            capacitance = np.array([shares[offset] for offset in offsets])
            groups[group] = model.GateGroup(offsets, capacitance, swing[group])
        return groups


def read_sweep(text, points, source):
    names = [f"c_{index}_base" for index in range(points)] + [
        f"c_{group}_{step}" for group in GROUPS for step in range(len(GATE_OFFSETS))]
    found = values(text, names, source)
    return Sweep(tuple(found[f"c_{index}_base"] for index in range(points)),
                 {group: tuple(found[f"c_{group}_{step}"] for step in range(len(GATE_OFFSETS)))
                  for group in GROUPS})


def start_sweep(bench, point, op):
    name = f"cv_{point.tag}"
    deck = capacitance_deck(f"{point.title}: C-V with the pair held off", bench.includes,
                            bench.rail, point.band, point.tune, op.biases,
                            PAIR_OFF * op.pair_current, op.emitter)
    return bench.run(name, deck, lambda text: read_sweep(text, len(point.tune), name))


def channel_curves(channels, measured, tune):
    """Each group's channel voltage at every tuning input: vtune itself, or the measured net."""
    curves = {}
    for group, net in channels.items():
        curve = tuple(tune) if net == "vtune" else tuple(measured[net])
        if len(curve) != len(tune):
            raise BenchError(f"{net} has {len(curve)} values for {len(tune)} tuning inputs")
        curves[group] = curve
    return curves


def tuning_curve(sweep, tune, groups, coil, pair, channels=None):
    """The model's frequency at every tuning input. Each group is read at the shift of its own
    channel from mid-tune, so a group on a net that follows vtune moves as that net does."""
    middle = len(tune) // 2
    channels = channels or dict.fromkeys(groups, tuple(tune))
    curve = []
    for index, vtune in enumerate(tune):
        shift = {group: channels[group][middle] - channels[group][index] for group in groups}
        curve.append((vtune, model.tuning_frequency(coil["l"], coil["r"], sweep.base[index], groups,
                                                    shift, pair)))
    return curve


# settling run

def start_settle(bench, point, op):
    probes = ["v(xvco.tankp)", "v(xvco.tankn)"]
    name = f"settle_{point.tag}"
    deck = impulse_deck(f"{point.title}: settling", *bench.args(point), op.emitter, [],
                        {target: [] for target in TARGETS}, START, probes, f"{name}.dat")
    return bench.run(name, deck, lambda _: settle_figures(
        read_wrdata(bench.folder / f"{name}.dat", required=("vd", *probes)), START))


# impulse runs

@dataclass(frozen=True)
class Schedule:
    times: np.ndarray
    spacing: float
    stop: float
    charge: float
    area: float = SERIES_AREA


def impulse_schedule(period, charge, phases=PHASES):
    """Impulses into the targets in turn, phases of each."""
    spacing = impulse_spacing(period, phases)
    times = START + spacing * np.arange(1, len(TARGETS) * phases + 1)
    return Schedule(times, spacing, float(times[-1] + spacing), charge)


def in_turn(targets, size, count):
    """Each target's impulses of the given size in its own block of slots, zero elsewhere."""
    block = count // len(targets)
    return {target: [size if index // block == number else 0.0 for index in range(count)]
            for number, target in enumerate(targets)}


def reference_probes(roles_):
    return ["v(xvco.tankp)", "v(xvco.tankn)", f"v({CORE}emitp)", f"@{pair_name(roles_.pair)}[ic]",
            *(f"v({CORE}gatep_{group})" for group in GROUPS)]


def start_impulses(bench, point, schedule, emitter_dc):
    """The charge and series impulse runs and their reference run. Every run carries every
    source, silent where it is not its turn, so that all three take the same breakpoints."""
    count = schedule.times.size
    charges = {"silent": in_turn(TARGETS, 0.0, count),
               "loud": in_turn(TARGETS, schedule.charge, count)}
    series = {"silent": in_turn(SERIES_TARGETS, 0.0, count),
              "loud": in_turn(SERIES_TARGETS, schedule.area, count)}
    tank = ["v(xvco.tankp)", "v(xvco.tankn)"]
    runs = {"reference": (charges["silent"], series["silent"], reference_probes(bench.roles)),
            "impulse": (charges["loud"], series["silent"], tank),
            "series": (charges["silent"], series["loud"], tank)}
    jobs = {}
    for kind, (charge, area, probes) in runs.items():
        name = f"{kind}_{point.tag}"
        includes = bench.probed(name, schedule.times, area)
        deck = impulse_deck(f"{point.title}: {kind} run", includes, bench.rail, point.band,
                            point.vtune, emitter_dc, schedule.times, charge, schedule.stop, probes,
                            f"{name}.dat")
        jobs[kind] = bench.wave(name, deck, ("vd", *probes))
    return jobs


@dataclass(frozen=True)
class Steady:
    frequency: float
    amplitude: float
    n: float
    junction: float
    swing: dict
    current: object


def steady_state(reference, stop, roles_):
    """Frequency, swing and the p transistor's collector current over the cycle, from the end of
    the reference run, with x measured from the tank's positive peak."""
    t = reference.scale
    window = t >= stop - MEASURE
    crossings = isf.rising_crossings(t[window], reference["vd"][window])
    if crossings.size < 3:
        raise BenchError(f"the reference run has {crossings.size} rising crossings at its end")
    frequency = (crossings.size - 1) / (crossings[-1] - crossings[0])

    def amplitude_of(probe):
        return fundamental(t, reference[probe], stop - MEASURE, stop, frequency)

    tank = amplitude_of("v(xvco.tankp)")
    emitter = amplitude_of(f"v({CORE}emitp)")
    swing = {group: abs(amplitude_of(f"v({CORE}gatep_{group})")) for group in GROUPS}
    x = 2 * np.pi * frequency * t[window] + np.angle(amplitude_of("vd"))
    current = model.measured_current(x, reference[f"@{pair_name(roles_.pair)}[ic]"][window])
    junction = abs(tank - emitter)
    return Steady(frequency, abs(tank), junction / abs(tank), junction, swing, current)


def read_isf(waves, schedule):
    """Every target's ISF, every impulse read at its centroid: the tank and emitter charge in
    rad/C, the series voltages at the base and emitter in rad/(V s). Each window is read at the
    phase it settles to, because the amplitude is still relaxing when the window opens; the
    time constant of each run is kept under the run's name."""
    reference = waves["reference"]
    found, relaxation = {}, {}
    for kind, targets, size in (("impulse", TARGETS, schedule.charge),
                                ("series", SERIES_TARGETS, schedule.area)):
        run = waves[kind]
        result = isf.extract_isf(reference.scale, reference["vd"], run.scale, run["vd"],
                                 pulse_centroids(schedule.times), size, 1.0, SETTLE, GUARD,
                                 spacing=schedule.spacing, relaxation="fit")
        relaxation[kind] = result.relaxation
        block = result.phases.size // len(targets)
        for number, target in enumerate(targets):
            part = slice(number * block, (number + 1) * block)
            found[target] = isf.isf_fourier(result.phases[part], result.gamma[part], HARMONICS)
    return found, relaxation


# steady runs with a small current into both emitters

def push_stop(period):
    """The end of a push run: its measure and one period to spare."""
    return PUSH_FROM + (PUSH_CYCLES + 2) * period


def start_pushes(bench, point, op, period):
    """Both signs of the push into the emitters and into the tank nodes, by node."""
    current = PUSH_SHARE * op.pair_current
    jobs = {}
    for where in PUSH_NODES:
        for sign, kind in ((1, "up"), (-1, "down")):
            name = f"push_{where}_{point.tag}_{kind}"
            title = f"{point.title}: {sign * current * 1e6:+.1f} uA into both {where} nodes"
            deck = current_push_deck(title, *bench.args(point), op.emitter, sign * current,
                                     push_stop(period), where)
            jobs[where, sign] = bench.run(
                name, deck, lambda text, name=name: values(text, ["span_s"], name)["span_s"])
    return current, jobs


def push_gain(spans, current):
    """df / di for a current into both emitters, from the spans of PUSH_CYCLES periods."""
    if not (spans[1] > 0 and spans[-1] > 0 and current > 0):
        raise BenchError(f"push runs: spans {spans} and current {current} must be positive")
    return (PUSH_CYCLES / spans[1] - PUSH_CYCLES / spans[-1]) / (2 * current)


# densities referred to the tank node, the p emitter and both emitters

def start_referral(bench, point, op, period):
    name = f"referral_{point.tag}"
    deck = referral_deck(f"{point.title}: sources referred to the tank and emitters",
                         *bench.args(point), PAIR_OFF * op.pair_current, 1 / period,
                         op.emitter)
    frequencies = noise_frequencies(1 / period)
    return bench.run(name, deck,
                     lambda text: referred_densities(text, frequencies, bench.roles, name))


def referred_densities(text, frequencies, roles_, source):
    """Each role's current density (A^2/Hz) at every noise frequency, and the tank's sources
    at f0."""
    parts = blocks(text, source)
    gain_names = [f"g_{where}_{name}" for where in ("tank", "emitter", "common")
                  for name in frequencies]
    gain = values(text, gain_names, source)
    densities = {"tank": {}, "tail": {}, "mirror": {}}
    sources = []
    for name in frequencies:
        for where, role in (("tank", "tank"), ("emitter", "tail"), ("common", "mirror")):
            block = f"{where} {name}"
            if block not in parts:
                raise BenchError(f"{source}: the {block} noise block is missing")
            noise = device_noise(parts[block], f"{source} ({block})")
            transfer = gain[f"g_{where}_{name}"]
            if not transfer > 0:
                raise BenchError(f"{source}: no transfer from the {where} injection at {name}")
            total = 0.0
            for generator, density in noise.items():
                path = instance_of(generator)
                if roles_.role(path) != role or where == "emitter" and path not in roles_.tail_p:
                    continue
                referred = density ** 2 / transfer ** 2
                total += referred
                if where == "tank" and name == "h1":
                    sources.append((generator, referred))
            densities[role][name] = total
    return densities, sources


# gate-bias frequency noise

def start_fm(bench, point, gains):
    name = f"fm_{point.tag}"
    deck = frequency_noise_deck(f"{point.title}: gate-bias frequency noise", *bench.args(point),
                                gains)
    return bench.run(name, deck, lambda text: fm_densities(text, name))


def fm_densities(text, source):
    """Frequency noise (Hz/rtHz) at every offset, the bench's own sources left out."""
    parts = blocks(text, source)
    density = {}
    for index, offset in enumerate(OFFSETS):
        block = parts.get(f"fm o{index}")
        if block is None:
            raise BenchError(f"{source}: the noise block at {offset:g} Hz is missing")
        noise = device_noise(block, source)
        density[offset] = math.sqrt(sum(value ** 2 for generator, value in noise.items()
                                        if not left_out(instance_of(generator))))
        if offset == OFFSET:
            check_resistor_noise(resistor_noise(block, source), 3 * len(GROUPS), source)
    return density


# the pair's share of the tank capacitance

def start_drive(bench, point, amplitude, frequency):
    name = f"drive_{point.tag}"
    deck = drive_deck(f"{point.title}: tank driven at its amplitude", *bench.args(point),
                      amplitude, frequency, f"{name}.dat")
    return bench.run(name, deck, lambda _: core_admittance(
        read_wrdata(bench.folder / f"{name}.dat", required=("vd", "id")), frequency))


# A band's figures

@dataclass
class BandRun:
    """What a band's runs have given so far."""
    point: Point
    op: OperatingPoint = None
    sweep: Sweep = None
    period: float = None
    schedule: Schedule = None
    steady: Steady = None
    isf: dict = None
    relaxation: dict = None
    unread: str = None
    groups: dict = None
    admittance: complex = None
    pair: float = None
    gains: dict = None
    channels: dict = None


@dataclass
class Band:
    band: int
    figures: dict
    isf: dict
    densities: dict
    sources: list
    tuning: list
    current: object
    channels: dict = None
    # why the ISF could not be read, where it could not; the band's total is then a lower bound
    unread: str = None


def band_result(run, coil, push, referral, fm, temp):
    point, op, steady = run.point, run.op, run.steady
    densities, sources = referral
    tuning = tuning_curve(run.sweep, point.tune, run.groups, coil, run.pair, run.channels)
    f_model = tuning[point.middle][1]
    grid = model.phases()
    figures = dict(
        f_model_ghz=f_model / 1e9, f_tran_ghz=steady.frequency / 1e9,
        freq_error_pct=model.frequency_error_pct(f_model, steady.frequency),
        pair_capacitance_ff=run.pair * 1e15, drive_conductance_ms=run.admittance.real * 1e3,
        amplitude_v=steady.amplitude, n=steady.n, a_e=steady.junction / model.thermal_voltage(temp),
        i_bias_ma=op.i_c * 1e3, r_base_ohm=op.rbx + 1 / op.g_x, r_emitter_ohm=op.re,
        gm_ratio=op.g_m / op.i_c, r_tank_ohm=model.tank_resistance(densities["tank"]["h1"], temp),
        coil_l_nh=coil["l"] * 1e9, coil_r_ohm=coil["r"], settle_period_ps=run.period * 1e12,
        charge_fc=run.schedule.charge * 1e15,
        current_push_ghz_a=push["emitter"] / 1e9, tank_push_ghz_a=push["tank"] / 1e9,
        **{f"gate_swing_v_{group}": steady.swing[group] for group in GROUPS},
        **{f"gate_gain_ghz_v_{group}": run.gains[group] / 1e9 for group in GROUPS})
    try:
        figures["amplitude_eq1_v"] = model.tank_amplitude(steady.n, op.i_c, figures["r_tank_ohm"],
                                                          temp)
    except ValueError as error:
        raise BenchError(f"band {point.band}: eq. 1 gives no amplitude: {error}") from None
    figures["fm_density_hz"] = fm[OFFSET]
    figures["i_mean_ma"] = float(np.mean(steady.current(grid))) * 1e3
    figures["pulse_phase_rad"] = float(np.angle(np.exp(1j * grid[np.argmax(steady.current(grid))])))
    if run.isf is None:
        return Band(point.band, figures, None, {**densities, "fm": fm}, sources, tuning,
                    steady.current, run.channels, run.unread)
    # The impulses read the ISF's mean poorly, because any error common to every step adds to
    # it, so the emitter's and the tank's means come from the static frequency shift: a current
    # i into both emitters (or both tank nodes) moves the frequency by K i, which is
    # 2 * h0 / (2 pi) per node. The tank's mean matters because the tank node's density at the
    # offset is some 90 times that at f0.
    isf_emitter = model.with_mean(run.isf["emitter"], math.pi * push["emitter"])
    isf_tank = model.with_mean(run.isf["tank"], math.pi * push["tank"])
    figures.update(
        isf_tank_rms=isf_tank.rms,
        isf_emitter_rms=isf_emitter.rms, eq17_ratio=isf_emitter.rms / isf_tank.rms,
        isf_base_rms=run.isf["base"].rms, isf_base_mean=run.isf["base"].dc,
        isf_emitter_series_rms=run.isf["emitter_series"].rms,
        isf_emitter_series_mean=run.isf["emitter_series"].dc,
        isf_tank_mean_impulse=run.isf["tank"].dc, isf_tank_mean_static=isf_tank.dc,
        isf_emitter_mean_impulse=run.isf["emitter"].dc,
        isf_emitter_mean_static=isf_emitter.dc)
    figures.update({f"relaxation_ns_{kind}": tau * 1e9
                    for kind, tau in run.relaxation.items() if tau is not None})
    return Band(point.band, figures, {**run.isf, "emitter": isf_emitter, "tank": isf_tank},
                {**densities, "fm": fm},
                sources, tuning, steady.current, run.channels)


def contributions(band, temp, offset):
    """Each named contribution at the offset, as a power ratio per hertz."""
    f = band.figures
    index = OFFSETS.index(offset)
    gate_bias = model.frequency_modulation(band.densities["fm"][offset], offset)
    if band.isf is None:
        # only the term that needs no ISF: the sum of these is a lower bound
        return {"gate_bias": gate_bias}

    def at(role):
        density = band.densities[role]
        return {0: density[f"o{index}"], **{m: density[f"h{m}"] for m in range(1, HARMONICS + 1)}}

    return {
        "tank": model.stationary(band.isf["tank"], at("tank"), offset),
        "collector_shot": model.shot_at_emitter(band.isf["emitter"], band.current, offset),
        "base_resistance": model.series_voltage_noise(band.isf["base"], f["r_base_ohm"], temp,
                                                      offset),
        "emitter_resistance": model.series_voltage_noise(band.isf["emitter_series"],
                                                         f["r_emitter_ohm"], temp, offset),
        "tail": 2 * model.stationary(band.isf["emitter"], at("tail"), offset),
        "mirror": model.stationary(model.scaled(model.even_part(band.isf["emitter"]), 2),
                                   at("mirror"), offset),
        "gate_bias": gate_bias,
    }


def letter_terms(band, temp, offset):
    """The pair's terms by the letter's closed forms, eq. 17 to 21 and eq. 22 to 31, on the
    measured tank ISF, with g_m(x) undegenerated as eq. 26 has it."""
    if band.isf is None:
        return {}
    f = band.figures
    n = f["n"]
    return {
        "collector_shot": model.collector_shot(band.isf["tank"], n, band.current, offset),
        "base_resistance": model.series_resistance_noise(
            band.isf["tank"], n, band.current, f["r_base_ohm"], temp, offset, f["gm_ratio"]),
        "emitter_resistance": model.series_resistance_noise(
            band.isf["tank"], n, band.current, f["r_emitter_ohm"], temp, offset, f["gm_ratio"]),
    }


# A corner

def start_coil(bench):
    deck = coil_deck("Kohtune model: the coil alone", bench.includes)
    return bench.run("coil", deck, read_coil)


def read_coil(text):
    found = values(text, ["coil_r", "coil_l"], "coil")
    if not (found["coil_l"] > 0 and found["coil_r"] > 0):
        raise BenchError(f"coil: L {found['coil_l']} and R {found['coil_r']} must be positive")
    return {"l": found["coil_l"], "r": found["coil_r"]}


def measure_band(bench, point, coil_job, temp):
    """One band's runs in the order they need each other. Every band has its own thread for
    this, so each band's next runs are queued as soon as its own runs allow."""
    run = BandRun(point)
    run.op = start_operating_point(bench, point).result()
    run.channels = channel_curves(bench.channels, run.op.channels, point.tune)

    # settling and the C-V, then the impulse runs and the runs that need only the period
    settle = start_settle(bench, point, run.op)
    sweep = start_sweep(bench, point, run.op)
    run.period, amplitude = settle.result()
    run.sweep = sweep.result()
    charge = CHARGE_SHARE * 2 * run.sweep.base[point.middle] * amplitude
    run.schedule = impulse_schedule(run.period, charge)
    impulses = start_impulses(bench, point, run.schedule, run.op.emitter)
    current, pushes = start_pushes(bench, point, run.op, run.period)
    referral = start_referral(bench, point, run.op, run.period)
    coil = coil_job.result()

    # ISF and steady state; the drive runs at the model's own frequency
    waves = {kind: job.result() for kind, job in impulses.items()}
    run.steady = steady_state(waves["reference"], run.schedule.stop, bench.roles)
    try:
        run.isf, run.relaxation = read_isf(waves, run.schedule)
    except isf.RelaxationTooSlow as error:
        run.unread = f"band {point.band}: {error}"
    del waves
    run.groups = run.sweep.gate_groups(point.middle, run.steady.swing)
    base = run.sweep.base[point.middle]
    frequency = model.tuning_frequency(coil["l"], coil["r"], base, run.groups)

    # the pair's share of the capacitance, then the gate-bias noise at the gains it gives
    run.admittance = start_drive(bench, point, run.steady.amplitude, frequency).result()
    run.pair = model.pair_capacitance(run.admittance, frequency, base, run.groups)
    run.gains = model.gate_gains(coil["l"], coil["r"], base, run.groups, run.pair)
    fm = start_fm(bench, point, run.gains)

    push = {where: push_gain({sign: pushes[where, sign].result() for sign in (1, -1)}, current)
            for where in PUSH_NODES}
    return band_result(run, coil, push, referral.result(), fm.result(), temp)


def measure_corner(folder, includes, netlist_text, rail, temp_celsius):
    """Every band side by side on one queue of WORKERS ngspice runs."""
    temp = model.kelvin(temp_celsius)
    tune = tuple(tuning_inputs(rail))
    runs = RunQueue(WORKERS)
    bands = ThreadPoolExecutor(max_workers=len(BANDS))
    try:
        bench = Bench(runs, Path(folder), includes, rail, roles(netlist_text), netlist_text,
                      channel_nets(netlist_text))
        coil = start_coil(bench)
        jobs = [bands.submit(measure_band, bench, Point(band, tune), coil, temp)
                for band in BANDS]
        done, _ = wait(jobs, return_when=FIRST_EXCEPTION)
        for job in jobs:
            if job in done and job.exception() is not None:
                raise job.exception()
        return [job.result() for job in jobs], temp
    finally:
        runs.shutdown(cancel=True)
        bands.shutdown(wait=True)


def figures_of(bands, temp):
    printed = {}
    totals, errors = {}, {}
    for band in bands:
        parts = contributions(band, temp, OFFSET)
        total = sum(parts.values())
        totals[band.band] = float(model.dbc(total))
        errors[band.band] = band.figures["freq_error_pct"]
        printed[f"pn_b{band.band}_dbc_hz"] = totals[band.band]
        for name, value in parts.items():
            printed[f"pn_b{band.band}_{name}_dbc_hz"] = float(model.dbc(value))
        for name, value in letter_terms(band, temp, OFFSET).items():
            letter = float(model.dbc(value))
            printed[f"pn_b{band.band}_{name}_letter_dbc_hz"] = letter
            printed[f"pn_b{band.band}_{name}_impulse_over_letter_db"] = \
                printed[f"pn_b{band.band}_{name}_dbc_hz"] - letter
        for name, value in band.figures.items():
            printed[f"{name}_b{band.band}"] = value
    unread = [band for band in bands if band.isf is None]
    if unread:
        # Each unread band's total is the gate-bias term alone, a lower bound; the worst band
        # is then a lower bound too, and it decides only above every limit on it.
        bound = max(totals[band.band] for band in unread)
        reasons = "; ".join(band.unread for band in unread)
        if bound <= SPEC_PHASE_NOISE:
            raise BenchError(f"{reasons}; the terms that need no ISF give {bound:.2f} dBc/Hz "
                             f"there, within the specification's {SPEC_PHASE_NOISE:g}, so the "
                             "phase noise is undecided")
        print(f"model_bench: {reasons}; phase noise is a lower bound from the terms that need "
              "no ISF", file=sys.stderr)
    printed = {"pn_dbc_hz": model.worst_band(totals),
               "freq_error_pct": model.worst_band(errors),
               "pn_lower_bound_bands": len(unread), **printed}
    return printed


def breakdown(bands, temp, corner):
    """The named breakdown: every contribution against offset, and the loudest tank sources."""
    lines = [f"corner {corner}"]
    for band in bands:
        lines.append(f"band {band.band}")
        lines.append("offset_hz  total  " + "  ".join(contributions(band, temp, OFFSET)))
        for offset in OFFSETS:
            parts = contributions(band, temp, offset)
            lines.append(f"{offset:9.3g}  {float(model.dbc(sum(parts.values()))):7.2f}  "
                         + "  ".join(f"{float(model.dbc(value)):7.2f}" for value in parts.values()))
        loudest = max(value for _, value in band.sources)
        lines.append("tank sources at f0 within 10 dB of the loudest, A^2/Hz at the p node")
        for source, value in sorted(band.sources, key=lambda item: -item[1]):
            if value >= loudest / 10:
                lines.append(f"  {source}  {value:.3e}  {10 * math.log10(value / loudest):6.1f} dB")
        # groups whose channel follows vtune through another net get its voltage beside them
        moved = [group for group, curve in (band.channels or {}).items()
                 if not np.allclose(curve, [vtune for vtune, _ in band.tuning])]
        lines.append("vtune_v  f_model_ghz" + "".join(f"  channel_{group}_v" for group in moved))
        lines += [f"{vtune:7.3f}  {frequency / 1e9:8.4f}"
                  + "".join(f"  {band.channels[group][index]:7.3f}" for group in moved)
                  for index, (vtune, frequency) in enumerate(band.tuning)]
    return "\n".join(lines) + "\n"


INCLUDE = re.compile(r"""(?im)^\s*\.include\s+['"]?([^'"\s]+)""")


def netlist_text(paths, seen=None):
    """The files' text with their relative .include files read in, each once."""
    seen = set() if seen is None else seen
    parts = []
    for path in map(Path, paths):
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        text = path.read_text()
        parts.append(text)
        inner = [path.parent / name for name in INCLUDE.findall(text) if not Path(name).is_absolute()]
        parts.append(netlist_text([name for name in inner if name.exists()], seen))
    return "\n".join(parts)


def signoff_bench():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        rail = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: run under signoff, or give --corner") \
            from None
    except ValueError as error:
        raise BenchError(f"corner settings: {error}") from None
    snapshot(folder / "source", FIXTURES)
    includes = [header, netlist, *(folder / "source" / path for path in FIXTURES)]
    write_spiceinit(folder)
    text = netlist_text([netlist, *(folder / "source" / path for path in FIXTURES)])
    bands, temp_kelvin = measure_corner(folder, includes, text, rail, temp)
    (folder / "model.txt").write_text(breakdown(bands, temp_kelvin, corner))
    return figures_of(bands, temp_kelvin)


def prepare(work, extracted=None):
    """Copy the netlists under work/source once; returns the core to use, or None for the schematic."""
    source = work / "source"
    sources = schematic_sources()
    core = None
    if extracted is not None:
        relative = str(Path(extracted).resolve().relative_to(ROOT))
        sources.append(relative)
        core = source / relative
    snapshot(source, sources)
    return source, core


def corner_run(corner, work, prepared):
    source, core = prepared
    folder = work / corner
    includes, rail = corner_setup(folder, corner, source, core)
    text = netlist_text(includes[1:])
    return measure_corner(folder, includes, text, rail, CORNERS[corner]["temp"])


def datasheet_plots(results, out):
    """Model tuning curves of every band at every corner, and phase noise against offset at tt."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colors = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}
    styles = {0: "-", 1: "--", 2: ":"}
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, (bands, _) in results.items():
        for band in bands:
            tune, freq = zip(*band.tuning)
            axes.plot(tune, [value / 1e9 for value in freq], marker="o", markersize=3,
                      color=colors.get(corner), linestyle=styles.get(band.band, "-."),
                      label=f"{corner}, band {band.band}")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency from the model (GHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small", ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "model_tuning.png")
    plt.close(figure)

    bands, temp = results["tt"]
    figure, axes = plt.subplots(1, len(bands), figsize=(4.5 * len(bands), 4), dpi=100,
                                sharey=True)
    for axis, band in zip(np.atleast_1d(axes), bands):
        parts = {name: [] for name in contributions(band, temp, OFFSET)}
        totals = []
        for offset in OFFSETS:
            values_at = contributions(band, temp, offset)
            totals.append(float(model.dbc(sum(values_at.values()))))
            for name, value in values_at.items():
                parts[name].append(float(model.dbc(value)))
        axis.semilogx(OFFSETS, totals, color="black", linewidth=2, label="total")
        for name, curve in parts.items():
            axis.semilogx(OFFSETS, curve, linewidth=1, label=name.replace("_", " "))
        axis.set_title(f"tt, band {band.band}, mid-tune")
        axis.set_xlabel("offset (Hz)")
        axis.grid(alpha=0.3, which="both")
    np.atleast_1d(axes)[0].set_ylabel("L (dBc/Hz), model estimate")
    np.atleast_1d(axes)[0].set_ylim(-160, -70)
    np.atleast_1d(axes)[-1].legend(fontsize="x-small", loc="upper right")
    figure.tight_layout()
    figure.savefig(out / "model_phase_noise.png")
    plt.close(figure)


def datasheet(work, out, extracted):
    """Every corner side by side, then doc/model.txt and the two plots."""
    corners = ("tt", "ss", "ff")
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        prepared = prepare(work, extracted)
        futures = {corner: pool.submit(corner_run, corner, work, prepared) for corner in corners}
        results = {corner: future.result() for corner, future in futures.items()}
    view = f"the extracted core ({extracted})" if extracted else "the schematic"
    write_datasheet(results, out, view)


def write_datasheet(results, out, view):
    lines = [f"# generated by make model (python3 -m kohtune.model_bench --datasheet) on {view}; "
             "phase noise is an estimate from .noise through the ISF"]
    for corner, (bands, temp) in results.items():
        lines.append("")
        lines += [f"{name} = {value:.6g}" for name, value in figures_of(bands, temp).items()]
        lines.append(breakdown(bands, temp, corner))
    out.mkdir(parents=True, exist_ok=True)
    (out / "model.txt").write_text("\n".join(lines) + "\n")
    datasheet_plots(results, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--corner", choices=list(CORNERS),
                      help="one corner outside signoff, on the schematic unless --extracted")
    mode.add_argument("--datasheet", action="store_true",
                      help="tt, ss and ff side by side, writing model.txt and the plots to --out")
    parser.add_argument("--extracted", help="the core's extracted netlist")
    parser.add_argument("--work", default="build/model")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        if args.datasheet:
            datasheet(ROOT / args.work, ROOT / args.out, args.extracted)
            return 0
        if args.corner:
            bands, temp = corner_run(args.corner, ROOT / args.work,
                                     prepare(ROOT / args.work, args.extracted))
            print(breakdown(bands, temp, args.corner), end="")
            printed = figures_of(bands, temp)
        else:
            printed = signoff_bench()
    except (SpiceError, BenchError, model.ModelError, isf.IsfError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
