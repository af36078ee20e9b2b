# Kohtune drawn core vco_core from the kit's PCells (klayout -zz -r)
import math
from types import SimpleNamespace as Part

import klayout.db as db

# device table: kit PCell and sizes in um by the netlists' instance names; XMP_TOP1..3 stands for three
TABLE = {
    # colpitts_pair
    "XQ1 XQ2": ("npn13G2", dict(Nx=10)),
    "XC1P XC1N": ("cmim", dict(w=23.8, l=23.8)),
    "XC2": ("cmim", dict(w=14.1, l=14.1)),
    # varactor bias generator, string in tap order and tap filters
    "XMcascode": ("nmos", dict(w=8, l=1, ng=1)),
    "XMsink": ("nmos", dict(w=4, l=0.5, ng=1)),
    "XRSINK": ("rhigh", dict(w=0.5, l=163)),
    "XMpd XMpo": ("pmos", dict(w=12, l=6, ng=2)),
    "XRS_TOP": ("rhigh", dict(w=0.5, l=36.5)),
    "XRS_MIDDLE": ("rhigh", dict(w=0.5, l=145)),
    "XRS_HIGH": ("rhigh", dict(w=0.5, l=145)),
    "XRS_LOW": ("rhigh", dict(w=0.5, l=471)),
    "XCS_TOP": ("cmim", dict(w=57.7, l=57.7)),
    "XRF_TOP XRF_HIGH XRF_MIDDLE XRF_LOW": ("rhigh", dict(w=0.5, l=368)),
    "XCF_TOP XCF_HIGH XCF_MIDDLE XCF_LOW": ("cmim", dict(w=89.4, l=89.4)),
    # shifted tuning input
    "XMfollow": ("nmos", dict(w=4, l=2, ng=1)),
    "XRfollow": ("rhigh", dict(w=0.5, l=8)),
    "XMfollow_en": ("nmos", dict(w=2, l=0.13, ng=1)),
    "XMfollow_keep": ("nmos", dict(w=0.15, l=2, ng=1)),
    "XCshift": ("cmim", dict(w=25.8, l=25.8)),
    # varactor gate groups, in tuning order
    "XCP_TOP XCN_TOP": ("cmim", dict(w=14.48, l=14.48)),
    "XRFP_TOP XRFN_TOP": ("rppd", dict(w=1, l=5.67)),
    "XMP_TOP1..3 XMN_TOP1..3": ("nmos", dict(w=15.6, l=0.25, ng=4)),
    "XCP_HIGH XCN_HIGH": ("cmim", dict(w=13.84, l=13.84)),
    "XRFP_HIGH XRFN_HIGH": ("rppd", dict(w=1, l=5.67)),
    "XMP_HIGH1..2 XMN_HIGH1..2": ("nmos", dict(w=19.5, l=0.25, ng=5)),
    "XCP_MIDDLE XCN_MIDDLE": ("cmim", dict(w=13.84, l=13.84)),
    "XRFP_MIDDLE XRFN_MIDDLE": ("rppd", dict(w=1, l=5.67)),
    "XMP_MIDDLE1..3 XMN_MIDDLE1..3": ("nmos", dict(w=11.7, l=0.25, ng=3)),
    "XCP_LOW XCN_LOW": ("cmim", dict(w=12.76, l=12.76)),
    "XRFP_LOW XRFN_LOW": ("rppd", dict(w=1, l=5.67)),
    "XMP_LOW1..2 XMN_LOW1..2": ("nmos", dict(w=19.5, l=0.25, ng=5)),
    # band_switch, drawn twice (XBANDA, XBANDB)
    "XCP XCN": ("cmim", dict(w=9.8, l=9.8)),
    "XM": ("nmos", dict(w=36, l=0.13, ng=4)),
    "XRP XRN": ("rppd", dict(w=0.5, l=4.875)),
    "XRT": ("rppd", dict(w=0.5, l=19.6)),
    "XQB": ("npn13G2", dict(Nx=1)),
    "XMfoot": ("nmos", dict(w=1, l=0.13, ng=1)),
    "XMGP XMGN": ("nmos", dict(w=4, l=0.13, ng=1)),
    # tail_mirror
    "XMref": ("nmos", dict(w=21, l=0.2, ng=4)),
    "XRSTACK": ("rppd", dict(w=2, l=9.35)),
    "XMen": ("nmos", dict(w=8, l=0.13, ng=2)),
    "XMoff": ("nmos", dict(w=2, l=0.13, ng=1)),
    "XMwindow XMjoin": ("nmos", dict(w=8, l=0.13, ng=2)),
    "XRFIL": ("rhigh", dict(w=0.5, l=368)),
    "XCFIL": ("cmim", dict(w=89.4, l=89.4)),
    "XRDLY": ("rhigh", dict(w=0.5, l=20)),
    "XCDLY": ("cmim", dict(w=12, l=12)),
    "XMinvp": ("pmos", dict(w=2, l=0.13, ng=1)),
    "XMinvn": ("nmos", dict(w=1, l=0.13, ng=1)),
    "XMtailp XMtailn": ("nmos", dict(w=325.5, l=0.2, ng=62)),
    "XMbufp XMbufn": ("nmos", dict(w=105, l=0.2, ng=20)),
    "XMct": ("nmos", dict(w=21, l=0.2, ng=4)),
    # centre tap
    "XRCM": ("rppd", dict(w=10, l=1.6)),
    "XRDROP": ("rppd", dict(w=4, l=4.8)),
    "XCCT": ("cmim", dict(w=36, l=36)),
}


def instance_names(key):
    for word in key.split():
        stem, _, last = word.partition("..")
        base = stem.rstrip("0123456789")
        yield from ([f"{base}{i}" for i in range(int(stem[len(base):]), int(last) + 1)] if last else [word])


DEVICES = {name: entry for key, entry in TABLE.items() for name in instance_names(key)}
SIZES = {name: size for name, (_, size) in DEVICES.items()}

GRID = 0.005
MIM_AREA_MAX = 5600.0  # MIM.g allows 5625 um2 per device
SEGMENT_MAX, SEGMENT_GAP = 48.0, 1.0
STRING_LEG_MAX = 75.0  # the bias string stands under the first filter plate

# Magic reads a bent resistor along its centre line, longer than the kit's model counts each bend.
# LVS holds lengths to 1 %, so a resistor is bent only while the excess stays under 0.9 %.
KAPPA, BEND_SPACE, BEND_TOLERANCE = 1.85, 0.18, 0.009
W_EFF = {"rhigh": lambda w: w - 0.04, "rppd": lambda w: w + 0.006}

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


# drawing helpers

def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{snap(value):.3f}u"


def box(spec, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))


def metal(level, x1, y1, x2, y2):
    box(METAL[level], x1, y1, x2, y2)


def grid(spec, size, pitch, slack, x1, y1, x2, y2):
    """Centred array of square cuts; slack is the room a row needs beyond its pitches."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    columns = max(1, int((x2 - x1 - slack) / pitch + 1e-6))
    rows = max(1, int((y2 - y1 - slack) / pitch + 1e-6))
    x0 = snap((x1 + x2 - columns * pitch + pitch - size) / 2)
    y0 = snap((y1 + y2 - rows * pitch + pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            box(spec, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def cuts(level, *area):
    spec, size, space, margin = CUT[level]
    grid(spec, size, size + space, 2 * margin - space, *area)


def stack(low, high, *area):
    for level in range(low, high + 1):
        metal(level, *area)
        if level > low:
            cuts(level, *area)


def via(low, high, x, y, size=0.4):
    stack(low, high, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(level, points, width=0.4, start=None, end=None):
    """Straight runs through the points, with an optional via stack (low, high) at either end."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        metal(level, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)
    for levels, point in ((start, points[0]), (end, points[-1])):
        if levels:
            via(*levels, *point)


def port(level, text, x1, y1, x2, y2):
    metal(level, x1, y1, x2, y2)
    label(level, text, (x1 + x2) / 2, (y1 + y2) / 2)


def label(level, text, x, y):
    top.shapes(layout.layer(METAL[level][0], 25)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def tap(x1, y1, x2, y2, p=True):
    box(ACTIV, x1, y1, x2, y2)
    if p:
        box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    metal(M1, x1, y1, x2, y2)
    grid(CONT, 0.16, 0.36, -0.04, x1, y1, x2, y2)


def centre(end):
    return (end[0] + end[2]) / 2, (end[1] + end[3]) / 2


# kit cells

def pcell(kind, x, y, rotation=0, mirror=False, **params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, snap(x), snap(y))))
    return cell


def mim_split(name):
    w, l = SIZES[name]["w"], SIZES[name]["l"]
    pieces = math.ceil(w * l / MIM_AREA_MAX)
    return pieces, snap(w / pieces), l


def mim_width(name):
    pieces, w, _ = mim_split(name)
    return w * pieces + 2.0 * (pieces - 1)


def mim(name, x1, y2):
    """A cap_cmim hung from its top edge, split along w into equal pieces where MIM.g needs it."""
    pieces, w, l = mim_split(name)
    boxes = []
    for i in range(pieces):
        x = x1 + i * (w + 2.0)
        pcell("cmim", x, y2 - l, w=um(w), l=um(l))
        boxes.append(db.DBox(snap(x), snap(y2 - l), snap(x + w), snap(y2)))
    part = Part(boxes=boxes, x1=snap(x1), y1=snap(y2 - l), x2=boxes[-1].right, y2=snap(y2))
    if pieces > 1:
        metal(M5, part.x1, part.y1 - 0.6, part.x2, part.y2 + 0.6)
        metal(TM1, part.x1 + 0.13, part.y2 - 2.5, part.x2 - 0.13, part.y2 - 0.13)
    return part


def resistor_plan(name, segment_max=SEGMENT_MAX, segments=None):
    """Stripe count, bent or not, and outline of a resistor."""
    kind, size = DEVICES[name]
    w, l = size["w"], size["l"]
    segments = segments or max(1, math.ceil(l / segment_max - 1e-9))
    excess = (2 * w + BEND_SPACE) - (2 * W_EFF[kind](w) / KAPPA + BEND_SPACE)
    bent = segments > 1 and (segments - 1) * excess <= BEND_TOLERANCE * l
    width = (segments - 1) * (w + (BEND_SPACE if bent else SEGMENT_GAP)) + w
    return segments, bent, width, snap(l / segments)


def resistor(name, x, y, segment_max=SEGMENT_MAX, segments=None):
    """Parallel stripes, one bent PCell where LVS allows it, else serial segments; ends a and b on M1.

    A bent PCell gets the stripe length at which the kit's model, bends included, gives the
    schematic's resistance.
    """
    kind, size = DEVICES[name]
    w, l = size["w"], size["l"]
    segments, bent, width, height = resistor_plan(name, segment_max, segments)
    if bent:
        length = (l - (segments - 1) * (2 * W_EFF[kind](w) / KAPPA + BEND_SPACE)) / segments
        cell = pcell(kind, x, y, w=um(w), l=um(length), b=segments - 1)
        pins = sorted((pin.dbox.left, pin.dbox.bottom, pin.dbox.right, pin.dbox.top)
                      for pin in cell.shapes(layout.layer(8, 2)).each())
        a, b = (tuple(snap(v + o) for v, o in zip(pin, (x, y, x, y))) for pin in (pins[0], pins[-1]))
    else:
        length = snap(l / segments)
        params = dict(w=um(w), l=um(length), b=0)
        if segments > 1:
            params.update(NumberOfSegments=segments, SegmentConnection="Serial", SegmentSpacing=um(w + SEGMENT_GAP))
        pcell(kind, x, y, **params)
        last = x + (segments - 1) * (w + SEGMENT_GAP)
        a = (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13)
        far = y + length + 0.13 if segments % 2 else y - 0.43
        b = (last + 0.02, far, last + w - 0.02, far + 0.3)
    return Part(a=a, b=b, x=snap(x), y=snap(y), length=length, width=width, height=height)


class Fingers:
    """One MOS PCell: columns at 0.15 + k * pitch, gate j from 0.34 + j * pitch, active 0..wf.

    Under 0.3 um the kit draws each contact on its own 0.3 um square of active, which moves the
    gates 0.03 um further out (0.37 + j * pitch).
    """

    def __init__(self, name, x, y, w=None, ng=None):
        kind, size = DEVICES[name]
        self.x, self.y, self.l, self.ng = snap(x), snap(y), size["l"], ng or size["ng"]
        self.wf = snap((w or size["w"]) / self.ng)
        self.offset = 0.34 if self.wf >= 0.3 else 0.37
        self.pitch = self.l + 2 * (self.offset - 0.15)
        self.right = self.x + 0.3 + self.ng * self.pitch
        pcell(kind, x, y, w=um(self.wf * self.ng), l=um(self.l), ng=self.ng)

    def column(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate(self, j):
        return self.x + self.offset + j * self.pitch

    def gate_bar(self, first=0, last=None):
        """Poly bar and contacted M1 strip above gates first..last; returns the strip."""
        last = self.ng - 1 if last is None else last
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


def dummy(x, y, wf, lf):
    """A single finger with every terminal on the rail below."""
    pcell("nmos", x, y, w=um(wf), l=um(lf), ng=1)
    metal(M1, x + 0.07, y - 0.9, x + 0.81, y)
    gc = x + 0.34 + lf / 2
    box(GATPOLY, gc - 0.15, y - 0.62, gc + 0.15, y - 0.18)
    box(GATPOLY, x + 0.34, y - 0.2, x + 0.34 + lf, y)
    box(CONT, gc - 0.08, y - 0.48, gc + 0.08, y - 0.32)


def hbt(name, x_center, y, mirror_x, keep_out):
    """npn13G2 with its base up; returns the base, its strap, the emitter and the collector strips.

    The base's TopMetal1 strap stays keep_out from the axis, clear of the emitp strap to C2.
    """
    span = 1.85 * (SIZES[name]["Nx"] - 1)
    sx = -1 if mirror_x else 1
    x0 = x_center - sx * span / 2
    pcell("npn13G2", x0, y, rotation=2 if mirror_x else 0, mirror=not mirror_x, Nx=SIZES[name]["Nx"])

    def local(x1, y1, x2, y2):
        return (min(x0 + sx * x1, x0 + sx * x2), y + y1, max(x0 + sx * x1, x0 + sx * x2), y + y2)
    base = local(-0.9, 1.03, span + 0.85, 1.73)
    metal(M1, base[0], y + 1.02, base[2], y + 1.72)
    cuts(M2, *base)
    stack(M2, M5, *base)
    strap = (max(base[0], keep_out), base[1], base[2], base[3]) if mirror_x else (base[0], base[1], min(base[2], -keep_out), base[3])
    metal(TM1, strap[0], y + 0.75, strap[2], y + 2.01)
    cuts(TM1, *strap)
    return base, strap, local(-0.925, -0.77, span + 0.925, 0.785), local(-0.975, -1.46, span + 0.975, -1.02)


def gate_riser(strip):
    """A short M1 riser above a gate strip; returns its via point."""
    x = (strip[0] + strip[2]) / 2
    metal(M1, x - 0.2, strip[1], x + 0.2, strip[3] + 0.9)
    return x, strip[3] + 0.7


def top_tap(plate, x1, x2, low=M3):
    """TopMetal1 tab out of a MIM's top edge onto a stack beyond its bottom plate."""
    metal(TM1, x1, plate.y2 - 2.5, x2, plate.y2 + 3.3)
    stack(low, TM1, x1, plate.y2 + 1.3, x2, plate.y2 + 3.3)
    return x1, plate.y2 + 1.3, x2, plate.y2 + 3.3


def side_tap(plate, side, low=M4):
    """TopMetal1 tab out of a MIM's side near its top."""
    edge = plate.x1 if side < 0 else plate.x2
    metal(TM1, edge + side * 3.3, plate.y2 - 2.5, edge - side * 0.5, plate.y2 - 0.5)
    x1, x2 = sorted((edge + side * 3.3, edge + side * 1.3))
    stack(low, TM1, x1, plate.y2 - 2.5, x2, plate.y2 - 0.5)
    return x1, plate.y2 - 2.5, x2, plate.y2 - 0.5


# floor plan: x = 0 is the differential axis, y = 0 the top edge, tank side p on the left
TANK_TOP, GAP, BAND_X, GEN_X = -1.5, 2.0, 3.0, 40.0
GROUPS = [name[4:] for name in SIZES if name.startswith("XCP_")]

# tank MIM row from the axis outwards, n side mirrored; the band cells' plates are keyed by cell
BANDS = ("XBANDA", "XBANDB")
row_names = [f"{band}.XCP" for band in BANDS] + ["XC1P"] + [f"XCP_{group}" for group in GROUPS]
twin = {name: name.replace("XCP", "XCN").replace("XC1P", "XC1N") for name in row_names}
tank_mims, x = {}, BAND_X
for name in row_names:
    instance = name.split(".")[-1]
    tank_mims[name] = mim(instance, -(x + mim_width(instance)), TANK_TOP)
    tank_mims[twin[name]] = mim(twin[name].split(".")[-1], x, TANK_TOP)
    x += mim_width(instance) + GAP
half_width = x

# Top plates are bridged on TopMetal1 and only the port tabs reach the top edge. A TopMetal2 bar
# over the row would add about 3.5 fF to each tank node, because Magic ignores the bottom plate.
bridge_y1, bridge_y2 = TANK_TOP - 2.23, TANK_TOP - 0.23
for names in (row_names, [twin[name] for name in row_names]):
    plates = sorted((plate for name in names for plate in tank_mims[name].boxes), key=lambda plate: plate.left)
    for left, right in zip(plates, plates[1:]):
        metal(TM1, left.right - 1.0, bridge_y1, right.left + 1.0, bridge_y2)
for side, name in ((-1, "tankp"), (1, "tankn")):
    x1, x2 = sorted((side * (BAND_X + 1), side * (BAND_X + 5)))
    stack(TM1, TM2, x1, bridge_y1, x2, 0)
    label(TM2, name, (x1 + x2) / 2, -1.0)

# pair under C1, base up
c1p, c1n = tank_mims["XC1P"], tank_mims["XC1N"]
y_hbt = c1p.y1 - 2.95
c2_half = SIZES["XC2"]["w"] / 2
stack_inner, stack_outer = c2_half + 1.7, c2_half + 4.75
base_p, strap_p, emit_p, coll_p = hbt("XQ1", (c1p.x1 + c1p.x2) / 2, y_hbt, False, stack_outer + 1.64)
base_n, strap_n, emit_n, coll_n = hbt("XQ2", (c1n.x1 + c1n.x2) / 2, y_hbt, True, stack_outer + 1.64)
for plate, strap in ((c1p, strap_p), (c1n, strap_n)):
    metal(TM1, strap[0], strap[1] - 0.28, strap[2], plate.y1 + 1.0)

# C2 on the axis: top plate emitp, bottom plate emitn
c2 = mim("XC2", -c2_half, y_hbt - 1.0)
y_emit1, y_emit2 = y_hbt - 0.77, y_hbt + 0.785
for side, emitter, plate in ((-1, emit_p, c1p), (1, emit_n, c1n)):
    sx1, sx2 = sorted((side * stack_inner, side * stack_outer))
    metal(M2, min(emitter[0], sx1), y_emit1, max(emitter[2], sx2), y_emit2)
    stack(M2, M5, sx1, y_emit1, sx2, y_emit2)
    metal(M5, sx1, y_emit1, sx2, plate.y1 - 0.3)
    # Metal5 jog under the row to C1's bottom plate, so a larger band MIM can push C1 out; it
    # stops short of the base stack of a wider HBT
    inner = min(plate.x1 + 1.0, base_n[0] - 0.3) if side > 0 else max(plate.x2 - 1.0, base_p[2] + 0.3)
    metal(M5, min(sx1, inner), plate.y1 - 1.3, max(sx2, inner), plate.y1 - 0.3)
cuts(TM1, -stack_outer, y_emit1, -stack_inner, y_emit2)
metal(TM1, -stack_outer, c2.y2 - 4.0, -stack_inner, y_emit2 + 0.3)
metal(TM1, -stack_outer, c2.y2 - 4.0, -c2_half + 3.0, c2.y2 - 2.0)
metal(M5, stack_inner, c2.y2 - 4.0, stack_outer, y_emit2)
metal(M5, c2_half, c2.y2 - 4.0, stack_inner, c2.y2 - 2.0)

# centre tap: ct from the top edge onto XRCM, ctbias down the axis on Metal3
rcm = resistor("XRCM", -SIZES["XRCM"]["w"] / 2, -5.0)
port(TM2, "ct", -1.0, -2.0, 1.0, 0)
stack(M1, TM2, -0.95, rcm.b[1], 0.95, rcm.b[1] + 2.0)
metal(TM2, -1.0, rcm.b[1], 1.0, 0)
stack(M1, M3, -0.3, rcm.a[1], 0.3, rcm.a[3])

# Band switch: each cell is two 2-finger strips on the axis, the outer columns of its left strip on
# swp and of its right strip on swn. Cell A's strips are innermost and cell B's stand just outside
# them. Each cell's stacks rise to its own plates, with its feeds beside them.
band_wf = SIZES["XM"]["w"] / SIZES["XM"]["ng"]
y_band = -12.5 - band_wf
strip_width = 0.3 + 2 * (SIZES["XM"]["l"] + 0.38)
strip_x = {"XBANDA": 3.0, "XBANDB": 3.5 + strip_width}
y_sw = {"XBANDA": {"swp": y_band + band_wf - 1.5, "swn": y_band + band_wf - 3.5},
        "XBANDB": {"swp": y_band + 3.5, "swn": y_band + 1.5}}
stack_x = {"XBANDA": strip_x["XBANDB"] + 0.4, "XBANDB": tank_mims["XBANDB.XCN"].x1 + 0.4}
rp_width = resistor_plan("XRP", 13.5)[2]
band_strips, gate_strips, band_feeds = {}, {}, {}
for band in BANDS:
    outer = strip_x[band]
    strips = band_strips[band] = [Fingers("XM", -outer, y_band, 2 * band_wf, 2),
                                  Fingers("XM", outer - strip_width, y_band, 2 * band_wf, 2)]
    gate_strips[band] = [strip.gate_bar() for strip in strips]
    for strip, nets in zip(strips, (("swp", "swn", "swp"), ("swn", "swp", "swn"))):
        for k, net in enumerate(nets):
            strip.via(k, y_sw[band][net] + 0.3)
    for side, net, name in ((-1, "swp", "XRP"), (1, "swn", "XRN")):
        y_strap = y_sw[band][net]
        x_near, x_far = side * stack_x[band], side * (stack_x[band] + 1.5)
        plate = tank_mims[f"{band}.XC{net[2].upper()}"]
        metal(M2, x_far, y_strap, -side * outer, y_strap + 0.6)
        stack(M1, M5, x_far, y_strap, x_near, y_strap + 1.3)
        metal(M5, x_far, y_strap, x_near, plate.y1 - 0.3)
        feed = band_feeds[(band, side)] = resistor(name, x_far - 0.4 - rp_width if side < 0 else x_far + 0.4, y_band - 3.5, 13.5)
        by2 = y_strap + 1.3
        metal(M1, feed.b[0], by2 - 0.4, feed.b[2], feed.b[3])
        metal(M1, min(feed.b[0], x_far, x_near), by2 - 0.4, max(feed.b[2], x_far, x_near), by2)
band_tap = (-strip_x["XBANDB"], y_band - 1.1, strip_x["XBANDB"], y_band - 0.6)
tap(*band_tap)

# Cell A's gate strips join on Metal1 under cell B's, which join on Metal2 above them
strips = gate_strips["XBANDA"]
metal(M1, strips[0][0], strips[0][1], strips[1][2], strips[1][3])
b_gate = [gate_riser(strip) for strip in gate_strips["XBANDB"]]
wire(M2, b_gate, start=(M1, M2), end=(M1, M2))

# Bias nodes: cell A's feeds join straight across, cell B's a step lower
y_bias = {}
xa, ya = centre(band_feeds[("XBANDA", -1)].a)
xb, yb = centre(band_feeds[("XBANDA", 1)].a)
wire(M2, [(xa, ya), (xb, yb)], 0.3, start=(M1, M2), end=(M1, M2))
y_bias["XBANDA"] = yb
xa, ya = centre(band_feeds[("XBANDB", -1)].a)
xb, yb = centre(band_feeds[("XBANDB", 1)].a)
y_bias["XBANDB"] = yb - 1.0
wire(M2, [(xa, ya), (xa, yb - 1.0), (xb, yb - 1.0), (xb, yb)], 0.3, start=(M1, M2), end=(M1, M2))

# Ground switches in a row under the band tap, cell A's beside the axis and cell B's outside them,
# sources up to the tap, drains outwards and gate bars below. Cell A's drains rise on Metal3 beside
# the strips, clear of the a_on and b_on lines. Cell B's rise on Metal2 beyond the strips, where
# they cross no strap of cell A's.
ground_wf = SIZES["XMGP"]["w"]
y_ground = band_tap[1] - 0.4 - ground_wf
y_ground_gate = y_ground - 0.4
ground_x = {"XBANDA": 0.6, "XBANDB": 3.4}
drain_y = {"XBANDA": y_ground + ground_wf - 0.7, "XBANDB": y_ground + ground_wf - 0.3}
riser_x = {"XBANDA": 2.8, "XBANDB": 5.6}
via_x = {"XBANDA": 1.45, "XBANDB": 3.5}
for band in BANDS:
    for side, net, name in ((-1, "swp", "XMGP"), (1, "swn", "XMGN")):
        mos = Fingers(name, side * ground_x[band] - (0.81 if side < 0 else 0), y_ground)
        inner, outer = (0, 1) if side > 0 else (1, 0)
        source, drain = mos.column(inner), mos.column(outer)
        metal(M1, source - 0.08, y_ground + ground_wf - 0.1, source + 0.08, band_tap[1] + 0.1)
        mos.via(outer, drain_y[band])
        x_riser, y_strap = side * riser_x[band], y_sw[band][net] + 0.3
        wire(M2, [(drain, drain_y[band]), (x_riser, drain_y[band])])
        if band == "XBANDA":
            via(M2, M3, x_riser, drain_y[band])
            wire(M3, [(x_riser, drain_y[band]), (x_riser, y_strap)], end=(M2, M3))
        else:
            wire(M2, [(x_riser, drain_y[band]), (x_riser, y_strap)])
        gate = mos.gate(0) + mos.l / 2
        box(GATPOLY, gate - 0.15, y_ground - 0.62, gate + 0.15, y_ground - 0.18)
        box(CONT, gate - 0.08, y_ground - 0.48, gate + 0.08, y_ground - 0.32)
        metal(M1, gate + side * 0.13, y_ground - 0.53, side * (via_x[band] - 0.25), y_ground - 0.27)


# The gate strips are only 0.26 um tall, so each via lands in its strip without a Metal1 pad.
def strip_via(x, y, high):
    cuts(M2, x - 0.145, y - 0.095, x + 0.145, y + 0.095)
    stack(M2, high, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# cell A's gates join on Metal1 onto a_on, cell B's on Metal4 onto b_on
metal(M1, -via_x["XBANDA"], y_ground - 0.53, via_x["XBANDA"], y_ground - 0.27)
strip_via(-1.2, y_ground_gate, M3)
for side in (-1, 1):
    strip_via(side * via_x["XBANDB"], y_ground_gate, M4)
wire(M4, [(-via_x["XBANDB"], y_ground_gate), (via_x["XBANDB"], y_ground_gate)])
via(M3, M4, -2.0, y_ground_gate)

# Varactor gate groups hang under their coupling MIMs with the feeds beside them. The vtune
# columns run down to a rail instead of across the gates, because gate wiring loads the tank.
# Each group is a row of small PCells with their own gate contacts, because the kit's RF form puts
# a fixed gate resistance on every instance.
Y_VAR, VAR_GAP = y_hbt - 1.2, 0.21  # active space
SHIFTED = ("TOP", "HIGH")  # channels on vshift, the outer groups on vtune
assert list(GROUPS[:len(SHIFTED)]) == list(SHIFTED)
vtune_rails, quiet_stubs = {}, {}
for group in GROUPS:
    for side, suffix in ((-1, "P"), (1, "N")):
        plate = tank_mims[f"XC{suffix}_{group}"]
        names = [name for name in SIZES if name.rstrip("0123456789") == f"XM{suffix}_{group}"]
        size = SIZES[names[0]]
        unit = 0.3 + size["ng"] * (size["l"] + 0.38)
        cx = (plate.x1 + plate.x2) / 2
        x0 = cx - (len(names) * (unit + VAR_GAP) - VAR_GAP) / 2
        y = snap(plate.y1 - 1.6 - size["w"] / size["ng"] - 0.53)
        cells = [Fingers(name, x0 + i * (unit + VAR_GAP), y) for i, name in enumerate(names)]
        bars = [mos.gate_bar() for mos in cells]
        strip = (bars[0][0], bars[0][1], bars[-1][2], bars[-1][3])
        metal(M1, *strip)
        stack(M1, M5, cx - 0.5, strip[1], cx + 0.5, strip[1] + 0.83)
        metal(M5, cx - 0.5, strip[1], cx + 0.5, plate.y1 - 0.3)
        for mos in cells:
            for k in range(mos.ng + 1):
                mos.down(k, Y_VAR - 0.9)
        x1, x2 = cells[0].x, cells[-1].right
        vtune_rails[(group, side)] = (x1, x2)
        feed_name = f"XRF{suffix}_{group}"
        feed = resistor(feed_name, x1 - 2.0 if side < 0 else x2 + 1.0, strip[3] - resistor_plan(feed_name)[3] - 0.43)
        metal(M1, min(feed.b[0], strip[0]), min(feed.b[1], strip[1]), max(feed.b[2], strip[2]), strip[3])
        stack(M1, M3, *feed.a)
        quiet_stubs[(group, side)] = feed.a
        tap(x1, Y_VAR - 2.6, x2, Y_VAR - 2.1)
for x1, x2 in vtune_rails.values():
    metal(M1, x1, Y_VAR - 1.5, x2, Y_VAR - 0.9)
    cuts(M2, x1, Y_VAR - 1.5, x2, Y_VAR - 0.9)
vtune_x = max(x2 for x1, x2 in vtune_rails.values())

# vshift joins the inner groups across the axis, vtune the outer ones on each side
shift_x = max(x2 for (group, _), (x1, x2) in vtune_rails.items() if group in SHIFTED)
metal(M2, -shift_x, Y_VAR - 1.5, shift_x, Y_VAR - 0.9)
for side in (-1, 1):
    ends = [x for (group, where), rail in vtune_rails.items() if where == side and group not in SHIFTED for x in rail]
    metal(M2, min(ends), Y_VAR - 1.5, max(ends), Y_VAR - 0.9)

# Tail mirror: one strip of 2-finger units, the reference in the centre and halves mirrored with p
# and n swapped. The core tails stand under their own HBTs (below), because their tracks across
# the strip put about 6 fF more on each emitter and coupled emitn to outp.
MIRROR = {"BP": "XMbufp", "BN": "XMbufn", "C": "XMct", "R": "XMref"}
DRAIN = {"BP": "bufp", "BN": "bufn", "C": "ctsink", "R": "ref"}
SWAP = {"BP": "BN", "BN": "BP", "C": "C", "R": "R"}
TAILS = {-1: "XMtailp", 1: "XMtailn"}
unit = {(SIZES[name]["w"] / SIZES[name]["ng"], SIZES[name]["l"]) for name in [*MIRROR.values(), *TAILS.values()]}
assert len(unit) == 1 and all(SIZES[name]["ng"] % 2 == 0 for name in MIRROR.values())
(WF, LF), = unit
PITCH = LF + 0.38
pairs = {key: SIZES[name]["ng"] // 2 for key, name in MIRROR.items()}
spread = [((i + 0.5) / count, key) for key, count in (("BP", (pairs["BP"] + 1) // 2), ("BN", pairs["BN"] // 2))
          for i in range(count)]
left = [key for _, key in sorted(spread)] + ["C"] * (pairs["C"] // 2) + ["R"] * (pairs["R"] // 2)
units = left + [SWAP[key] for key in reversed(left)]
quiet_top = c2.y1 - 2.1
Y_MIRROR = snap(quiet_top - 1.2 * len(GROUPS) - 2.0 - WF - 1.2)
x_strip = -snap((len(units) * 2 * PITCH + 0.3) / 2)
x_strip_end = x_strip + 0.3 + len(units) * 2 * PITCH
track_y = {net: Y_MIRROR + 0.25 + i * ((WF - 0.5) / 4) for i, net in enumerate(("bufp", "bufn", "ctsink", "ref"))}
drain_net = {}
for i, key in enumerate(units):
    Fingers("XMbufp", x_strip + 2 * i * PITCH, Y_MIRROR, 2 * WF, 2)
    drain_net[2 * i + 1] = DRAIN[key]
for k in range(2 * len(units) + 1):
    cx = x_strip + 0.15 + k * PITCH
    if k in drain_net:
        y = track_y[drain_net[k]] + 0.25
        metal(M1, cx - 0.145, y - 0.145, cx + 0.145, y + 0.145)
        cuts(M2, cx - 0.145, y - 0.145, cx + 0.145, y + 0.145)
    else:
        metal(M1, cx - 0.08, Y_MIRROR - 0.9, cx + 0.08, Y_MIRROR + 0.1)
for y in track_y.values():
    metal(M2, x_strip - 1.5, y, x_strip_end + 1.5, y + 0.5)

# gate bars by runs of one net; the reference's run is tied to its drains
y_gate_bar, y_gate_line = Y_MIRROR + WF + 0.18, Y_MIRROR + WF + 0.8
first = 0
for i in range(1, len(units) + 1):
    if i < len(units) and (units[i] == "R") == (units[first] == "R"):
        continue
    x1, x2 = x_strip + 0.34 + 2 * first * PITCH, x_strip + 0.34 + (2 * i - 1) * PITCH + LF
    box(GATPOLY, x1 + LF / 2 - 0.15, y_gate_bar, x2 - LF / 2 + 0.15, y_gate_bar + 0.44)
    for j in range(2 * first, 2 * i):
        cx = x_strip + 0.34 + j * PITCH + LF / 2
        box(CONT, cx - 0.08, y_gate_bar + 0.14, cx + 0.08, y_gate_bar + 0.3)
    metal(M1, x1 + LF / 2 - 0.13, y_gate_bar + 0.09, x2 - LF / 2 + 0.13, y_gate_bar + 0.35)
    for xv in [x1 + 0.3 + n * 6.0 for n in range(int((x2 - x1 - 0.6) / 6.0) + 1)]:
        cuts(M2, xv - 0.145, y_gate_bar + 0.075, xv + 0.145, y_gate_bar + 0.365)
        if units[first] == "R":
            metal(M2, xv - 0.145, track_y["ref"], xv + 0.145, y_gate_bar + 0.365)
        else:
            metal(M2, xv - 0.145, y_gate_bar + 0.075, xv + 0.145, y_gate_line + 0.4)
    first = i
for dx in (x_strip - 1.09, x_strip_end + 0.21):
    dummy(dx, Y_MIRROR, WF, LF)
mirror_x2 = x_strip_end + 1.5
tap(x_strip - 1.5, Y_MIRROR - 1.5, mirror_x2, Y_MIRROR - 0.9)

# Core tails, one array under each HBT with a dummy at each end. Drains join on a Metal3 strap
# near the top of the fingers and rise straight to the emitter strip. The gate bar sits just
# below the substrate line and its link runs down the inner end.
HBT_X = (c1n.x1 + c1n.x2) / 2
RISER_STEP, LINK_X, VSS_X = 6.0, c2_half + 2.4, c2_half + 1.5
Y_TAIL = snap(Y_VAR - 2.6 - 0.6 - 0.62 - WF)
y_drain = Y_TAIL + WF - 0.6
for side, name in TAILS.items():
    ng = SIZES[name]["ng"]
    width = 0.3 + ng * PITCH
    inner = max(HBT_X - width / 2, LINK_X + 2.6)
    tail = Fingers(name, inner if side > 0 else -inner - width, Y_TAIL)
    drains = range(1 if side < 0 else 1 - ng % 2, ng + 1, 2)
    for k in drains:
        tail.via(k, y_drain, M3)
    for k in range(0 if side < 0 else ng % 2, ng + 1, 2):
        tail.down(k, Y_TAIL - 0.9)
    metal(M3, tail.column(drains[0]) - 0.2, y_drain - 0.25, tail.column(drains[-1]) + 0.2, y_drain + 0.25)
    for offset in (-RISER_STEP, 0.0, RISER_STEP):
        x = side * (HBT_X + offset)
        wire(M3, [(x, y_drain), (x, y_emit2 - 0.4)], 0.8)
        cuts(M3, x - 0.4, y_emit1, x + 0.4, y_emit2)
    for dx in (tail.x - 1.09, tail.right + 0.21):
        dummy(dx, Y_TAIL, WF, LF)
    rail = sorted((tail.x - 1.5, tail.right + 1.5, side * (VSS_X - 0.3)))
    tap(rail[0], Y_TAIL - 1.5, rail[-1], Y_TAIL - 0.9)
    strip = tail.gate_bar()
    xg, yg = strip[2] - 0.3 if side < 0 else strip[0] + 0.3, (strip[1] + strip[3]) / 2
    wire(M2, [(xg, yg), (side * LINK_X, yg), (side * LINK_X, y_gate_line + 0.2)])
    via(M1, M2, xg, yg, 0.29)
metal(M2, x_strip - 1.5, y_gate_line, x_strip_end + 1.5, y_gate_line + 0.4)
tail_outer = tail.right + 1.5


def clear_of_stubs(x1, x2, margin=0.8):
    return all(x2 + margin < stub[0] or x1 - margin > stub[2] for stub in quiet_stubs.values())


# vtune: a riser from the inner end of each side's vtune rail, joined under the tails. The join
# stays clear of the quiet lines, which it would otherwise run beside for the whole width, and
# drops to Metal2 under C2, where Metal4 would put about 1.7 fF on emitn alone.
vx_rail = max(x2 for (group, side), (x1, x2) in vtune_rails.items() if side < 0 and group not in SHIFTED) - 0.2
assert clear_of_stubs(vx_rail - 0.2, vx_rail + 0.2)
y_jog, x_under = Y_TAIL - 3.0, c2_half + 0.45
for x in (vx_rail, -vx_rail):
    wire(M3, [(x, Y_VAR - 1.2), (x, y_jog)], start=(M2, M3), end=(M3, M4))
    wire(M4, [(x, y_jog), (math.copysign(x_under, x), y_jog)], end=(M2, M4))
wire(M2, [(-x_under, y_jog), (x_under, y_jog)])

# XCshift is drawn as two plates of half its length, one beyond each tail array under its own
# side's shifted groups; LVS adds the areas of parallel MIMs. Top plates tap the vshift bar and
# bottom plates the substrate line, both between the quiet stubs.
shift_w, shift_l = SIZES["XCshift"]["w"], SIZES["XCshift"]["l"] / 2
shift_plates = {}
for side in (-1, 1):
    x1 = tail_outer + 1.0 if side > 0 else -(tail_outer + 1.0 + shift_w)
    pcell("cmim", x1, Y_VAR - 3.4 - shift_l, w=um(shift_w), l=um(shift_l))
    plate = shift_plates[side] = Part(x1=snap(x1), y1=snap(Y_VAR - 3.4 - shift_l), x2=snap(x1 + shift_w), y2=snap(Y_VAR - 3.4))
    tie = sorted((side * (tail_outer + 2.0), side * (tail_outer + 5.0)))
    tab = sorted((side * (tail_outer + 9.7), side * (tail_outer + 11.7)))
    assert clear_of_stubs(*tie) and clear_of_stubs(*tab) and max(map(abs, tab)) < shift_x
    metal(M5, tie[0], plate.y2, tie[1], Y_VAR - 2.1)
    stack(M2, M5, tie[0], Y_VAR - 2.6, tie[1], Y_VAR - 2.1)
    top_tap(plate, *tab, M3)
    cuts(M3, tab[0], Y_VAR - 1.5, tab[1], Y_VAR - 0.9)

# follower beyond the n-side plate: XMfollow from vdd, XRfollow down to XMfollow_en on en_hv and
# the keeper on ref beside it
plate = shift_plates[1]
shift_tab = side_tap(plate, 1)
mfollow = Fingers("XMfollow", shift_tab[2] + 0.7, Y_VAR - 9.4)
rfollow = resistor("XRfollow", mfollow.right + 1.7, Y_VAR - 13.85)
mfollow_en = Fingers("XMfollow_en", rfollow.x + 1.6, Y_VAR - 14.15)
mkeep = Fingers("XMfollow_keep", mfollow_en.right + 0.6, mfollow_en.y + 0.95)
assert clear_of_stubs(-vx_rail, rfollow.x + 0.5)
follow_gate = gate_riser(mfollow.gate_bar())
wire(M3, [follow_gate, (-vx_rail, follow_gate[1])], start=(M1, M3))
y_vshift = shift_tab[1] + 0.3
wire(M4, [(shift_tab[2] - 0.2, y_vshift), (centre(rfollow.b)[0], y_vshift)], end=(M1, M4))
via(M1, M4, mfollow.column(0), y_vshift)
metal(M1, rfollow.b[0], y_vshift - 0.2, rfollow.b[2], rfollow.b[3])
metal(M1, rfollow.a[0], rfollow.a[1], mfollow_en.column(0) + 0.08, rfollow.a[3])
mfollow_en.down(1, mfollow_en.y - 0.9)
mkeep.down(0, mfollow_en.y - 0.9)
mfollow_en.via(0, mkeep.y + 0.15)
mkeep.via(1, mkeep.y + 0.15)
# the drain's via pad alone is under Metal1's minimum area (M1.d)
metal(M1, mkeep.column(1) - 0.145, mkeep.y - 0.2, mkeep.column(1) + 0.145, mkeep.y + 0.3)
wire(M2, [(mfollow_en.column(0), mkeep.y + 0.15), (mkeep.column(1), mkeep.y + 0.15)])
follow_tap = (mfollow_en.x - 0.1, mfollow_en.y - 1.5, mkeep.right + 1.2, mfollow_en.y - 0.9)
tap(*follow_tap)
wire(M1, [(follow_tap[2] - 0.3, follow_tap[3]), (follow_tap[2] - 0.3, Y_VAR - 2.35)], 0.4, end=(M1, M2))
follow_en_gate = gate_riser(mfollow_en.gate_bar())
keep_gate = gate_riser(mkeep.gate_bar())

# enable switches above the gate line, right of the strip
y_switch = y_gate_line + 1.2
men, moff = Fingers("XMen", 20.0, y_switch), Fingers("XMoff", 23.5, y_switch)
en_strip, enb_strip = men.gate_bar(), moff.gate_bar()
metal(M2, x_strip_end, y_gate_line, moff.column(0) + 0.3, y_gate_line + 0.4)
for cx in (men.column(0), men.column(2), moff.column(0)):
    metal(M1, cx - 0.145, y_gate_line, cx + 0.145, y_switch + 0.1)
    cuts(M2, cx - 0.145, y_gate_line + 0.05, cx + 0.145, y_gate_line + 0.35)
men.via(1, y_switch + 1.0, M4)
off_tap = (moff.right + 0.5, y_switch, moff.right + 1.1, y_switch + 2.0)
tap(*off_tap)
metal(M1, moff.column(1) - 0.08, y_switch - 0.4, off_tap[2], y_switch - 0.1)
metal(M1, moff.column(1) - 0.08, y_switch - 0.4, moff.column(1) + 0.08, y_switch + 0.1)
metal(M1, off_tap[0], y_switch - 0.4, off_tap[2], off_tap[1] + 0.1)
xo = (off_tap[0] + off_tap[2]) / 2
wire(M3, [(xo, off_tap[1] + 1.0), (xo, Y_MIRROR - 1.2)], start=(M1, M3), end=(M1, M3))
metal(M1, mirror_x2, Y_MIRROR - 1.5, xo + 0.4, Y_MIRROR - 0.9)

# reference lift resistor beside the switches; the ref and iref risers drop just left of the bias generator
ix, ix2 = GEN_X - 3.2, GEN_X - 1.6
rstack = resistor("XRSTACK", off_tap[2] + 2.5, y_switch)
xs, ys = centre(rstack.a)
wire(M3, [(xs, ys), (xs, track_y["ref"] + 0.25)], start=(M1, M3), end=(M2, M3))
metal(M2, x_strip_end, track_y["ref"], ix + 0.3, track_y["ref"] + 0.5)
xs, ys = centre(rstack.b)
wire(M2, [(xs, ys), (ix2, ys)], start=(M1, M2))
y_iref = ys

# The keeper's ref leaves the riser's top on Metal2 midway between the enable lines and outn.
y_keep = track_y["ref"] + 2.25
wire(M3, [(ix, track_y["ref"] + 0.25), (ix, y_keep)], end=(M2, M3))
wire(M2, [(ix, y_keep), (keep_gate[0], y_keep)], end=(M2, M3))
wire(M3, [(keep_gate[0], y_keep), keep_gate], end=(M1, M3))

# centre-tap sink onto ctbias
via(M2, M3, 0, track_y["ctsink"] + 0.25)

# filter rows: four tap filters in two rows, then the string bypass and centre-tap bypass
CF_NAMES = [f"XCF_{group}" for group in GROUPS]
CF_W = max(mim_width(name) for name in CF_NAMES)
X_EDGE = snap(max(half_width + 2.0, CF_W + 2.0 + 3.3) + 2.5)
VDD_X = X_EDGE - 0.6
Y_L1 = Y_MIRROR - 6.0
rows = [CF_NAMES[i:i + 2] for i in range(0, len(CF_NAMES), 2)]
filters, y_row = {}, Y_L1
for row in rows:
    for name, side in zip(row, (-1, 1)):
        filters[name] = mim(name, -2.0 - mim_width(name) if side < 0 else 2.0, y_row)
    y_row = min(filters[name].y1 for name in row) - 7.0
cfil = mim("XCFIL", -2.0 - mim_width("XCFIL"), y_row)
y_row = cfil.y1 - 7.0
cs_top = mim("XCS_TOP", -2.0 - mim_width("XCS_TOP"), y_row)
cct = mim("XCCT", 2.0, y_row)
y_bottom = cs_top.y1 - 2.6

# vss: plates bridged, a strip along the bottom, risers from the substrate line above
metal(M5, -1.5, filters[rows[0][0]].y1, 1.5, filters[rows[0][0]].y1 + 4.0)
for upper, lower in zip(rows, rows[1:] + [None]):
    for index, side in enumerate((-1, 1)):
        bottom_y = filters[lower[index]].y2 if lower else (cs_top, cct)[index].y2
        x = side * (40.0 if lower else 25.0)
        metal(M5, x - 2.0, bottom_y, x + 2.0, filters[upper[index]].y1)
metal(M5, -X_EDGE + 3.0, y_bottom, X_EDGE - 3.0, y_bottom + 2.0)
metal(M5, 23.0, y_bottom, 27.0, cct.y1)
port(M5, "vss", -10.0, y_bottom, -6.0, y_bottom + 2.0)
for x in (-VSS_X, VSS_X):
    wire(M3, [(x, Y_VAR - 2.35), (x, Y_L1 - 2.0)], 0.6, start=(M2, M3), end=(M3, M5))
    via(M1, M3, x, Y_TAIL - 1.2)
    via(M1, M3, x, Y_MIRROR - 1.2)

# substrate line under the varactor groups; HBT ring ties land on it
for x1, x2 in vtune_rails.values():
    cuts(M2, x1, Y_VAR - 2.6, x2, Y_VAR - 2.1)
metal(M2, -vtune_x, Y_VAR - 2.6, vtune_x, Y_VAR - 2.1)
for collector, side in ((coll_p, -1), (coll_n, 1)):
    cx1, cy1, cx2, cy2 = collector
    tap(cx1 - 1.5, y_hbt - 3.58, cx2 + 1.5, y_hbt - 3.08)
    for x in (cx1 + 1.0, (cx1 + cx2) / 2, cx2 - 1.0):
        via(M1, M2, x, Y_VAR - 2.35)
    metal(M2, cx1, cy1, cx2, cy2 - 0.03)
    cuts(M2, cx1, cy1, cx2, cy2)
    y = (cy1 + cy2) / 2
    wire(M2, [(cx1 if side < 0 else cx2, y), (side * (X_EDGE - 1.5), y)], 0.43)
    via(M2, M4, side * (X_EDGE - 1.5), y, 0.6)
    wire(M4, [(side * (X_EDGE - 1.5), y), (side * VDD_X, y)], 0.8)
for x in band_tap[0] + 0.3, band_tap[2] - 0.3:
    wire(M3, [(x, (band_tap[1] + band_tap[3]) / 2), (x, Y_VAR - 2.35)], start=(M1, M3), end=(M2, M3))

# Quiet lines: one tap per filter plate, Metal4 lines across the varactor area and risers beyond
# the outermost stub that jog in to their taps. The second row's risers stand outside the first
# row's and their lines run highest, so that no riser crosses another line.
stub_x = max(abs(centre(stub)[0]) for stub in quiet_stubs.values())
taps, risers = {}, {}
for name in CF_NAMES:
    group, plate = name[4:], filters[name]
    side = -1 if plate.x2 < 0 else 1
    if name in rows[0]:
        x1 = plate.x1 + 0.5 if side < 0 else plate.x2 - 2.5
        taps[group] = top_tap(plate, x1, x1 + 2.0, M4)
        risers[group] = side * (stub_x + 1.6)
    else:
        taps[group] = side_tap(plate, side)
        risers[group] = side * (stub_x + 3.1)
for i, group in enumerate(sorted(GROUPS, key=lambda group: -abs(risers[group]))):
    y = quiet_top - 1.2 * i
    xs = [risers[group]] + [centre(quiet_stubs[(group, side)])[0] for side in (-1, 1)]
    metal(M4, min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)
    xt, yt = centre(taps[group])
    wire(M4, [(risers[group], y), (risers[group], yt), (xt, yt)], 1.0)
    for side in (-1, 1):
        xa, ya = centre(quiet_stubs[(group, side)])
        wire(M3, [(xa, ya), (xa, y)], end=(M3, M4))

# tap buses between the filter rows, in string order from bias_top down; filter resistors under
# their plates, the string under the first row
TAPS = [name[4:] for name in SIZES if name.startswith("XRS_")]
bus_y = [filters[rows[0][0]].y1 - 0.6 - 1.2 - 0.8 * i for i in range(len(TAPS))]
for y in bus_y:
    metal(M2, -CF_W, y - 0.2, CF_W, y + 0.2)


def to_bus(point, tap_index, level=M1):
    x, y = point
    if level == M1:
        wire(M1, [(x, y), (x, bus_y[tap_index])], 0.3, end=(M1, M2))
    else:
        wire(M3, [(x, y), (x, bus_y[tap_index])], start=(M1, M3), end=(M2, M3))


rf_width = resistor_plan("XRF_TOP", segments=7)[2]
for name in CF_NAMES:
    group, plate = name[4:], filters[name]
    x = plate.x1 + 4.0 if plate.x2 < 0 else plate.x2 - 4.0 - rf_width
    first_row = name in rows[0]
    if first_row:
        rf = resistor(f"XRF_{group}", x, plate.y1 + 3.0, segments=7)
        bias_end, quiet_end = rf.a, rf.b
    else:
        # the second row hangs the same resistor from its plate's top, by the length just drawn
        rf = resistor(f"XRF_{group}", x, plate.y2 - 4.0 - rf.length, segments=7)
        bias_end, quiet_end = rf.b, rf.a
    to_bus(centre(bias_end), TAPS.index(group), M1 if first_row else M3)
    xq, yq = centre(quiet_end)
    xt = (taps[group][0] + taps[group][2]) / 2
    yt = taps[group][3] + 0.6 if first_row else taps[group][1] - 0.6
    wire(M4, [(xq, yq), (xq, yt), (xt, yt), (xt, (taps[group][1] + taps[group][3]) / 2)], 0.6, start=(M1, M4))

x = -60.0
for i, name in enumerate(f"XRS_{group}" for group in TAPS):
    segments = 2 * max(1, math.ceil(SIZES[name]["l"] / 2 / STRING_LEG_MAX - 1e-9))
    if x < 10.0 and x + resistor_plan(name, segments=segments)[2] > -stack_outer - 4.5:
        x = 10.0
    string = resistor(name, x, filters[rows[0][0]].y1 + 3.0, segments=segments)
    to_bus(centre(string.a), i)
    if i + 1 < len(TAPS):
        to_bus(centre(string.b), i + 1)
    else:
        xb, yb = centre(string.b)
        stack(M1, M5, xb - 0.25, yb - 0.15, xb + 0.25, yb + 0.6)
    x += string.width + 3.0

# string bypass on the first tap, centre-tap bypass and drop resistor
tap_cs = top_tap(cs_top, cs_top.x2 - 3.0, cs_top.x2 - 1.0)
xc = (tap_cs[0] + tap_cs[2]) / 2
wire(M3, [(xc, tap_cs[3]), (xc, bus_y[0])], end=(M2, M3))
tap_cct = top_tap(cct, cct.x1 + 2.0, cct.x1 + 4.0, M4)
y_l3_gap = tap_cct[3] + 0.8
wire(M3, [(0, rcm.a[1]), (0, y_l3_gap)], 0.6)
via(M3, M4, 0, y_l3_gap, 0.6)
rdrop = resistor("XRDROP", cct.x2 + 3.0, cct.y2 - 10.0)
xd, yd = centre(rdrop.b)
via(M1, M4, xd, yd, 0.6)
wire(M4, [(0, y_l3_gap), (xd, y_l3_gap), (xd, yd)], 0.6)
wire(M4, [((tap_cct[0] + tap_cct[2]) / 2, y_l3_gap), ((tap_cct[0] + tap_cct[2]) / 2, tap_cct[3])], 0.6)
xd, yd = centre(rdrop.a)
via(M1, M4, xd, yd, 0.6)
wire(M4, [(xd, yd), (VDD_X, yd)], 0.6)

# bias generator under the centre-tap bypass: long pMOS mirror in its own well, cascoded sink
Y_GEN = cct.y1 - 12.0
mpd = Fingers("XMpd", 4.0, Y_GEN)
mpo = Fingers("XMpo", mpd.right + 1.5, Y_GEN)
mcas = Fingers("XMcascode", GEN_X, Y_GEN)
msink = Fingers("XMsink", mcas.right + 1.5, Y_GEN)
box(NWELL, mpd.x - 1.0, Y_GEN - 2.6, mpo.right + 1.0, Y_GEN + mpd.wf + 0.9)
tap(mpd.x, Y_GEN - 2.0, mpo.right, Y_GEN - 1.4, p=False)
pd_strip, po_strip = mpd.gate_bar(), mpo.gate_bar()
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
wire(M2, [(gx, gy), (gx, Y_GEN + 1.0)], 0.29, start=(M1, M2))
wire(M3, [(mpo.column(mpo.ng - 1), Y_GEN + 2.0), (mpo.column(1), Y_GEN + 2.0), (mpo.column(1), bus_y[0])], end=(M2, M3))
cas_strip, sink_strip = mcas.gate_bar(), msink.gate_bar()
mcas.via(1, Y_GEN + 2.0)
for k in range(msink.ng + 1):
    msink.via(k, Y_GEN + (2.0 if k % 2 else 3.0))
wire(M2, [(mcas.column(1), Y_GEN + 2.0), (msink.column(msink.ng - 1 + msink.ng % 2), Y_GEN + 2.0)], 0.29)
tap(mcas.x - 0.5, Y_GEN - 2.0, msink.right + 0.5, Y_GEN - 1.4)
rsink = resistor("XRSINK", msink.right + 2.0, y_bottom + 4.0, segments=2)
xa, ya = centre(rsink.a)
wire(M2, [(msink.column(0), Y_GEN + 3.0), (xa, Y_GEN + 3.0), (xa, ya)], 0.29, end=(M1, M2))
xb, yb = centre(rsink.b)
stack(M1, M5, xb - 0.25, y_bottom + 0.5, xb + 0.25, yb + 0.15)

# Band switch bias dividers and feet, cell B's right of cell A's. Each bias node comes down its
# own Metal3 line beside the axis.
x = rsink.x + rsink.width + 3.0
dividers = {}
for band, x_bias, y_line in (("XBANDA", 1.0, Y_GEN - 6.0), ("XBANDB", 1.8, Y_GEN - 4.5)):
    rt = resistor("XRT", x, y_bottom + 4.0, segments=2)
    # the bias diode, upright: base on top, emitter (Metal2) in the middle, collector below;
    # base and collector joined on Metal1 right of the emitter
    xq, yq = rt.x + rt.width + 5.5, y_bottom + 7.5
    pcell("npn13G2", xq, yq, Nx=SIZES["XQB"]["Nx"])
    metal(M1, xq + 0.9, yq + 1.01, xq + 1.75, yq + 1.25)
    metal(M1, xq + 0.9, yq - 1.26, xq + 1.75, yq - 1.02)
    metal(M1, xq + 1.25, yq - 1.26, xq + 1.75, yq + 1.25)
    diode = (xq + 1.3, yq - 1.0, xq + 1.7, yq - 0.6)
    mfoot = Fingers("XMfoot", xq + 3.35 + 3.0, Y_GEN)
    dividers[band] = Part(rt=rt, foot=mfoot.gate_bar())
    tap(mfoot.x - 0.3, Y_GEN - 2.0, mfoot.right + 0.3, Y_GEN - 1.4)
    mfoot.down(0, Y_GEN - 1.5)
    wire(M2, [(mfoot.x - 0.1, Y_GEN - 1.7), (mfoot.x - 0.1, y_bottom + 1.0)], start=(M1, M2), end=(M2, M5))
    wire(M3, [(x_bias, y_bias[band]), (x_bias, y_line)], start=(M2, M3), end=(M3, M4))
    for end in (rt.b, diode):
        wire(M4, [centre(end), (centre(end)[0], y_line)], start=(M1, M4))
    wire(M4, [(x_bias, y_line), (centre(diode)[0], y_line)])
    mfoot.via(1, Y_GEN + 0.3)
    wire(M2, [(xq - 0.5, yq), (xq - 0.5, Y_GEN + 0.3), (mfoot.column(1), Y_GEN + 0.3)], 0.29)
    x = mfoot.right + 3.0
wire(M2, [(mcas.x - 0.3, Y_GEN - 1.7), (mcas.x - 0.3, y_bottom + 1.0)], start=(M1, M2), end=(M2, M5))

# mirror gate-line filter right of its plate
# The charge node rises to XMen on Metal4, beside the tail arrays.
y_join = cfil.y2 - 9.0
mjoin, mwindow = Fingers("XMjoin", 11.0, y_join), Fingers("XMwindow", 13.5, y_join)
tap(10.6, y_join - 1.5, 15.3, y_join - 0.9)
metal(M1, 15.3, y_join - 1.5, 23.8, y_join - 0.9)
stack(M1, M5, 23.0, y_join - 1.5, 23.8, y_join - 0.9)
for mos, net_y in ((mjoin, y_join + 2.2), (mwindow, y_join + 3.2)):
    mos.via(0, net_y)
    mos.via(2, net_y)
    mos.via(1, y_join + 1.0)
    wire(M2, [(mos.column(0), net_y), (mos.column(2), net_y)])
y_charge = y_join + 1.0
wire(M2, [(mjoin.column(1), y_charge), (men.column(1), y_charge)], end=(M2, M4))
wire(M4, [(men.column(1), y_charge), (men.column(1), y_switch + 1.0)])
wire(M2, [(mwindow.column(2), y_join + 3.2), (ix, y_join + 3.2)], end=(M2, M3))

y_filt = cfil.y2 + 2.3
top_tap(cfil, -12.0, -10.0, M4)
wire(M4, [(-11.0, y_filt), (mjoin.column(1), y_filt), (mjoin.column(1), y_join + 2.2)], end=(M2, M4))
rfil = resistor("XRFIL", 3.0, cfil.y2 - 12.0 - resistor_plan("XRFIL", segments=7)[3], segments=7)
filt_end, ref_end = sorted((rfil.a, rfil.b), key=lambda end: -end[1])
xf, yf = centre(filt_end)
wire(M4, [(xf, yf), (xf, y_filt)], start=(M1, M4))
xr, yr = centre(ref_end)
wire(M2, [(xr, yr), (ix, yr)], start=(M1, M2), end=(M2, M3))

# window timer: RC on en_hv, one inverter
y_timer = cfil.y2 - 16.0
cdly = mim("XCDLY", 40.0, y_timer)
metal(M5, 27.0, cdly.y2 + 0.4, 60.0, cdly.y2 + 2.0)
side_tap(cdly, 1, M2)
y_inv = y_timer - 3.0
minvn, minvp = Fingers("XMinvn", 57.0, y_inv), Fingers("XMinvp", 61.0, y_inv)
tap(56.7, y_inv - 1.5, 58.1, y_inv - 0.9)
stack(M1, M5, 56.7, y_inv - 1.5, 58.1, y_inv - 0.9)
metal(M5, 56.7, y_inv - 1.5, 58.1, cdly.y2 + 2.0)
minvn.down(0, y_inv - 1.2)
box(NWELL, minvp.x - 1.0, y_inv - 2.6, minvp.right + 1.0, y_inv + minvp.wf + 0.9)
ntap = (minvp.x - 0.1, y_inv - 2.0, minvp.right + 0.1, y_inv - 1.4)
tap(*ntap, p=False)
metal(M1, minvp.column(1) - 0.08, y_inv - 1.5, minvp.column(1) + 0.08, y_inv + 0.1)
stack(M1, M4, *ntap)
wire(M4, [(minvp.x, y_inv - 1.7), (VDD_X, y_inv - 1.7)], 0.6)
y_out = y_inv + 0.5
minvn.via(1, y_out)
minvp.via(0, y_out)
wire(M2, [(minvn.column(1), y_out), (minvp.column(0), y_out)])
rdly = resistor("XRDLY", 66.0, y_inv - 8.7, segments=2)

# delayed and window nets
y_delayed, y_window, y_gates = cfil.y2 - 2.2, cfil.y2 - 3.0, y_timer + 1.0
jx, jy = gate_riser(mjoin.gate_bar())
wx, wy = gate_riser(mwindow.gate_bar())
nx, ny = gate_riser(minvn.gate_bar())
px, py = gate_riser(minvp.gate_bar())
for x, y in ((jx, jy), (wx, wy), (nx, ny), (px, py)):
    via(M1, M2, x, y)
wire(M2, [(jx, jy), (jx, y_delayed), (54.3, y_delayed)], end=(M2, M3))
wire(M3, [(54.3, y_delayed), (54.3, cdly.y2 - 1.5)])
wire(M2, [(54.3, ny), (nx, ny), (nx, y_gates), (px, y_gates), (px, py)])
xb, yb = centre(rdly.b)
wire(M2, [(px, y_gates), (xb, y_gates)], end=(M2, M3))
wire(M3, [(xb, y_gates), (xb, yb)], start=(M2, M3), end=(M1, M3))
wire(M2, [(wx, wy), (wx, y_window), (59.5, y_window)], end=(M2, M3))
wire(M3, [(59.5, y_window), (59.5, y_out)], end=(M2, M3))
xa, ya = centre(rdly.a)
wire(M2, [(xa, ya), (xa, ya - 1.7), (X_EDGE - 3.0, ya - 1.7)], start=(M1, M2), end=(M2, M3))

# supplies: edge risers joined along the bottom, the pMOS well to the left riser
for side in (-1, 1):
    wire(M4, [(side * VDD_X, coll_p[1] + 0.2), (side * VDD_X, y_bottom - 1.0)], 0.8)
wire(M4, [(-VDD_X, y_bottom - 1.0), (VDD_X, y_bottom - 1.0)], 0.8)
port(M4, "vdd", 20.0, y_bottom - 1.4, 24.0, y_bottom - 0.6)
wire(M4, [(mfollow.column(1), mfollow.y + 1.0), (VDD_X, mfollow.y + 1.0)], 0.6, start=(M1, M4))
wire(M4, [(mpd.x + 0.6, Y_GEN - 1.7), (mpd.x + 0.6, Y_GEN + mpd.wf + 2.0), (-VDD_X, Y_GEN + mpd.wf + 2.0)], start=(M1, M4))

# control and bias ports along the bottom edge, outputs on the sides
Y_PORT = y_bottom - 3.0


def pin(name, x, y_from, low):
    wire(M3, [(x, y_from), (x, Y_PORT)], start=(low, M3) if low else None)
    port(M3, name, x - 0.2, Y_PORT - 0.5, x + 0.2, Y_PORT)


for band, name in (("XBANDA", "a_off"), ("XBANDB", "b_off")):
    pin(name, *centre(dividers[band].rt.a), M1)
pin("a_on", -1.2, (gate_strips["XBANDA"][0][1] + gate_strips["XBANDA"][0][3]) / 2, M1)
pin("b_on", -2.0, b_gate[0][1], M2)
vx = -stack_outer - 2.4
via(M3, M4, vx, y_jog)
pin("vtune", vx, y_jog, None)
gx, gy = gate_riser(sink_strip)
via(M1, M4, gx, gy)
y_ref = Y_GEN + max(mpd.wf, msink.wf, mcas.wf) + 4.0
wire(M3, [(ix, track_y["ref"] + 0.25), (ix, y_ref)], start=(M2, M3), end=(M3, M4))
wire(M4, [(ix, y_ref), (gx, y_ref), (gx, gy)])
pin("iref", ix2, y_iref, M2)
cx, cy = gate_riser(cas_strip)
wire(M3, [(ix2, cy), (cx, cy)], end=(M1, M3))
for strip, x, name in ((en_strip, X_EDGE - 3.0, "en_hv"), (enb_strip, X_EDGE - 4.5, "en_hvb")):
    y = (strip[1] + strip[3]) / 2
    via(M1, M2, strip[2] - 0.2, y, 0.3)
    wire(M2, [(strip[2] - 0.2, y), (x, y)], 0.3, end=(M2, M3))
    pin(name, x, y, None)
wire(M2, [follow_en_gate, (X_EDGE - 3.0, follow_en_gate[1])], start=(M1, M2), end=(M2, M3))
wire(M3, [(X_EDGE - 3.0, follow_en_gate[1]), (X_EDGE - 3.0, (en_strip[1] + en_strip[3]) / 2)])
feet = [gate_riser(dividers[band].foot) for band in BANDS]
wire(M4, [feet[0], (feet[0][0], Y_GEN + 4.0), (X_EDGE - 3.0, Y_GEN + 4.0)], start=(M1, M4), end=(M3, M4))
for x, y in feet[1:]:
    wire(M4, [(x, y), (x, Y_GEN + 4.0)], start=(M1, M4))
for net, side, name in (("bufp", -1, "outp"), ("bufn", 1, "outn")):
    y = track_y[net]
    metal(M2, min(side * X_EDGE, x_strip), y, max(side * X_EDGE, x_strip_end), y + 0.5)
    port(M2, name, side * X_EDGE - (0 if side < 0 else 1.0), y, side * X_EDGE + (1.0 if side < 0 else 0), y + 0.5)

layout.write(globals().get("out", "build/layout/vco_core.gds"))
