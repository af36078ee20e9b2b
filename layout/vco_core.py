# Kohtune drawn core vco_core, kit PCells placed and wired by hand (klayout -zz -r)
import math

import klayout.db as db

# Device sizes by the netlists' instance names, in um; resistors name their kit model
SIZES = {
    # colpitts_pair
    "XQ1": dict(Nx=8), "XQ2": dict(Nx=8),
    "XC1P": dict(w=19.4, l=19.4), "XC1N": dict(w=19.4, l=19.4),
    "XC2": dict(w=17.55, l=17.55),
    # varactor bias generator, string and tap filters
    "XMcascode": dict(w=8, l=1, ng=1),
    "XMsink": dict(w=8, l=0.2, ng=2),
    "XRSINK": dict(w=0.5, l=150, model="rhigh"),
    "XMpd": dict(w=12, l=6, ng=2), "XMpo": dict(w=12, l=6, ng=2),
    "XRS_TOP": dict(w=0.5, l=159, model="rhigh"), "XRS_HIGH": dict(w=0.5, l=144, model="rhigh"),
    "XRS_MIDDLE": dict(w=0.5, l=146, model="rhigh"), "XRS_LOW": dict(w=0.5, l=592, model="rhigh"),
    "XCS_TOP": dict(w=57.7, l=57.7),
    "XRF_TOP": dict(w=0.5, l=368, model="rhigh"), "XCF_TOP": dict(w=89.4, l=89.4),
    "XRF_HIGH": dict(w=0.5, l=368, model="rhigh"), "XCF_HIGH": dict(w=89.4, l=89.4),
    "XRF_MIDDLE": dict(w=0.5, l=368, model="rhigh"), "XCF_MIDDLE": dict(w=89.4, l=89.4),
    "XRF_LOW": dict(w=0.5, l=368, model="rhigh"), "XCF_LOW": dict(w=89.4, l=89.4),
    # varactor gate groups, in tuning order
    "XCP_TOP": dict(w=12.65, l=12.65), "XCN_TOP": dict(w=12.65, l=12.65),
    "XRFP_TOP": dict(w=1, l=7.5, model="rppd"), "XRFN_TOP": dict(w=1, l=7.5, model="rppd"),
    "XMP_TOP": dict(w=36, l=0.25, ng=12), "XMN_TOP": dict(w=36, l=0.25, ng=12),
    "XCP_HIGH": dict(w=12.1, l=12.1), "XCN_HIGH": dict(w=12.1, l=12.1),
    "XRFP_HIGH": dict(w=1, l=7.5, model="rppd"), "XRFN_HIGH": dict(w=1, l=7.5, model="rppd"),
    "XMP_HIGH": dict(w=30, l=0.25, ng=10), "XMN_HIGH": dict(w=30, l=0.25, ng=10),
    "XCP_MIDDLE": dict(w=12.1, l=12.1), "XCN_MIDDLE": dict(w=12.1, l=12.1),
    "XRFP_MIDDLE": dict(w=1, l=7.5, model="rppd"), "XRFN_MIDDLE": dict(w=1, l=7.5, model="rppd"),
    "XMP_MIDDLE": dict(w=27, l=0.25, ng=9), "XMN_MIDDLE": dict(w=27, l=0.25, ng=9),
    "XCP_LOW": dict(w=11.15, l=11.15), "XCN_LOW": dict(w=11.15, l=11.15),
    "XRFP_LOW": dict(w=1, l=7.5, model="rppd"), "XRFN_LOW": dict(w=1, l=7.5, model="rppd"),
    "XMP_LOW": dict(w=30, l=0.25, ng=10), "XMN_LOW": dict(w=30, l=0.25, ng=10),
    # band_switch
    "XCP": dict(w=9.4, l=9.4), "XCN": dict(w=9.4, l=9.4),
    "XM": dict(w=36, l=0.13, ng=4),
    "XRP": dict(w=0.5, l=39, model="rppd"), "XRN": dict(w=0.5, l=39, model="rppd"),
    "XRT": dict(w=0.5, l=78.5, model="rppd"), "XRB": dict(w=0.5, l=78.5, model="rppd"),
    "XMfoot": dict(w=1, l=0.13, ng=1),
    # tail_mirror
    "XMref": dict(w=28, l=0.2, ng=4), "XRSTACK": dict(w=2, l=9.35, model="rppd"),
    "XMen": dict(w=8, l=0.13, ng=2), "XMoff": dict(w=2, l=0.13, ng=1),
    "XMtailp": dict(w=245, l=0.2, ng=35), "XMtailn": dict(w=245, l=0.2, ng=35),
    "XMbufp": dict(w=140, l=0.2, ng=20), "XMbufn": dict(w=140, l=0.2, ng=20),
    "XMct": dict(w=28, l=0.2, ng=4),
    # centre tap
    "XRCM": dict(w=10, l=1.6, model="rppd"), "XRDROP": dict(w=4, l=4.8, model="rppd"), "XCCT": dict(w=36, l=36),
}

GRID = 0.005
MIM_AREA_MAX = 5600.0  # MIM.g allows 5625 um2 per device
SEGMENT_MAX = 48.0     # longest straight resistor segment
SEGMENT_GAP = 1.0
STRING_LEG_MAX = 75.0  # the bias string stands under the first filter plate

# bent poly resistors, as the kit's model and Magic's centre line see them
KAPPA = 1.85
BEND_SPACE = 0.18
W_EFF = {"rhigh": lambda w: w - 0.04, "rppd": lambda w: w + 0.006}
BEND_TOLERANCE = 0.009  # LVS holds a resistor's length to 1 %

M1, M2, M3, M4, M5, TM1, TM2 = 1, 2, 3, 4, 5, 6, 7
METAL = {M1: (8, 0), M2: (10, 0), M3: (30, 0), M4: (50, 0), M5: (67, 0), TM1: (126, 0), TM2: (134, 0)}
# cut below each metal: layer, size, space, enclosure
CUT = {M2: ((19, 0), 0.19, 0.29, 0.05), M3: ((29, 0), 0.19, 0.29, 0.05), M4: ((49, 0), 0.19, 0.29, 0.05),
       M5: ((66, 0), 0.19, 0.29, 0.05), TM1: ((125, 0), 0.42, 0.42, 0.42), TM2: ((133, 0), 0.9, 1.06, 0.5)}
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vco_core")


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{snap(value):.3f}u"


# shapes

def box(spec, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))


def metal(level, x1, y1, x2, y2):
    box(METAL[level], x1, y1, x2, y2)


def cuts(level, x1, y1, x2, y2):
    spec, size, space, margin = CUT[level]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * margin + space) / pitch + 1e-6))
    rows = max(1, int((y2 - y1 - 2 * margin + space) / pitch + 1e-6))
    x0 = snap((x1 + x2 - columns * pitch + space) / 2)
    y0 = snap((y1 + y2 - rows * pitch + space) / 2)
    for i in range(columns):
        for j in range(rows):
            box(spec, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(low, high, x1, y1, x2, y2):
    for level in range(low, high + 1):
        metal(level, x1, y1, x2, y2)
        if level > low:
            cuts(level, x1, y1, x2, y2)


def wire(level, points, width=0.4):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        metal(level, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def via(low, high, x, y, size=0.4):
    stack(low, high, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(level, text, x, y):
    spec = METAL[level]
    top.shapes(layout.layer(spec[0], 25)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def port(level, text, x1, y1, x2, y2):
    metal(level, x1, y1, x2, y2)
    label(level, text, (x1 + x2) / 2, (y1 + y2) / 2)


def contacts(x1, y1, x2, y2):
    pitch = 0.36
    columns = max(1, int((x2 - x1 - 0.14 + 0.18) / pitch + 1e-6))
    rows = max(1, int((y2 - y1 - 0.14 + 0.18) / pitch + 1e-6))
    x0 = snap((x1 + x2 - columns * pitch + 0.2) / 2)
    y0 = snap((y1 + y2 - rows * pitch + 0.2) / 2)
    for i in range(columns):
        for j in range(rows):
            box(CONT, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + 0.16, y0 + j * pitch + 0.16)


def ptap(x1, y1, x2, y2):
    box(ACTIV, x1, y1, x2, y2)
    box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    metal(M1, x1, y1, x2, y2)
    contacts(x1, y1, x2, y2)


def ntap(x1, y1, x2, y2):
    box(ACTIV, x1, y1, x2, y2)
    metal(M1, x1, y1, x2, y2)
    contacts(x1, y1, x2, y2)


# kit cells

def pcell(name, x, y, rotation=0, mirror=False, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, snap(x), snap(y))))
    return cell


class Mim:
    """A cap_cmim, split along w into equal pieces where MIM.g needs it."""

    def __init__(self, name, x1, y2, x_step=None):
        w, l = SIZES[name]["w"], SIZES[name]["l"]
        self.pieces = math.ceil(w * l / MIM_AREA_MAX)
        self.w, self.l = snap(w / self.pieces), l
        gap = 2.0
        self.boxes = []
        for i in range(self.pieces):
            x = x1 + i * (self.w + gap)
            pcell("cmim", x, y2 - l, w=um(self.w), l=um(l))
            self.boxes.append(db.DBox(snap(x), snap(y2 - l), snap(x + self.w), snap(y2)))
        self.x1, self.y1 = snap(x1), snap(y2 - l)
        self.x2, self.y2 = self.boxes[-1].right, snap(y2)
        if self.pieces > 1:
            metal(M5, self.x1, self.y1 - 0.6, self.x2, self.y2 + 0.6)
            metal(TM1, self.x1 + 0.13, self.y2 - 2.5, self.x2 - 0.13, self.y2 - 0.13)

    @staticmethod
    def width(name):
        w, l = SIZES[name]["w"], SIZES[name]["l"]
        pieces = math.ceil(w * l / MIM_AREA_MAX)
        return snap(w / pieces) * pieces + 2.0 * (pieces - 1)


def bend_excess(kind, w):
    """How much longer Magic reads a bent resistor than the kit's model counts it, per bend."""
    return (2 * w + BEND_SPACE) - (2 * W_EFF[kind](w) / KAPPA + BEND_SPACE)


class Resistor:
    """A rppd or rhigh in parallel stripes, ends on M1 boxes.

    The stripes are one bent PCell where LVS allows it, else serial segments, which each add a
    net to the extracted netlist. The PCell's l is the stripe length at which the kit's model,
    bends included, gives the schematic's resistance. Magic reads the centre line instead, which
    is longer by bend_excess() for each bend, so BEND_TOLERANCE limits the bends.
    """

    def __init__(self, name, x, y, segment_max=SEGMENT_MAX, segments=None):
        w, l, kind = SIZES[name]["w"], SIZES[name]["l"], SIZES[name]["model"]
        self.segments = segments or max(1, math.ceil(l / segment_max - 1e-9))
        if Resistor.bendable(name, self.segments):
            bends = self.segments - 1
            self.length = (l - bends * (2 * W_EFF[kind](w) / KAPPA + BEND_SPACE)) / self.segments
            cell = pcell(kind, x, y, w=um(w), l=um(self.length), b=bends)
            pins = sorted((pin.dbox.left, pin.dbox.bottom, pin.dbox.right, pin.dbox.top)
                          for pin in cell.shapes(layout.layer(8, 2)).each())
            self.a = tuple(snap(v + o) for v, o in zip(pins[0], (x, y, x, y)))
            self.b = tuple(snap(v + o) for v, o in zip(pins[-1], (x, y, x, y)))
        else:
            self.length = snap(l / self.segments)
            params = dict(w=um(w), l=um(self.length), b=0)
            if self.segments > 1:
                params.update(NumberOfSegments=self.segments, SegmentConnection="Serial",
                              SegmentSpacing=um(w + SEGMENT_GAP))
            pcell(kind, x, y, **params)
            last = x + (self.segments - 1) * (w + SEGMENT_GAP)
            self.a = (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13)
            if self.segments % 2:
                self.b = (last + 0.02, y + self.length + 0.13, last + w - 0.02, y + self.length + 0.43)
            else:
                self.b = (last + 0.02, y - 0.43, last + w - 0.02, y - 0.13)
        self.x, self.y, self.w = snap(x), snap(y), w
        self.width, self.height = Resistor.size(name, segments=self.segments)

    @staticmethod
    def bendable(name, segments):
        w, l, kind = SIZES[name]["w"], SIZES[name]["l"], SIZES[name]["model"]
        return segments > 1 and (segments - 1) * bend_excess(kind, w) <= BEND_TOLERANCE * l

    @staticmethod
    def size(name, segment_max=SEGMENT_MAX, segments=None):
        w, l = SIZES[name]["w"], SIZES[name]["l"]
        segments = segments or max(1, math.ceil(l / segment_max - 1e-9))
        pitch = w + (BEND_SPACE if Resistor.bendable(name, segments) else SEGMENT_GAP)
        return (segments - 1) * pitch + w, snap(l / segments)


class Fingers:
    """One MOS PCell: columns at 0.15 + k * pitch, gate j from 0.34 + j * pitch, active 0..wf."""

    def __init__(self, kind, x, y, w, l, ng):
        self.x, self.y, self.l, self.ng = snap(x), snap(y), l, ng
        self.wf = snap(w / ng)
        self.pitch = l + 0.38
        pcell(kind, x, y, w=um(self.wf * ng), l=um(l), ng=ng)

    def column(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate(self, j):
        return self.x + 0.34 + j * self.pitch

    @property
    def right(self):
        return self.x + 0.3 + self.ng * self.pitch

    def gate_bar(self, first, last):
        """Poly bar and contacted M1 strip above gates first..last; returns the strip."""
        c1, c2 = self.gate(first) + self.l / 2, self.gate(last) + self.l / 2
        y1, y2 = self.y + self.wf + 0.18, self.y + self.wf + 0.62
        box(GATPOLY, min(c1 - 0.15, self.gate(first)), y1, max(c2 + 0.15, self.gate(last) + self.l), y2)
        for j in range(first, last + 1):
            cx = self.gate(j) + self.l / 2
            box(CONT, cx - 0.08, y1 + 0.14, cx + 0.08, y1 + 0.3)
        strip = (c1 - 0.13, y1 + 0.09, c2 + 0.13, y1 + 0.35)
        metal(M1, *strip)
        return strip

    def down(self, k, y_to):
        cx = self.column(k)
        metal(M1, cx - 0.08, y_to, cx + 0.08, self.y + 0.1)

    def via(self, k, y_center, high=M2):
        cx = self.column(k)
        metal(M1, cx - 0.145, y_center - 0.145, cx + 0.145, y_center + 0.145)
        cuts(M2, cx - 0.145, y_center - 0.145, cx + 0.145, y_center + 0.145)
        stack(M2, high, cx - 0.2, y_center - 0.2, cx + 0.2, y_center + 0.2)


def hbt(name, x_center, y, mirror_x):
    """npn13G2 with its base on the upper side; returns (base strip, emitter strip, collector bar)."""
    nx = SIZES[name]["Nx"]
    span = 1.85 * (nx - 1)
    if mirror_x:
        pcell("npn13G2", x_center + span / 2, y, rotation=2, Nx=nx)
        sx = -1
    else:
        pcell("npn13G2", x_center - span / 2, y, mirror=True, Nx=nx)
        sx = 1
    x0 = x_center - sx * span / 2

    def local(x1, y1, x2, y2):
        return (min(x0 + sx * x1, x0 + sx * x2), y + y1, max(x0 + sx * x1, x0 + sx * x2), y + y2)
    base = local(-0.9, 1.03, span + 0.85, 1.73)
    emitter = local(-0.925, -0.77, span + 0.925, 0.785)
    collector = local(-0.975, -1.46, span + 0.975, -1.02)
    metal(M1, base[0], y + 1.02, base[2], y + 1.72)
    cuts(M2, *base)
    stack(M2, M5, *base)
    metal(TM1, base[0], y + 0.75, base[2], y + 2.01)
    cuts(TM1, *base)
    return base, emitter, collector


def centre(end):
    return (end[0] + end[2]) / 2, (end[1] + end[3]) / 2


def gate_riser(strip):
    """A short M1 riser above a gate strip, clear of the columns; returns its via point."""
    x = (strip[0] + strip[2]) / 2
    metal(M1, x - 0.2, strip[1], x + 0.2, strip[3] + 0.9)
    return x, strip[3] + 0.7


# floor plan: x = 0 is the differential axis, y = 0 the top edge, tank side p on the left

TANK_TOP = -1.5
GAP = 2.0
BAND_X = 3.0

# top row of tank MIMs, from the axis outwards
GROUPS = [name[4:] for name in SIZES if name.startswith("XCP_")]
row_names = ["XCP", "XC1P"] + [f"XCP_{group}" for group in GROUPS]
row_x = {}
x = BAND_X
for name in row_names:
    row_x[name] = (x, x + Mim.width(name))
    x += Mim.width(name) + GAP
half_width = x

twin = {name: name.replace("XCP", "XCN").replace("XC1P", "XC1N") for name in row_names}
tank_mims = {}
for name in row_names:
    x1, x2 = row_x[name]
    tank_mims[name] = Mim(name, -x2, TANK_TOP)
    tank_mims[twin[name]] = Mim(twin[name], x1, TANK_TOP)

# tank rows: the top plates are bridged on TopMetal1 across each gap, and only the port tabs
# reach the top edge. A TopMetal2 bar over the row would add about 3.5 fF on each tank node,
# because Magic counts TopMetal1 and TopMetal2 over a MIM as if the bottom plate were not there.
BRIDGE = 2.0
bridge_y1, bridge_y2 = TANK_TOP - 0.23 - BRIDGE, TANK_TOP - 0.23
for names in (row_names, [twin[n] for n in row_names]):
    plates = sorted((b for name in names for b in tank_mims[name].boxes), key=lambda b: b.left)
    for left, right in zip(plates, plates[1:]):
        metal(TM1, left.right - 1.0, bridge_y1, right.left + 1.0, bridge_y2)
for side, name in ((-1, "tankp"), (1, "tankn")):
    x1, x2 = sorted((side * (BAND_X + 1), side * (BAND_X + 5)))
    metal(TM1, x1, bridge_y1, x2, 0)
    metal(TM2, x1, bridge_y1, x2, 0)
    cuts(TM2, x1, bridge_y1, x2, 0)
    label(TM2, name, (x1 + x2) / 2, -1.0)

# pair: each HBT under its C1, base up, emitter strip towards the axis
c1p, c1n = tank_mims["XC1P"], tank_mims["XC1N"]
y_hbt = c1p.y1 - 2.95
base_p, emit_p, coll_p = hbt("XQ1", (c1p.x1 + c1p.x2) / 2, y_hbt, False)
base_n, emit_n, coll_n = hbt("XQ2", (c1n.x1 + c1n.x2) / 2, y_hbt, True)
for m, base in ((c1p, base_p), (c1n, base_n)):
    metal(TM1, base[0], base[1] - 0.28, base[2], m.y1 + 1.0)


# C2 on the axis below the band switch; its top plate is emitp, its bottom plate emitn
c2_half = SIZES["XC2"]["w"] / 2
c2 = Mim("XC2", -c2_half, y_hbt - 1.0)
stack_inner, stack_outer = c2_half + 1.7, c2_half + 4.75
y_emit1, y_emit2 = y_hbt - 0.77, y_hbt + 0.785
for side, emitter, m in ((-1, emit_p, c1p), (1, emit_n, c1n)):
    sx1, sx2 = sorted((side * stack_inner, side * stack_outer))
    ex1, ex2 = sorted((emitter[0], emitter[2]))
    metal(M2, min(ex1, sx1), y_emit1, max(ex2, sx2), y_emit2)
    stack(M2, M5, sx1, y_emit1, sx2, y_emit2)
    metal(M5, sx1, y_emit1, sx2, m.y1 - 0.3)
    # a Metal5 jog under the row reaches C1's bottom plate once a larger band MIM pushes C1 out
    inner = m.x1 + 1.0 if side > 0 else m.x2 - 1.0
    metal(M5, min(sx1, inner), m.y1 - 1.3, max(sx2, inner), m.y1 - 0.3)
# emitp reaches C2's top plate on TopMetal1; emitn joins its bottom plate on Metal5
sx1, sx2 = -stack_outer, -stack_inner
cuts(TM1, sx1, y_emit1, sx2, y_emit2)
metal(TM1, sx1, c2.y2 - 4.0, sx2, y_emit2 + 0.3)
metal(TM1, sx1, c2.y2 - 4.0, -c2_half + 3.0, c2.y2 - 2.0)
metal(M5, stack_inner, c2.y2 - 4.0, stack_outer, y_emit2)
metal(M5, c2_half, c2.y2 - 4.0, stack_inner, c2.y2 - 2.0)

# centre tap: ct comes down from the top edge onto XRCM; ctbias leaves on Metal3 along the axis
rcm_w = SIZES["XRCM"]["w"]
rcm = Resistor("XRCM", -rcm_w / 2, -5.0)
port(TM2, "ct", -1.0, -2.0, 1.0, 0)
stack(M1, TM2, -0.95, rcm.b[1], 0.95, rcm.b[1] + 2.0)
metal(TM2, -1.0, rcm.b[1], 1.0, 0)
stack(M1, M3, -0.3, rcm.a[1], 0.3, rcm.a[3])

# band switch: two strips on the axis, outer columns of one on swp, of the other on swn
band = SIZES["XM"]
band_wf = band["w"] / band["ng"]
y_band = -12.5 - band_wf
strip_x = 3.0
band_strips = []
for side in (-1, 1):
    width = 0.3 + 2 * (band["l"] + 0.38)
    x = -strip_x if side < 0 else strip_x - width
    band_strips.append(Fingers("nmos", x, y_band, 2 * band_wf, band["l"], 2))
y_swp, y_swn = y_band + band_wf - 1.5, y_band + band_wf - 3.5
gate_strips = [strip.gate_bar(0, 1) for strip in band_strips]
metal(M1, gate_strips[0][0], gate_strips[0][1], gate_strips[1][2], gate_strips[1][3])
for strip, outer_net in zip(band_strips, ("swp", "swn")):
    for k in range(3):
        net = outer_net if k != 1 else ("swn" if outer_net == "swp" else "swp")
        strip.via(k, (y_swp if net == "swp" else y_swn) + 0.3)
band_stacks = {}
for side, y_strap in ((-1, y_swp), (1, y_swn)):
    x_far, x_near = side * (strip_x + 1.9), side * (strip_x + 0.4)
    metal(M2, x_far, y_strap, -side * strip_x, y_strap + 0.6)
    stack(M1, M5, x_far, y_strap, x_near, y_strap + 1.3)
    metal(M5, x_far, y_strap, x_near, tank_mims["XCP"].y1 - 0.3)
    band_stacks[side] = (min(x_far, x_near), y_strap, max(x_far, x_near), y_strap + 1.3)
band_tap = (-strip_x, y_band - 1.1, strip_x, y_band - 0.6)
ptap(*band_tap)

# switch bias feeds beside the strips, three folds each
rp_width, _ = Resistor.size("XRP", 13.5)
band_feeds = {}
for side, name in ((-1, "XRP"), (1, "XRN")):
    x = -strip_x - 2.4 - rp_width if side < 0 else strip_x + 2.4
    feed = Resistor(name, x, y_band - 3.5, segment_max=13.5)
    band_feeds[side] = feed
    bx1, by1, bx2, by2 = band_stacks[side]
    metal(M1, feed.b[0], by2 - 0.4, feed.b[2], feed.b[3])
    metal(M1, min(feed.b[0], bx1), by2 - 0.4, max(feed.b[2], bx2), by2)

# varactor gate groups just under their coupling MIMs, feeds beside them with the gate end on top.
# The vtune columns run down to the rail instead, because every um of gate wiring loads the tank.
Y_VAR = y_hbt - 1.2
vtune_rails = []
quiet_stubs = {}
for group in GROUPS:
    for side, suffix in ((-1, "P"), (1, "N")):
        mim = tank_mims[f"XC{suffix}_{group}"]
        size = SIZES[f"XM{suffix}_{group}"]
        wf = size["w"] / size["ng"]
        width = 0.3 + size["ng"] * (size["l"] + 0.38)
        cx = (mim.x1 + mim.x2) / 2
        mos = Fingers("nmos", cx - width / 2, snap(mim.y1 - 1.6 - wf - 0.53), size["w"], size["l"], size["ng"])
        strip = mos.gate_bar(0, size["ng"] - 1)
        stack(M1, M5, cx - 0.5, strip[1], cx + 0.5, strip[1] + 0.83)
        metal(M5, cx - 0.5, strip[1], cx + 0.5, mim.y1 - 0.3)
        for k in range(size["ng"] + 1):
            mos.down(k, Y_VAR - 0.9)
        vtune_rails.append((mos.x, mos.right))
        name = f"XRF{suffix}_{group}"
        feed_x = mos.x - 2.0 if side < 0 else mos.right + 1.0
        feed = Resistor(name, feed_x, strip[3] - Resistor.size(name)[1] - 0.43)
        metal(M1, min(feed.b[0], strip[0]), min(feed.b[1], strip[1]), max(feed.b[2], strip[2]), strip[3])
        stack(M1, M3, feed.a[0], feed.a[1], feed.a[2], feed.a[3])
        quiet_stubs[(group, side)] = feed.a
        ptap(mos.x, Y_VAR - 2.6, mos.right, Y_VAR - 2.1)
for x1, x2 in vtune_rails:
    metal(M1, x1, Y_VAR - 1.5, x2, Y_VAR - 0.9)
    cuts(M2, x1, Y_VAR - 1.5, x2, Y_VAR - 0.9)
vtune_x = max(x2 for x1, x2 in vtune_rails)
metal(M2, -vtune_x, Y_VAR - 1.5, vtune_x, Y_VAR - 0.9)

# tail mirror: one strip of unit fingers, the reference in the centre, halves mirrored with p and n swapped.
# The core tails stand under their own HBTs instead (below). Their tracks across the strip put
# about 6 fF more on each emitter and coupled emitn to outp.
MIRROR = {"BP": "XMbufp", "BN": "XMbufn", "C": "XMct", "R": "XMref"}
TAILS = {-1: "XMtailp", 1: "XMtailn"}
DRAIN = {"BP": "bufp", "BN": "bufn", "C": "ctsink", "R": "ref"}
SWAP = {"BP": "BN", "BN": "BP", "C": "C", "R": "R"}
unit_w = {SIZES[n]["w"] / SIZES[n]["ng"] for n in [*MIRROR.values(), *TAILS.values()]}
unit_l = {SIZES[n]["l"] for n in [*MIRROR.values(), *TAILS.values()]}
assert len(unit_w) == 1 and len(unit_l) == 1, "mirror fingers must share one size"
WF, LF = unit_w.pop(), unit_l.pop()
PITCH = LF + 0.38
assert all(SIZES[name]["ng"] % 2 == 0 for name in MIRROR.values())
pairs = {key: SIZES[name]["ng"] // 2 for key, name in MIRROR.items()}
left_counts = {"BP": (pairs["BP"] + 1) // 2, "BN": pairs["BN"] // 2}
order = []
for key, count in left_counts.items():
    order += [((i + 0.5) / count, key) for i in range(count)]
left = [key for _, key in sorted(order)] + ["C"] * (pairs["C"] // 2) + ["R"] * (pairs["R"] // 2)
units = left + [SWAP[key] for key in reversed(left)]
fingers = len(units) * 2
quiet_top = c2.y1 - 2.1
Y_MIRROR = snap(quiet_top - 1.2 * len(GROUPS) - 2.0 - WF - 1.2)
x_strip = -snap((fingers * PITCH + 0.3) / 2)
tracks = ["bufp", "bufn", "ctsink", "ref"]
track_pitch = (WF - 0.5) / len(tracks)
track_y = {net: Y_MIRROR + 0.25 + i * track_pitch for i, net in enumerate(tracks)}


def column_x(k):
    return x_strip + 0.15 + k * PITCH


def dummy(x, y):
    """A single finger with every terminal on the rail below."""
    Fingers("nmos", x, y, WF, LF, 1)
    metal(M1, x + 0.07, y - 0.9, x + 0.81, y)
    gc = x + 0.34 + LF / 2
    box(GATPOLY, gc - 0.15, y - 0.62, gc + 0.15, y - 0.18)
    box(GATPOLY, x + 0.34, y - 0.2, x + 0.34 + LF, y)
    box(CONT, gc - 0.08, y - 0.48, gc + 0.08, y - 0.32)


finger_gate, drain_net, column = [], {}, 0
for key in units:
    Fingers("nmos", column_x(column) - 0.15, Y_MIRROR, 2 * WF, LF, 2)
    drain_net[column + 1] = DRAIN[key]
    finger_gate += ["ref" if key == "R" else "gate"] * 2
    column += 2
x_strip_end = x_strip + 0.3 + column * PITCH

# drains onto their tracks, sources down to the rail
for k in range(column + 1):
    cx = column_x(k)
    if k in drain_net:
        y = track_y[drain_net[k]] + 0.25
        metal(M1, cx - 0.145, y - 0.145, cx + 0.145, y + 0.145)
        cuts(M2, cx - 0.145, y - 0.145, cx + 0.145, y + 0.145)
    else:
        metal(M1, cx - 0.08, Y_MIRROR - 0.9, cx + 0.08, Y_MIRROR + 0.1)
for net, y in track_y.items():
    metal(M2, x_strip - 1.5, y, x_strip_end + 1.5, y + 0.5)

# gate bars by runs of one net; the reference's run is tied to its drains
runs, start = [], 0
for j in range(1, len(finger_gate) + 1):
    if j == len(finger_gate) or finger_gate[j] != finger_gate[start]:
        runs.append((start, j - 1, finger_gate[start]))
        start = j
y_gate_bar = Y_MIRROR + WF + 0.18
y_gate_line = Y_MIRROR + WF + 0.8
for first, last, net in runs:
    x1, x2 = x_strip + 0.34 + first * PITCH, x_strip + 0.34 + last * PITCH + LF
    box(GATPOLY, x1 + LF / 2 - 0.15, y_gate_bar, x2 - LF / 2 + 0.15, y_gate_bar + 0.44)
    for j in range(first, last + 1):
        cx = x_strip + 0.34 + j * PITCH + LF / 2
        box(CONT, cx - 0.08, y_gate_bar + 0.14, cx + 0.08, y_gate_bar + 0.3)
    metal(M1, x1 + LF / 2 - 0.13, y_gate_bar + 0.09, x2 - LF / 2 + 0.13, y_gate_bar + 0.35)
    xs = [x1 + 0.3 + i * 6.0 for i in range(int((x2 - x1 - 0.6) / 6.0) + 1)]
    for xv in xs:
        cuts(M2, xv - 0.145, y_gate_bar + 0.075, xv + 0.145, y_gate_bar + 0.365)
        if net == "gate":
            metal(M2, xv - 0.145, y_gate_bar + 0.075, xv + 0.145, y_gate_line + 0.4)
        else:
            metal(M2, xv - 0.145, track_y["ref"], xv + 0.145, y_gate_bar + 0.365)

# dummies at both ends
for dx in (x_strip - 1.09, x_strip_end + 0.21):
    dummy(dx, Y_MIRROR)
mirror_x1, mirror_x2 = x_strip - 1.5, x_strip_end + 1.5
ptap(mirror_x1, Y_MIRROR - 1.5, mirror_x2, Y_MIRROR - 0.9)

# core tails: one array under each HBT, mirrored about the axis, a dummy at each end.
# Drains join on a Metal3 strap near the top of the fingers and rise straight to the emitter
# strip; the gate bar sits just below the substrate line and its link runs down the inner end.
HBT_X = (c1n.x1 + c1n.x2) / 2
RISER_STEP = 6.0
LINK_X = c2_half + 2.4
VSS_X = c2_half + 1.5
Y_TAIL = snap(Y_VAR - 2.6 - 0.6 - 0.62 - WF)
y_drain = Y_TAIL + WF - 0.6
tail_outer = {}
for side, name in TAILS.items():
    ng = SIZES[name]["ng"]
    width = 0.3 + ng * PITCH
    tail = Fingers("nmos", side * HBT_X - width / 2, Y_TAIL, SIZES[name]["w"], LF, ng)
    drains = range(1 if side < 0 else 1 - ng % 2, ng + 1, 2)
    sources = range(0 if side < 0 else ng % 2, ng + 1, 2)
    for k in drains:
        tail.via(k, y_drain, M3)
    for k in sources:
        tail.down(k, Y_TAIL - 0.9)
    metal(M3, tail.column(drains[0]) - 0.2, y_drain - 0.25, tail.column(drains[-1]) + 0.2, y_drain + 0.25)
    for offset in (-RISER_STEP, 0.0, RISER_STEP):
        x = side * (HBT_X + offset)
        wire(M3, [(x, y_drain), (x, y_emit2 - 0.4)], 0.8)
        cuts(M3, x - 0.4, y_emit1, x + 0.4, y_emit2)
    for dx in (tail.x - 1.09, tail.right + 0.21):
        dummy(dx, Y_TAIL)
    x1, x2 = tail.x - 1.5, tail.right + 1.5
    tail_outer[side] = x1 if side < 0 else x2
    rail = sorted((x1, x2, side * (VSS_X - 0.3)))
    ptap(rail[0], Y_TAIL - 1.5, rail[-1], Y_TAIL - 0.9)
    strip = tail.gate_bar(0, ng - 1)
    xg = strip[2] - 0.3 if side < 0 else strip[0] + 0.3
    yg = (strip[1] + strip[3]) / 2
    via(M1, M2, xg, yg, 0.29)
    wire(M2, [(xg, yg), (side * LINK_X, yg), (side * LINK_X, y_gate_line + 0.2)])
metal(M2, x_strip - 1.5, y_gate_line, x_strip_end + 1.5, y_gate_line + 0.4)

# enable switches above the gate line, right of the strip
y_switch = y_gate_line + 1.2
men = Fingers("nmos", 20.0, y_switch, SIZES["XMen"]["w"], SIZES["XMen"]["l"], SIZES["XMen"]["ng"])
moff = Fingers("nmos", 23.5, y_switch, SIZES["XMoff"]["w"], SIZES["XMoff"]["l"], SIZES["XMoff"]["ng"])
en_strip = men.gate_bar(0, SIZES["XMen"]["ng"] - 1)
enb_strip = moff.gate_bar(0, 0)
metal(M2, x_strip_end, y_gate_line, moff.column(0) + 0.3, y_gate_line + 0.4)
for k in (0, 2):
    cx = men.column(k)
    metal(M1, cx - 0.145, y_gate_line, cx + 0.145, y_switch + 0.1)
    cuts(M2, cx - 0.145, y_gate_line + 0.05, cx + 0.145, y_gate_line + 0.35)
cx = moff.column(0)
metal(M1, cx - 0.145, y_gate_line, cx + 0.145, y_switch + 0.1)
cuts(M2, cx - 0.145, y_gate_line + 0.05, cx + 0.145, y_gate_line + 0.35)
ref_x = men.column(1)
men.via(1, y_switch + 1.0, M3)
wire(M3, [(ref_x, y_switch + 1.0), (ref_x, track_y["ref"] + 0.25)])
via(M2, M3, ref_x, track_y["ref"] + 0.25)
off_tap = (moff.right + 0.5, y_switch, moff.right + 1.1, y_switch + 2.0)
ptap(*off_tap)
metal(M1, moff.column(1) - 0.08, y_switch - 0.4, off_tap[2], y_switch - 0.1)
metal(M1, moff.column(1) - 0.08, y_switch - 0.4, moff.column(1) + 0.08, y_switch + 0.1)
metal(M1, off_tap[0], y_switch - 0.4, off_tap[2], off_tap[1] + 0.1)
xo = (off_tap[0] + off_tap[2]) / 2
via(M1, M3, xo, off_tap[1] + 1.0)
wire(M3, [(xo, off_tap[1] + 1.0), (xo, Y_MIRROR - 1.2)])
via(M1, M3, xo, Y_MIRROR - 1.2)
metal(M1, mirror_x2, Y_MIRROR - 1.5, xo + 0.4, Y_MIRROR - 0.9)

# reference lift resistor beside the enable switches, ref below and iref above;
# the reference and iref risers drop just outside the n-side tail array
ix, ix2 = tail_outer[1] + 0.9, tail_outer[1] + 2.5
rstack = Resistor("XRSTACK", off_tap[2] + 2.5, y_switch)
xs, ys = centre(rstack.a)
via(M1, M3, xs, ys)
wire(M3, [(xs, ys), (xs, track_y["ref"] + 0.25)])
via(M2, M3, xs, track_y["ref"] + 0.25)
metal(M2, x_strip_end, track_y["ref"], ix + 0.3, track_y["ref"] + 0.5)
xs, ys = centre(rstack.b)
via(M1, M2, xs, ys)
stack_iref = (ix2, ys)
wire(M2, [(xs, ys), stack_iref], 0.4)

# centre-tap sink onto ctbias
via(M2, M3, 0, track_y["ctsink"] + 0.25)


# filter rows: four tap filters in two rows, then the string bypass and centre-tap bypass
CF_NAMES = [f"XCF_{group}" for group in GROUPS]
CF_W = max(Mim.width(name) for name in CF_NAMES)
X_EDGE = snap(max(half_width + 2.0, CF_W + 2.0 + 3.3) + 2.5)
VDD_X = X_EDGE - 0.6
Y_L1 = Y_MIRROR - 6.0
rows = [CF_NAMES[i:i + 2] for i in range(0, len(CF_NAMES), 2)]
filters, y_row = {}, Y_L1
for row in rows:
    for name, side in zip(row, (-1, 1)):
        filters[name] = Mim(name, -2.0 - Mim.width(name) if side < 0 else 2.0, y_row)
    y_row = min(filters[name].y1 for name in row) - 7.0
Y_L3 = y_row
cs_top = Mim("XCS_TOP", -2.0 - Mim.width("XCS_TOP"), Y_L3)
cct = Mim("XCCT", 2.0, Y_L3)
y_bottom = cs_top.y1 - 2.6

# vss: plates bridged, a strip along the bottom, risers from the substrate line above
first_row, last_row = [filters[n] for n in rows[0]], [filters[n] for n in rows[-1]]
metal(M5, -1.5, first_row[0].y1, 1.5, first_row[0].y1 + 4.0)
for upper, lower in zip(rows, rows[1:] + [None]):
    for side in (-1, 1):
        top_plate = filters[upper[0 if side < 0 else 1]]
        bottom_y = filters[lower[0 if side < 0 else 1]].y2 if lower else (cs_top if side < 0 else cct).y2
        x = side * 40.0 if lower else side * 25.0
        metal(M5, x - 2.0, bottom_y, x + 2.0, top_plate.y1)
metal(M5, -X_EDGE + 3.0, y_bottom, X_EDGE - 3.0, y_bottom + 2.0)
metal(M5, 23.0, y_bottom, 27.0, cct.y1)
port(M5, "vss", -10.0, y_bottom, -6.0, y_bottom + 2.0)
for x in (-VSS_X, VSS_X):
    via(M2, M3, x, Y_VAR - 2.35)
    wire(M3, [(x, Y_VAR - 2.35), (x, Y_L1 - 2.0)], 0.6)
    via(M1, M3, x, Y_TAIL - 1.2)
    via(M1, M3, x, Y_MIRROR - 1.2)
    via(M3, M5, x, Y_L1 - 2.0)

# substrate line under the varactor groups; HBT ring ties land on it
for x1, x2 in vtune_rails:
    cuts(M2, x1, Y_VAR - 2.6, x2, Y_VAR - 2.1)
metal(M2, -vtune_x, Y_VAR - 2.6, vtune_x, Y_VAR - 2.1)
for collector, side in ((coll_p, -1), (coll_n, 1)):
    cx1, cy1, cx2, cy2 = collector
    ring_y = y_hbt - 3.58
    ptap(cx1 - 1.5, ring_y, cx2 + 1.5, ring_y + 0.5)
    for x in (cx1 + 1.0, (cx1 + cx2) / 2, cx2 - 1.0):
        via(M1, M2, x, Y_VAR - 2.35)
    metal(M2, cx1, cy1, cx2, cy2 - 0.03)
    cuts(M2, cx1, cy1, cx2, cy2)
    outer = cx1 if side < 0 else cx2
    wire(M2, [(outer, (cy1 + cy2) / 2), (side * (X_EDGE - 1.5), (cy1 + cy2) / 2)], 0.43)
    via(M2, M4, side * (X_EDGE - 1.5), (cy1 + cy2) / 2, 0.6)
    wire(M4, [(side * (X_EDGE - 1.5), (cy1 + cy2) / 2), (side * VDD_X, (cy1 + cy2) / 2)], 0.8)
for x in band_tap[0] + 0.3, band_tap[2] - 0.3:
    via(M1, M3, x, (band_tap[1] + band_tap[3]) / 2)
    wire(M3, [(x, (band_tap[1] + band_tap[3]) / 2), (x, Y_VAR - 2.35)])
    via(M2, M3, x, Y_VAR - 2.35)



def top_tap(mim, x1, x2, low=M3):
    """TopMetal1 tab out of a MIM's top edge onto a stack beyond its bottom plate; returns the stack."""
    metal(TM1, x1, mim.y2 - 2.5, x2, mim.y2 + 3.3)
    tap = (x1, mim.y2 + 1.3, x2, mim.y2 + 3.3)
    stack(low, TM1, *tap)
    return tap


def side_tap(mim, side, low=M4):
    """TopMetal1 tab out of a MIM's side, near its top; returns the stack."""
    edge = mim.x1 if side < 0 else mim.x2
    metal(TM1, edge + side * 3.3, mim.y2 - 2.5, edge - side * 0.5, mim.y2 - 0.5)
    tap = (min(edge + side * 3.3, edge + side * 1.3), mim.y2 - 2.5, max(edge + side * 3.3, edge + side * 1.3), mim.y2 - 0.5)
    stack(low, TM1, *tap)
    return tap


# quiet lines: one tap per filter plate, risers at the edges, Metal4 lines across the varactor area.
# Lines whose risers sit outermost run highest, so that no riser crosses another line.
taps, risers = {}, {}
for name in CF_NAMES:
    group, mim = name[4:], filters[name]
    side = -1 if mim.x2 < 0 else 1
    first = name in rows[0]
    if first:
        x1 = mim.x1 + 0.5 if side < 0 else mim.x2 - 2.5
        taps[group] = top_tap(mim, x1, x1 + 2.0, M4)
    else:
        taps[group] = side_tap(mim, side)
    risers[group] = (taps[group][0] + taps[group][2]) / 2
order = sorted(GROUPS, key=lambda group: -abs(risers[group]))
quiet_y = {group: quiet_top - 1.2 * i for i, group in enumerate(order)}
for group in GROUPS:
    y = quiet_y[group]
    xs = [risers[group]] + [centre(quiet_stubs[(group, s)])[0] for s in (-1, 1)]
    metal(M4, min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)
    wire(M4, [(risers[group], y), (risers[group], taps[group][1])], 1.0)
    for s in (-1, 1):
        xa, ya = centre(quiet_stubs[(group, s)])
        wire(M3, [(xa, ya), (xa, y)])
        via(M3, M4, xa, y)

# tap filter resistors under their plates; the string under the first row, ends towards the bus gap
bus_gap = filters[rows[0][0]].y1 - 0.6
taps_bus = [f"tap{i}" for i in range(len(GROUPS))]
bus_y = {net: bus_gap - 1.2 - 0.8 * i for i, net in enumerate(taps_bus)}
bus_x = CF_W
for net, y in bus_y.items():
    metal(M2, -bus_x, y - 0.2, bus_x, y + 0.2)


def to_bus(point, net, level=M1):
    x, y = point
    if level == M1:
        wire(M1, [(x, y), (x, bus_y[net])], 0.3)
        via(M1, M2, x, bus_y[net])
    else:
        via(M1, M3, x, y)
        wire(M3, [(x, y), (x, bus_y[net])])
        via(M2, M3, x, bus_y[net])


rf_w, _ = Resistor.size("XRF_TOP", segments=7)
for i, name in enumerate(CF_NAMES):
    group, mim = name[4:], filters[name]
    side = -1 if mim.x2 < 0 else 1
    x = mim.x1 + 4.0 if side < 0 else mim.x2 - 4.0 - rf_w
    first = name in rows[0]
    if first:
        rf = Resistor(f"XRF_{group}", x, mim.y1 + 3.0, segments=7)
        bias_end, quiet_end = rf.a, rf.b
        to_bus(centre(bias_end), taps_bus[i])
    else:
        rf = Resistor(f"XRF_{group}", x, mim.y2 - 4.0 - rf.length, segments=7)
        bias_end, quiet_end = rf.b, rf.a
        to_bus(centre(bias_end), taps_bus[i], M3)
    xq, yq = centre(quiet_end)
    via(M1, M4, xq, yq)
    xt = (taps[group][0] + taps[group][2]) / 2
    yt = taps[group][3] + 0.6 if first else taps[group][1] - 0.6
    wire(M4, [(xq, yq), (xq, yt), (xt, yt), (xt, (taps[group][1] + taps[group][3]) / 2)], 0.6)

string = [name for name in SIZES if name.startswith("XRS_")]
x = -60.0
for i, name in enumerate(string):
    segments = 2 * max(1, math.ceil(SIZES[name]["l"] / 2 / STRING_LEG_MAX - 1e-9))
    width, _ = Resistor.size(name, segments=segments)
    if x < 10.0 and x + width > -stack_outer - 4.5:
        x = 10.0
    resistor = Resistor(name, x, filters[rows[0][0]].y1 + 3.0, segments=segments)
    to_bus(centre(resistor.a), taps_bus[i])
    if i + 1 < len(string):
        to_bus(centre(resistor.b), taps_bus[i + 1])
    else:
        xb, yb = centre(resistor.b)
        stack(M1, M5, xb - 0.25, yb - 0.15, xb + 0.25, yb + 0.6)
    x += resistor.width + 3.0

# string bypass on the first tap, centre-tap bypass and drop resistor
tap_cs = top_tap(cs_top, cs_top.x2 - 3.0, cs_top.x2 - 1.0)
xc = (tap_cs[0] + tap_cs[2]) / 2
wire(M3, [(xc, tap_cs[3]), (xc, bus_y["tap0"])])
via(M2, M3, xc, bus_y["tap0"])
tap_cct = top_tap(cct, cct.x1 + 2.0, cct.x1 + 4.0, M4)
y_l3_gap = tap_cct[3] + 0.8
wire(M3, [(0, rcm.a[1]), (0, y_l3_gap)], 0.6)
via(M3, M4, 0, y_l3_gap, 0.6)
rdrop = Resistor("XRDROP", cct.x2 + 3.0, cct.y2 - 10.0)
xd, yd = centre(rdrop.b)
via(M1, M4, xd, yd, 0.6)
wire(M4, [(0, y_l3_gap), (xd, y_l3_gap), (xd, yd)], 0.6)
wire(M4, [((tap_cct[0] + tap_cct[2]) / 2, y_l3_gap), ((tap_cct[0] + tap_cct[2]) / 2, tap_cct[3])], 0.6)
xd, yd = centre(rdrop.a)
via(M1, M4, xd, yd, 0.6)
wire(M4, [(xd, yd), (VDD_X, yd)], 0.6)

# bias generator under the centre-tap bypass: long pMOS mirror in its own well, cascoded sink
Y_GEN = cct.y1 - 12.0
mpd = Fingers("pmos", 4.0, Y_GEN, SIZES["XMpd"]["w"], SIZES["XMpd"]["l"], SIZES["XMpd"]["ng"])
mpo = Fingers("pmos", mpd.right + 1.5, Y_GEN, SIZES["XMpo"]["w"], SIZES["XMpo"]["l"], SIZES["XMpo"]["ng"])
mcas = Fingers("nmos", 40.0, Y_GEN, SIZES["XMcascode"]["w"], SIZES["XMcascode"]["l"], SIZES["XMcascode"]["ng"])
msink = Fingers("nmos", mcas.right + 1.5, Y_GEN, SIZES["XMsink"]["w"], SIZES["XMsink"]["l"], SIZES["XMsink"]["ng"])
box(NWELL, mpd.x - 1.0, Y_GEN - 2.6, mpo.right + 1.0, Y_GEN + mpd.wf + 0.9)
ntap(mpd.x, Y_GEN - 2.0, mpo.right, Y_GEN - 1.4)
pd_strip = mpd.gate_bar(0, mpd.ng - 1)
po_strip = mpo.gate_bar(0, mpo.ng - 1)
for mos in (mpd, mpo):
    for k in range(0, mos.ng + 1, 2):
        metal(M1, mos.column(k) - 0.08, Y_GEN - 1.5, mos.column(k) + 0.08, Y_GEN + 0.1)
metal(M1, pd_strip[0], pd_strip[1], po_strip[2], pd_strip[3])
for k in range(1, mpd.ng + 1, 2):
    mpd.via(k, Y_GEN + 1.0)
    mpo.via(k, Y_GEN + 2.0, M3)
mcas.via(0, Y_GEN + 1.0)
wire(M2, [(mpd.column(1), Y_GEN + 1.0), (mcas.column(0), Y_GEN + 1.0)], 0.29)
gx, gy = gate_riser(pd_strip)
via(M1, M2, gx, gy)
wire(M2, [(gx, gy), (gx, Y_GEN + 1.0)], 0.29)
wire(M3, [(mpo.column(1), Y_GEN + 2.0), (mpo.column(mpo.ng - 1), Y_GEN + 2.0)])
wire(M3, [(mpo.column(1), Y_GEN + 2.0), (mpo.column(1), bus_y["tap0"])])
via(M2, M3, mpo.column(1), bus_y["tap0"])
cas_strip = mcas.gate_bar(0, 0)
sink_strip = msink.gate_bar(0, msink.ng - 1)
mcas.via(1, Y_GEN + 2.0)
for k in range(msink.ng + 1):
    msink.via(k, Y_GEN + (2.0 if k % 2 else 3.0))
wire(M2, [(mcas.column(1), Y_GEN + 2.0), (msink.column(msink.ng - 1 + msink.ng % 2), Y_GEN + 2.0)], 0.29)
ptap(mcas.x - 0.5, Y_GEN - 2.0, msink.right + 0.5, Y_GEN - 1.4)
rsink = Resistor("XRSINK", msink.right + 2.0, y_bottom + 4.0, segments=2)
xa, ya = centre(rsink.a)
wire(M2, [(msink.column(0), Y_GEN + 3.0), (xa, Y_GEN + 3.0), (xa, ya)], 0.29)
via(M1, M2, xa, ya)
xb, yb = centre(rsink.b)
stack(M1, M5, xb - 0.25, y_bottom + 0.5, xb + 0.25, yb + 0.15)

# band switch bias divider and foot
rt = Resistor("XRT", rsink.x + rsink.width + 3.0, y_bottom + 4.0, segments=2)
rb = Resistor("XRB", rt.x + rt.width + 2.0, y_bottom + 4.0, segments=2)
mfoot = Fingers("nmos", rb.x + rb.width + 3.0, Y_GEN, SIZES["XMfoot"]["w"], SIZES["XMfoot"]["l"], SIZES["XMfoot"]["ng"])
foot_strip = mfoot.gate_bar(0, 0)
ptap(mfoot.x - 0.3, Y_GEN - 2.0, mfoot.right + 0.3, Y_GEN - 1.4)
mfoot.down(0, Y_GEN - 1.5)
for x in (mcas.x - 0.3, mfoot.x - 0.1):
    via(M1, M2, x, Y_GEN - 1.7)
    wire(M2, [(x, Y_GEN - 1.7), (x, y_bottom + 1.0)])
    via(M2, M5, x, y_bottom + 1.0)
xa, ya = centre(band_feeds[-1].a)
xb, yb = centre(band_feeds[1].a)
via(M1, M2, xa, ya)
via(M1, M2, xb, yb)
wire(M2, [(xa, ya), (xb, yb)], 0.3)
via(M2, M3, 1.0, yb)
wire(M3, [(1.0, yb), (1.0, Y_GEN - 6.0)])
via(M3, M4, 1.0, Y_GEN - 6.0)
for end in (rt.b, rb.a):
    x, y = centre(end)
    via(M1, M4, x, y)
    wire(M4, [(x, y), (x, Y_GEN - 6.0)])
wire(M4, [(1.0, Y_GEN - 6.0), (centre(rb.a)[0], Y_GEN - 6.0)])
mfoot.via(1, Y_GEN + 0.3)
x, y = centre(rb.b)
via(M1, M2, x, y)
wire(M2, [(x, y), (x, Y_GEN + 0.3), (mfoot.column(1), Y_GEN + 0.3)], 0.29)

# supplies: edge risers joined along the bottom, the pMOS well to the right riser
for side in (-1, 1):
    wire(M4, [(side * VDD_X, coll_p[1] + 0.2), (side * VDD_X, y_bottom - 1.0)], 0.8)
wire(M4, [(-VDD_X, y_bottom - 1.0), (VDD_X, y_bottom - 1.0)], 0.8)
port(M4, "vdd", 20.0, y_bottom - 1.4, 24.0, y_bottom - 0.6)
via(M1, M4, mpd.x + 0.6, Y_GEN - 1.7, 0.4)
wire(M4, [(mpd.x + 0.6, Y_GEN - 1.7), (mpd.x + 0.6, Y_GEN + mpd.wf + 2.0), (-VDD_X, Y_GEN + mpd.wf + 2.0)])

# control and bias ports along the bottom edge, outputs on the sides
Y_PORT = y_bottom - 3.0
x, y = centre(rt.a)
via(M1, M3, x, y)
wire(M3, [(x, y), (x, Y_PORT)])
port(M3, "band_off", x - 0.2, Y_PORT - 0.5, x + 0.2, Y_PORT)
via(M1, M3, -1.2, (gate_strips[0][1] + gate_strips[0][3]) / 2)
wire(M3, [(-1.2, (gate_strips[0][1] + gate_strips[0][3]) / 2), (-1.2, Y_PORT)])
port(M3, "band_on", -1.4, Y_PORT - 0.5, -1.0, Y_PORT)
# vtune leaves its rail outside the p-side tail array and jogs back under it on Metal4
vx, vx_rail, y_jog = -stack_outer - 2.4, tail_outer[-1] - 2.5, Y_TAIL - 3.0
via(M2, M3, vx_rail, Y_VAR - 1.2)
wire(M3, [(vx_rail, Y_VAR - 1.2), (vx_rail, y_jog)])
via(M3, M4, vx_rail, y_jog)
wire(M4, [(vx_rail, y_jog), (vx, y_jog)])
via(M3, M4, vx, y_jog)
wire(M3, [(vx, y_jog), (vx, Y_PORT)])
port(M3, "vtune", vx - 0.2, Y_PORT - 0.5, vx + 0.2, Y_PORT)
via(M2, M3, ix, track_y["ref"] + 0.25)
gx, gy = gate_riser(sink_strip)
via(M1, M4, gx, gy)
y_ref = Y_GEN + max(mpd.wf, msink.wf, mcas.wf) + 4.0
wire(M3, [(ix, track_y["ref"] + 0.25), (ix, y_ref)])
via(M3, M4, ix, y_ref)
wire(M4, [(ix, y_ref), (gx, y_ref), (gx, gy)])
wire(M3, [(ix2, stack_iref[1]), (ix2, Y_PORT)])
via(M2, M3, ix2, stack_iref[1])
port(M3, "iref", ix2 - 0.2, Y_PORT - 0.5, ix2 + 0.2, Y_PORT)
cx, cy = gate_riser(cas_strip)
via(M1, M3, cx, cy)
wire(M3, [(ix2, cy), (cx, cy)])
for strip, x, name in ((en_strip, X_EDGE - 3.0, "en_hv"), (enb_strip, X_EDGE - 4.5, "en_hvb")):
    y = (strip[1] + strip[3]) / 2
    via(M1, M2, strip[2] - 0.2, y, 0.3)
    wire(M2, [(strip[2] - 0.2, y), (x, y)], 0.3)
    via(M2, M3, x, y)
    wire(M3, [(x, y), (x, Y_PORT)])
    port(M3, name, x - 0.2, Y_PORT - 0.5, x + 0.2, Y_PORT)
fx, fy = gate_riser(foot_strip)
via(M1, M4, fx, fy)
wire(M4, [(fx, fy), (fx, Y_GEN + 4.0), (X_EDGE - 3.0, Y_GEN + 4.0)])
via(M3, M4, X_EDGE - 3.0, Y_GEN + 4.0)
for net, side, name in (("bufp", -1, "outp"), ("bufn", 1, "outn")):
    y = track_y[net]
    metal(M2, min(side * X_EDGE, x_strip), y, max(side * X_EDGE, x_strip_end), y + 0.5)
    port(M2, name, side * X_EDGE - (0 if side < 0 else 1.0), y, side * X_EDGE + (1.0 if side < 0 else 0), y + 0.5)

layout.write(globals().get("out", "build/layout/vco_core.gds"))
