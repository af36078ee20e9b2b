# Kohtune drawn core vco_core, kit PCells placed and wired by hand (klayout -zz -r)
import math
import os

import klayout.db as db

# Device sizes by the netlists' instance names, in um
SIZES = {
    # colpitts_pair
    "XQ1": dict(Nx=8), "XQ2": dict(Nx=8),
    "XC1P": dict(w=17.9, l=17.9), "XC1N": dict(w=17.9, l=17.9),
    "XC2": dict(w=16.3, l=16.3),
    # varactor bias generator, string and tap filters
    "XMsink": dict(w=4, l=0.2, ng=1),
    "XRSINK": dict(w=0.5, l=80),
    "XMpd": dict(w=4, l=2, ng=1), "XMpo": dict(w=4, l=2, ng=1),
    "XRS_TOP": dict(w=0.5, l=221), "XRS_MIDDLE": dict(w=0.5, l=221), "XRS_LOW": dict(w=0.5, l=400),
    "XCS_TOP": dict(w=36.5, l=36.5),
    "XRF_HIGH": dict(w=0.5, l=368), "XRF_MIDDLE": dict(w=0.5, l=368), "XRF_LOW": dict(w=0.5, l=368),
    "XCF_HIGH": dict(w=81.6, l=81.6), "XCF_MIDDLE": dict(w=81.6, l=81.6), "XCF_LOW": dict(w=81.6, l=81.6),
    # varactor gate groups
    "XCP_HIGH": dict(w=13, l=13), "XCN_HIGH": dict(w=13, l=13),
    "XRFP_HIGH": dict(w=1, l=3.6), "XRFN_HIGH": dict(w=1, l=3.6),
    "XMP_HIGH": dict(w=54, l=0.25, ng=18), "XMN_HIGH": dict(w=54, l=0.25, ng=18),
    "XCP_MIDDLE": dict(w=15.6, l=15.6), "XCN_MIDDLE": dict(w=15.6, l=15.6),
    "XRFP_MIDDLE": dict(w=1, l=3.6), "XRFN_MIDDLE": dict(w=1, l=3.6),
    "XMP_MIDDLE": dict(w=36, l=0.25, ng=12), "XMN_MIDDLE": dict(w=36, l=0.25, ng=12),
    "XCP_LOW": dict(w=12.25, l=12.25), "XCN_LOW": dict(w=12.25, l=12.25),
    "XRFP_LOW": dict(w=1, l=3.6), "XRFN_LOW": dict(w=1, l=3.6),
    "XMP_LOW": dict(w=48, l=0.25, ng=16), "XMN_LOW": dict(w=48, l=0.25, ng=16),
    # band_switch
    "XCP": dict(w=8, l=8), "XCN": dict(w=8, l=8),
    "XM": dict(w=36, l=0.13, ng=4),
    "XRP": dict(w=0.5, l=39), "XRN": dict(w=0.5, l=39),
    "XRT": dict(w=0.5, l=78.5), "XRB": dict(w=0.5, l=78.5),
    "XMfoot": dict(w=1, l=0.13, ng=1),
    # tail_mirror
    "XMref": dict(w=28, l=0.2, ng=4),
    "XMen": dict(w=8, l=0.13, ng=2), "XMoff": dict(w=2, l=0.13, ng=1),
    "XMtailp": dict(w=245, l=0.2, ng=35), "XMtailn": dict(w=245, l=0.2, ng=35),
    "XMbufp": dict(w=140, l=0.2, ng=20), "XMbufn": dict(w=140, l=0.2, ng=20),
    "XMct": dict(w=28, l=0.2, ng=4),
    # centre tap
    "XRCM": dict(w=10, l=1.6), "XRDROP": dict(w=4, l=4.8), "XCCT": dict(w=36, l=36),
}

GRID = 0.005
MIM_AREA_MAX = 5600.0  # MIM.g allows 5625 um2 per device
SEGMENT_MAX = 48.0     # longest straight resistor segment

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
            box(METAL[TM1], x + 0.13, y2 - l + 0.13, x + self.w - 0.13, y2 - 0.13)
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


class Resistor:
    """A straight rppd or rhigh, folded into equal segments; ends are M1 boxes."""

    def __init__(self, name, x, y, kind="rppd", segment_max=SEGMENT_MAX):
        w, l = SIZES[name]["w"], SIZES[name]["l"]
        self.segments = max(1, math.ceil(l / segment_max - 1e-9))
        self.length = snap(l / self.segments)
        self.pitch = w + 1.0
        params = dict(w=um(w), l=um(self.length), b=0)
        if self.segments > 1:
            params.update(NumberOfSegments=self.segments, SegmentConnection="Serial", SegmentSpacing=um(self.pitch))
        pcell(kind, x, y, **params)
        self.x, self.y, self.w = snap(x), snap(y), w
        last = x + (self.segments - 1) * self.pitch
        self.a = (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13)
        if self.segments % 2:
            self.b = (last + 0.02, y + self.length + 0.13, last + w - 0.02, y + self.length + 0.43)
        else:
            self.b = (last + 0.02, y - 0.43, last + w - 0.02, y - 0.13)
        self.width = (self.segments - 1) * self.pitch + w
        self.height = self.length

    @staticmethod
    def size(name, segment_max=SEGMENT_MAX):
        w, l = SIZES[name]["w"], SIZES[name]["l"]
        segments = max(1, math.ceil(l / segment_max - 1e-9))
        return (segments - 1) * (w + 1.0) + w, snap(l / segments)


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
        stack(M1, high, cx - 0.145, y_center - 0.145, cx + 0.145, y_center + 0.145)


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
    stack(M2, M5, *base)
    metal(TM1, base[0], y + 0.75, base[2], y + 2.01)
    cuts(TM1, *base)
    return base, emitter, collector


def mirrored(x1, x2):
    return -x2, -x1


# floor plan: x = 0 is the differential axis, y = 0 the top edge, tank side p on the left

TANK_TOP = -1.5
GAP = 2.0
BAND_X = 3.0

# top row of tank MIMs, from the axis outwards
row_names = ["XCP", "XC1P", "XCP_HIGH", "XCP_MIDDLE", "XCP_LOW"]
row_x = {}
x = BAND_X
for name in row_names:
    row_x[name] = (x, x + Mim.width(name))
    x += Mim.width(name) + GAP
half_width = x

twin = {"XCP": "XCN", "XC1P": "XC1N", "XCP_HIGH": "XCN_HIGH", "XCP_MIDDLE": "XCN_MIDDLE", "XCP_LOW": "XCN_LOW"}
tank_mims = {}
for name in row_names:
    x1, x2 = row_x[name]
    tank_mims[name] = Mim(name, -x2, TANK_TOP)
    tank_mims[twin[name]] = Mim(twin[name], x1, TANK_TOP)

# tank bars on TopMetal2, joined to every top plate in the row
for side, names in ((-1, row_names), (1, [twin[n] for n in row_names])):
    x_inner, x_outer = BAND_X, half_width - GAP
    metal(TM2, side * x_inner, -7.0, side * x_outer, 0)
    for name in names:
        m = tank_mims[name]
        for b in m.boxes:
            metal(TM1, b.left + 0.13, -7.0, b.right - 0.13, b.top - 0.13)
            cuts(TM2, b.left + 0.13, -7.0, b.right - 0.13, b.top - 0.13)
port(TM2, "tankp", -BAND_X - 6, -3, -BAND_X - 2, 0)
port(TM2, "tankn", BAND_X + 2, -3, BAND_X + 6, 0)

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
    feed = Resistor(name, x, y_band - 4.5, segment_max=13.5)
    band_feeds[side] = feed
    bx1, by1, bx2, by2 = band_stacks[side]
    metal(M1, min(feed.b[0], bx1), feed.b[1], max(feed.b[2], bx2), by2)
    metal(M1, feed.b[0], feed.b[1], feed.b[2], by2)

# varactor gate groups under their coupling MIMs, feeds on the outer side
Y_VAR = -25.5
GROUPS = ("HIGH", "MIDDLE", "LOW")
vtune_rails = []
quiet_stubs = {}
for group in GROUPS:
    for side, suffix in ((-1, "P"), (1, "N")):
        mim = tank_mims[f"XC{suffix}_{group}"]
        size = SIZES[f"XM{suffix}_{group}"]
        wf = size["w"] / size["ng"]
        width = 0.3 + size["ng"] * (size["l"] + 0.38)
        cx = (mim.x1 + mim.x2) / 2
        mos = Fingers("nmos", cx - width / 2, Y_VAR, size["w"], size["l"], size["ng"])
        strip = mos.gate_bar(0, size["ng"] - 1)
        stack(M1, M5, cx - 1.0, strip[1], cx + 1.0, strip[1] + 0.83)
        metal(M5, cx - 1.0, strip[1], cx + 1.0, mim.y1 - 0.3)
        for k in range(size["ng"] + 1):
            mos.down(k, Y_VAR - 0.9)
        vtune_rails.append((mos.x, mos.right))
        feed_x = mos.x - 2.0 if side < 0 else mos.right + 1.0
        feed = Resistor(f"XRF{suffix}_{group}", feed_x, Y_VAR + 0.3)
        metal(M1, feed.b[0], strip[1], feed.b[2], feed.b[3])
        metal(M1, min(feed.b[0], strip[0]), strip[1], max(feed.b[2], strip[2]), strip[3])
        stack(M1, M3, feed.a[0], feed.a[1], feed.a[2], feed.a[3])
        quiet_stubs[(group, side)] = feed.a
        ptap(mos.x, Y_VAR - 2.6, mos.right, Y_VAR - 2.1)
for x1, x2 in vtune_rails:
    metal(M1, x1, Y_VAR - 1.5, x2, Y_VAR - 0.9)
    cuts(M2, x1, Y_VAR - 1.5, x2, Y_VAR - 0.9)
vtune_x = max(x2 for x1, x2 in vtune_rails)
metal(M2, -vtune_x, Y_VAR - 1.5, vtune_x, Y_VAR - 0.9)

# tail mirror: one strip of unit fingers, the reference in the centre, halves mirrored with p and n swapped
MIRROR = {"P": "XMtailp", "N": "XMtailn", "BP": "XMbufp", "BN": "XMbufn", "C": "XMct", "R": "XMref"}
DRAIN = {"P": "tailp", "N": "tailn", "BP": "bufp", "BN": "bufn", "C": "ctsink", "R": "iref"}
SWAP = {"P": "N", "N": "P", "BP": "BN", "BN": "BP", "C": "C", "R": "R"}
unit_w = {SIZES[n]["w"] / SIZES[n]["ng"] for n in MIRROR.values()}
unit_l = {SIZES[n]["l"] for n in MIRROR.values()}
assert len(unit_w) == 1 and len(unit_l) == 1, "mirror fingers must share one size"
WF, LF = unit_w.pop(), unit_l.pop()
PITCH = LF + 0.38
pairs = {key: SIZES[name]["ng"] // 2 for key, name in MIRROR.items()}
single = SIZES["XMtailp"]["ng"] % 2
assert all(SIZES[MIRROR[key]]["ng"] % 2 == 0 for key in ("BP", "BN", "C", "R"))
left_counts = {"P": (pairs["P"] + 1) // 2, "N": pairs["N"] // 2, "BP": (pairs["BP"] + 1) // 2, "BN": pairs["BN"] // 2}
spread = sorted((key for key in left_counts for _ in range(left_counts[key])),
                key=lambda key: 0)
order = []
for key, count in left_counts.items():
    order += [((i + 0.5) / count, key) for i in range(count)]
left = [key for _, key in sorted(order)] + ["C"] * (pairs["C"] // 2) + ["R"] * (pairs["R"] // 2)
units = left + [SWAP[key] for key in reversed(left)]
fingers = len(units) * 2 + 2 * single
Y_MIRROR = -56.0
x_strip = -snap((fingers * PITCH + 0.3) / 2)
tracks = ["tailp", "tailn", "bufp", "bufn", "ctsink", "iref"]
track_pitch = (WF - 0.5) / len(tracks)
track_y = {net: Y_MIRROR + 0.25 + i * track_pitch for i, net in enumerate(tracks)}


def column_x(k):
    return x_strip + 0.15 + k * PITCH


finger_gate, drain_net, column = [], {}, 0
if single:
    Fingers("nmos", x_strip, Y_MIRROR, WF, LF, 1)
    drain_net[0] = "tailp"
    finger_gate.append("gate")
    column = 1
for key in units:
    Fingers("nmos", column_x(column) - 0.15, Y_MIRROR, 2 * WF, LF, 2)
    drain_net[column + 1] = DRAIN[key]
    finger_gate += ["iref" if key == "R" else "gate"] * 2
    column += 2
if single:
    Fingers("nmos", column_x(column) - 0.15, Y_MIRROR, WF, LF, 1)
    drain_net[column + 1] = "tailn"
    finger_gate.append("gate")
    column += 1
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
            metal(M2, xv - 0.145, track_y["iref"], xv + 0.145, y_gate_bar + 0.365)
metal(M2, x_strip - 1.5, y_gate_line, x_strip_end + 1.5, y_gate_line + 0.4)

# dummies at both ends, every terminal on the rail
for dx in (x_strip - 1.09, x_strip_end + 0.21):
    Fingers("nmos", dx, Y_MIRROR, WF, LF, 1)
    metal(M1, dx + 0.07, Y_MIRROR - 0.9, dx + 0.81, Y_MIRROR)
    gc = dx + 0.34 + LF / 2
    box(GATPOLY, gc - 0.15, Y_MIRROR - 0.62, gc + 0.15, Y_MIRROR - 0.18)
    box(GATPOLY, dx + 0.34, Y_MIRROR - 0.2, dx + 0.34 + LF, Y_MIRROR)
    box(CONT, gc - 0.08, Y_MIRROR - 0.48, gc + 0.08, Y_MIRROR - 0.32)
mirror_x1, mirror_x2 = x_strip - 1.5, x_strip_end + 1.5
ptap(mirror_x1, Y_MIRROR - 1.5, mirror_x2, Y_MIRROR - 0.9)

layout.write(out)
