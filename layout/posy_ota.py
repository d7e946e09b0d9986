# ==============================================================================
# posy_ota.py  Layout of the two-stage Miller OTA
# ==============================================================================

import os
import pya

CELL_NAME = "posy_ota"
OUTPUT = os.path.join("build", "gds", CELL_NAME + ".gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL_NAME)

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYER_NUMBERS = {
    "activ":     (1, 0),
    "poly":      (5, 0),
    "cont":      (6, 0),
    "psd":       (14, 0),
    "nwell":     (31, 0),
    "metal1":    (8, 0),
    "via1":      (19, 0),
    "metal2":    (10, 0),
    "metal2pin": (10, 2),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
}
LAYER = {name: layout.layer(*pair) for name, pair in LAYER_NUMBERS.items()}

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]

# every routing shape with its net, for the short check at the end
routed = []


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, net=None):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                   snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(LAYER[layer]).insert(box)
    if net is not None:
        routed.append((layer, box, net))
    return box


def square(layer, x, y, size, net=None):
    return rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def stack(x, y, low, high, net, pad=0.4):
    # vias from metal index low up to metal index high, with pads between
    for level in range(low, high):
        square(VIAS[level], x, y, 0.19)
    for level in range(low, high + 1):
        square(METALS[level], x, y, pad, net)


def pcell(name, params, trans):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def active_size(kind, w, l, ng):
    cell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
    activ = max(cell_boxes(cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return cell, activ[2], activ[3]


def cell_boxes(cell, layer):
    boxes = {(round(s.dbbox().left, 3), round(s.dbbox().bottom, 3),
              round(s.dbbox().right, 3), round(s.dbbox().top, 3))
             for s in cell.each_shape(LAYER[layer])}
    return sorted(boxes)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

VSS_RAIL = (0.0, 2.0)
RING_NMOS = (0.6, 1.4)             # main substrate ring, bottom side
RING_GUARD = (2.6, 3.4)            # guard ring of the input pair, bottom side
NMOS_BASE = 4.6                    # NMOS active bottom
RING_GUARD_TOP = (15.9, 16.7)
RING_NMOS_TOP = (17.3, 18.1)
TRACK_BASE = 19.0
TRACK_PITCH = 0.6
NWELL = (30.6, 45.0)
RING_PMOS = (31.1, 31.9)
PMOS_TOP = 43.0                    # PMOS active top
RING_PMOS_TOP = (43.8, 44.6)
CAP_BASE = 46.8                    # MIM bottom of the compensation capacitors
ROW_BASE = 91.6                    # MIM bottom of the sense capacitors
VDD_RAIL = (120.6, 122.6)
GAP = 1.2                          # between device slots

# Tracks of the channel between the NMOS and PMOS rows, bottom up. en and enb
# sit on top so that the PMOS stubs coming down to them stay clear of the
# cascode stubs underneath.
TRACK_ORDER = [
    "ibias", "nbias", "tail", "cmtail", "dropp", "dropn", "inp", "inn",
    "vcm", "cms", "vcasc", "cmref", "cmfb", "gatep", "gaten", "outp", "outn",
    "en", "enb",
]
TRACK_Y = {net: TRACK_BASE + TRACK_PITCH * index
           for index, net in enumerate(TRACK_ORDER)}

# pins at the side edges
EDGE_PINS = {"inp": -1, "outp": -1, "ibias": -1, "en": -1,
             "inn": +1, "outn": +1, "vcm": +1}


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

# Every transistor faces the channel between the rows: NMOS gates up, PMOS gates
# down. Drain and source straps run on Metal2 across the fingers, and each
# terminal leaves on one Metal3 stub to its channel track. Supply strips run on
# Metal1 to the tie ring behind the row.

class Transistor:

    def __init__(self, name, kind, w, l, ng, drain, gate, source, x, mirror=False):
        self.name = name
        self.kind = kind
        self.nets = {"d": drain, "g": gate, "s": source}
        self.mirror = mirror
        self.x = x
        self.rail = {"nmos": "vss", "pmos": "vdd"}[kind]
        self.base = NMOS_BASE if kind == "nmos" else PMOS_TOP
        flip = {(False, "nmos"): pya.DTrans.R0, (True, "nmos"): pya.DTrans.M90,
                (False, "pmos"): pya.DTrans.M0, (True, "pmos"): pya.DTrans.R180}
        self.cell, self.width, self.height = active_size(kind, w, l, ng)
        self.strips = [(b[0] + b[2]) / 2 for b in cell_boxes(self.cell, "metal1")
                       if b[3] - b[1] >= self.height - 1e-6]
        self.gates = [(b[0], b[2]) for b in cell_boxes(self.cell, "poly")]
        origin_x = x + self.width if mirror else x
        top.insert(pya.DCellInstArray(
            self.cell.cell_index(),
            pya.DTrans(flip[(mirror, kind)], pya.DVector(origin_x, self.base))))
        self.stubs = []
        self.draw()

    def gx(self, x):
        return self.x + (self.width - x if self.mirror else x)

    def gy(self, y):
        return self.base + y if self.kind == "nmos" else self.base - y

    def rect(self, layer, x1, y1, x2, y2, net=None):
        return rect(layer, self.gx(x1), self.gy(y1), self.gx(x2), self.gy(y2), net)

    def via_stack(self, x, y, net):
        self.rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.stubs.append((net, self.gx(x), self.gy(y)))

    def strip_via(self, x, y, net):
        self.rect("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145, net)
        self.rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def draw(self):
        height = self.height
        source_strips = self.strips[0::2]
        drain_strips = self.strips[1::2]

        # gate strap
        net = self.nets["g"]
        first, last = self.gates[0][0], self.gates[-1][1]
        centers = [(a + b) / 2 for a, b in self.gates]
        # the gate stub needs 0.6 um from the drain and source stubs
        if (centers[0] - self.strips[0] >= 0.6
                and self.strips[1] - centers[0] >= 0.6):
            stub = centers[0]
        elif len(self.strips) > 2:
            stub = self.strips[2]
        elif self.nets["s"] == self.rail:
            stub = self.strips[0]
        else:
            stub = self.strips[0] - 0.65
        poly_left = min(first, centers[0] - 0.15)
        poly_right = max(last, centers[-1] + 0.15)
        self.rect("poly", poly_left, height + 0.1, poly_right, height + 0.7)
        for center in centers:
            self.rect("cont", center - 0.08, height + 0.32, center + 0.08, height + 0.48)
        m1_left = min(centers[0] - 0.13, stub - 0.2)
        m1_right = max(centers[-1] + 0.13, stub + 0.2)
        self.rect("metal1", m1_left, height + 0.27, m1_right, height + 0.53, net)
        self.rect("metal2", stub - 0.15, height + 0.22, stub + 0.15, height + 0.72, net)
        self.via_stack(stub, height + 0.4, net)

        # supply strips run to the tie ring
        for terminal, strips in (("s", source_strips), ("d", drain_strips)):
            if self.nets[terminal] == self.rail:
                for x in strips:
                    ring_edge = RING_NMOS[1] if self.kind == "nmos" else RING_PMOS_TOP[0]
                    reach = abs(self.base - ring_edge) + 0.1
                    self.rect("metal1", x - 0.08, 0.0, x + 0.08, -reach, self.rail)

        # drain and source straps
        for terminal, strips, level in (("d", drain_strips, 0.35),
                                        ("s", source_strips, 0.95)):
            net = self.nets[terminal]
            if net == self.rail:
                continue
            if len(self.strips) == 2:
                y = height - 0.35 if height >= 1.0 else height / 2
                x = strips[0]
                self.strip_via(x, y, net)
                self.rect("metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25, net)
                self.rect("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                self.stubs.append((net, self.gx(x), self.gy(y)))
                continue
            y = height - level
            for x in strips:
                self.strip_via(x, y, net)
            stub_x = strips[0]
            reach = 0.15 if len(strips) > 1 else 0.25
            self.rect("metal2", min(strips) - reach, y - 0.15, max(strips) + reach,
                      y + 0.15, net)
            self.rect("via2", stub_x - 0.095, y - 0.095, stub_x + 0.095, y + 0.095)
            self.stubs.append((net, self.gx(stub_x), self.gy(y)))


# The end dummies have gate, drain and source on vss, so LVS drops them as
# shorted devices and the schematic needs no dummy of its own.
def dummy(x, ring_x):
    cell, width, height = active_size("nmos", "10u", "2u", 1)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, NMOS_BASE))))
    gate_y = NMOS_BASE + height
    rect("poly", x + 0.34, gate_y + 0.1, x + 2.34, gate_y + 0.7)
    for cx in (x + 0.84, x + 1.34, x + 1.84):
        rect("cont", cx - 0.08, gate_y + 0.32, cx + 0.08, gate_y + 0.48)
    rect("metal1", x + 0.07, NMOS_BASE, x + width - 0.07, gate_y + 0.53, "vss")
    rect("metal1", min(x, ring_x), NMOS_BASE + 4.0, max(x + width, ring_x),
         NMOS_BASE + 6.0, "vss")


# ------------------------------------------------------------------------------
# NMOS row
# ------------------------------------------------------------------------------

transistors = []


def place(name, kind, w, l, ng, drain, gate, source, x, mirror=False):
    transistors.append(Transistor(name, kind, w, l, ng, drain, gate, source, x, mirror))


# input pair in common centroid (inp inn inn inp) between end dummies; each
# side is two 20 um halves, which LVS merges back into the schematic's 40 um
GROUP_GAP = 0.8
pair_width = active_size("nmos", "20u", "2u", 2)[1]
dummy_width = active_size("nmos", "10u", "2u", 1)[1]
group_half = GROUP_GAP / 2 + 2 * pair_width + GROUP_GAP + GROUP_GAP + dummy_width
guard_inner = group_half + 0.8
guard_outer = guard_inner + 0.8

x = GROUP_GAP / 2
place("XMinn_b", "nmos", "20u", "2u", 2, "dropn", "inn", "tail", -x - pair_width)
place("XMinn_a", "nmos", "20u", "2u", 2, "dropn", "inn", "tail", x, mirror=True)
x += pair_width + GROUP_GAP
place("XMinp_a", "nmos", "20u", "2u", 2, "dropp", "inp", "tail", -x - pair_width)
place("XMinp_b", "nmos", "20u", "2u", 2, "dropp", "inp", "tail", x, mirror=True)
x += pair_width + GROUP_GAP
dummy(-x - dummy_width, -guard_inner - 0.4)
dummy(x, guard_inner + 0.4)

# slots from the guard ring outward, left device then right device
NMOS_SLOTS = [
    (("XMcascp", "20u", "0.5u", 2, "gatep", "vcasc", "dropp"),
     ("XMcascn", "20u", "0.5u", 2, "gaten", "vcasc", "dropn")),
    (("XMcmsense", "10u", "1u", 1, "cmfb", "cms", "cmtail"),
     ("XMcmref", "10u", "1u", 1, "cmref", "vcm", "cmtail")),
    (("XMdiode", "10u", "2u", 1, "nbias", "nbias", "vss"),
     ("XMcmtail", "10u", "2u", 1, "cmtail", "nbias", "vss")),
    (("XMtail", "20u", "2u", 2, "tail", "nbias", "vss"),
     ("XMshift", "0.5u", "2u", 1, "vcasc", "vcasc", "tail")),
    (("XMswitch", "2u", "0.13u", 1, "ibias", "en", "nbias"),
     ("XMoffbias", "1u", "0.13u", 1, "nbias", "enb", "vss")),
    (("XMinvn", "0.5u", "0.13u", 1, "enb", "en", "vss"),
     None),
    (("XMbleedp", "1u", "2u", 1, "gatep", "nbias", "vss"),
     ("XMbleedn", "1u", "2u", 1, "gaten", "nbias", "vss")),
    (("XMsinkp", "36u", "2u", 4, "outp", "nbias", "vss"),
     ("XMsinkn", "36u", "2u", 4, "outn", "nbias", "vss")),
    (("XMoffoutp", "1u", "0.13u", 1, "outp", "enb", "vss"),
     ("XMoffoutn", "1u", "0.13u", 1, "outn", "enb", "vss")),
]

PMOS_SLOTS = [
    (("XMcmfbdiode", "5u", "2u", 1, "cmfb", "cmfb", "vdd"),
     ("XMcmrefdiode", "5u", "2u", 1, "cmref", "cmref", "vdd")),
    (("XMloadp", "10u", "2u", 2, "gatep", "cmfb", "vdd"),
     ("XMloadn", "10u", "2u", 2, "gaten", "cmfb", "vdd")),
    (("XMoutp", "80u", "0.25u", 8, "outp", "gatep", "vdd"),
     ("XMoutn", "80u", "0.25u", 8, "outn", "gaten", "vdd")),
    (("XMoffgatep", "1u", "0.13u", 1, "gatep", "en", "vdd"),
     ("XMoffgaten", "1u", "0.13u", 1, "gaten", "en", "vdd")),
    (("XMinvp", "1u", "0.13u", 1, "enb", "en", "vdd"),
     ("XMoffcm", "1u", "0.13u", 1, "cmfb", "en", "vdd")),
]

def fill_row(slots, kind, start):
    edge = start
    for left, right in slots:
        widest = 0.0
        for spec, side in ((left, -1), (right, +1)):
            if spec is None:
                continue
            name, w, l, ng, drain, gate, source = spec
            size = active_size(kind, w, l, ng)[1]
            widest = max(widest, size)
            inner = edge + GAP
            x = -inner - size if side < 0 else inner
            place(name, kind, w, l, ng, drain, gate, source, x, mirror=side > 0)
        edge += GAP + widest
    return edge


nmos_edge = fill_row(NMOS_SLOTS, "nmos", guard_outer)

# centre PMOS, then mirrored slots
shift_width = active_size("pmos", "1u", "1u", 1)[1]
place("XMshiftsource", "pmos", "1u", "1u", 1, "vcasc", "cmfb", "vdd", -shift_width / 2)
pmos_edge = fill_row(PMOS_SLOTS, "pmos", shift_width / 2)

nmos_ring = nmos_edge + GAP + 0.8
pmos_ring = pmos_edge + GAP + 0.8
HALF_WIDTH = round(nmos_ring + 1.9, 1)


# ------------------------------------------------------------------------------
# Tie rings and rails
# ------------------------------------------------------------------------------

def tie_ring(x1, y1, x2, y2, net, implant):
    sides = [(x1, y1, x2, y1 + 0.8), (x1, y2 - 0.8, x2, y2),
             (x1, y1, x1 + 0.8, y2), (x2 - 0.8, y1, x2, y2)]
    for side in sides:
        rect("activ", *side)
        rect("metal1", *side, net=net)
    if implant:
        rect("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y1 + 0.9)
        rect("psd", x1 - 0.1, y2 - 0.9, x2 + 0.1, y2 + 0.1)
        rect("psd", x1 - 0.1, y1 - 0.1, x1 + 0.9, y2 + 0.1)
        rect("psd", x2 - 0.9, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    count = int((x2 - x1 - 0.8) / 0.5)
    start = (x1 + x2) / 2 - (count - 1) * 0.25
    for index in range(count):
        cx = start + index * 0.5
        for cy in (y1 + 0.4, y2 - 0.4):
            square("cont", cx, cy, 0.16)
    count = int((y2 - y1 - 2.2) / 0.5)
    start = (y1 + y2) / 2 - (count - 1) * 0.25
    for index in range(count):
        cy = start + index * 0.5
        for cx in (x1 + 0.4, x2 - 0.4):
            square("cont", cx, cy, 0.16)


def via_row(layer, x1, x2, y):
    count = int((x2 - x1) / 0.5)
    start = (x1 + x2) / 2 - (count - 1) * 0.25
    for index in range(count):
        square(layer, start + index * 0.5, y, 0.19)


tie_ring(-nmos_ring, RING_NMOS[0], nmos_ring, RING_NMOS_TOP[1], "vss", True)
tie_ring(-guard_outer, RING_GUARD[0], guard_outer, RING_GUARD_TOP[1], "vss", True)
for side in (-1, 1):
    rect("metal1", side * guard_outer, RING_NMOS[0], side * (guard_outer - 0.8),
         RING_GUARD[1], "vss")

tie_ring(-pmos_ring, RING_PMOS[0], pmos_ring, RING_PMOS_TOP[1], "vdd", False)
rect("nwell", -pmos_ring - 0.4, NWELL[0], pmos_ring + 0.4, NWELL[1])

# vss rail over the bottom of the substrate ring
rect("metal2", -HALF_WIDTH, VSS_RAIL[0], HALF_WIDTH, VSS_RAIL[1], "vss")
via_row("via1", -nmos_ring + 0.2, nmos_ring - 0.2, sum(RING_NMOS) / 2)

# vdd bar over the top of the well ring, straps at the side edges up to the rail
rect("metal2", -HALF_WIDTH, RING_PMOS_TOP[0], HALF_WIDTH, RING_PMOS_TOP[1], "vdd")
via_row("via1", -pmos_ring + 0.2, pmos_ring - 0.2, sum(RING_PMOS_TOP) / 2)
rect("metal2", -HALF_WIDTH, VDD_RAIL[0], HALF_WIDTH, VDD_RAIL[1], "vdd")
for side in (-1, 1):
    inner = side * (HALF_WIDTH - 2.0)
    outer = side * HALF_WIDTH
    rect("metal3", inner, RING_PMOS_TOP[0], outer, VDD_RAIL[1], "vdd")
    for y in (sum(RING_PMOS_TOP) / 2, VDD_RAIL[0] + 0.5, VDD_RAIL[0] + 1.0,
              VDD_RAIL[0] + 1.5):
        via_row("via2", min(inner, outer) + 0.2, max(inner, outer) - 0.2, y)


# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

# landing points on the channel tracks: (net, x)
landings = []


def trunk(net, x, y_top):
    y = TRACK_Y[net]
    rect("metal4", x - 0.15, y - 0.2, x + 0.15, y_top + 0.2, net)
    stack(x, y, 1, 3, net)
    landings.append((net, x))


for side in (-1, 1):
    suffix = "p" if side < 0 else "n"
    out = "out" + suffix
    gate = "gate" + suffix
    zero = "z" + suffix

    def sx(value):
        return side * value

    def left_edge(inner, width):
        return inner if side > 0 else -inner - width

    # compensation and sense capacitors, bottom plates joined on Metal5
    pcell("cmim", {"w": "42u", "l": "42u"},
          pya.DTrans(pya.DVector(left_edge(1.5, 42.0), CAP_BASE)))
    pcell("cmim", {"w": "18u", "l": "18u"},
          pya.DTrans(pya.DVector(left_edge(1.5, 18.0), ROW_BASE)))
    rect("metal5", sx(20.1), CAP_BASE + 42.0, sx(16.0), ROW_BASE, out)

    # zero resistor, its lower end up to a TopMetal1 strap from the Cc top plate
    resistor_x = left_edge(22.5, 1.0)
    resistor_y = ROW_BASE + 1.8
    pcell("rppd", {"w": "1u", "l": "10u", "b": "0"},
          pya.DTrans(pya.DVector(resistor_x, resistor_y)))
    bottom = (resistor_x + 0.5, resistor_y - 0.28)
    upper = (resistor_x + 0.5, resistor_y + 10.28)
    stack(bottom[0], bottom[1], 0, 4, zero)
    rect("metal5", bottom[0] - 1.0, bottom[1] - 0.5, bottom[0] + 1.0, bottom[1] + 1.7, zero)
    square("topvia1", bottom[0], bottom[1] + 1.1, 0.42)
    rect("topmetal1", bottom[0] - 1.7, CAP_BASE + 41.2, bottom[0] + 1.7,
         bottom[1] + 1.8, zero)
    stack(upper[0], upper[1], 0, 1, gate)
    rect("metal2", upper[0], upper[1] - 0.15, sx(45.3), upper[1] + 0.15, gate)
    stack(sx(45.3), upper[1], 1, 3, gate)
    trunk(gate, sx(45.3), upper[1])

    # sense resistor folded into five series segments of 27 um; LVS merges the
    # series chain back into the schematic's 135 um
    segments = [left_edge(27.5 + 1.6 * (4 - index), 0.5) for index in range(5)]
    base = ROW_BASE + 0.4
    for index, left in enumerate(segments):
        pcell("rhigh", {"w": "0.5u", "l": "27u", "b": "0"},
              pya.DTrans(pya.DVector(left, base)))
        if index < 4:
            join_y = base + 27.28 if index % 2 == 0 else base - 0.28
            following = segments[index + 1]
            rect("metal1", min(left, following) + 0.02, join_y - 0.13,
                 max(left, following) + 0.48, join_y + 0.13, "rsense" + suffix + str(index))
    first = (segments[0] + 0.25, base - 0.28)
    last = (segments[4] + 0.25, base + 27.28)
    stack(first[0], first[1], 0, 4, out)
    rect("metal5", first[0] - 0.2, CAP_BASE + 42.2, first[0] + 0.2, first[1], out)
    stack(last[0], last[1], 0, 1, "cms")

    # sense capacitor top plate down to the cms line
    plate_x = sx(10.3)
    cms_y = last[1]
    rect("topmetal1", plate_x - 1.7, ROW_BASE + 17.4, plate_x + 1.7, cms_y + 1.0, "cms")
    rect("metal5", plate_x - 1.0, cms_y - 0.7, plate_x + 1.0, cms_y + 1.0, "cms")
    square("topvia1", plate_x, cms_y + 0.35, 0.42)
    stack(plate_x, cms_y, 1, 4, "cms")

    # output plates down to the output track
    rect("metal5", sx(46.8), CAP_BASE - 0.6, sx(43.9), CAP_BASE + 0.6, out)
    stack(sx(46.5), CAP_BASE, 3, 4, out)
    trunk(out, sx(46.5), CAP_BASE)

# cms line between the two sense resistors, then down the cell axis
cms_line = last[1]
rect("metal2", -last[0] - 0.2, cms_line - 0.15, last[0] + 0.2, cms_line + 0.15, "cms")
stack(0.0, cms_line, 1, 3, "cms")
trunk("cms", 0.0, cms_line)


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

# Two stubs of one net that meet their track closer than the Via2 space
# (an NMOS drain below and a PMOS drain above) share the first one's via.
VIA2_PITCH = 0.41

reach = {}
track_vias = {}
for device in transistors:
    for net, x, y in device.stubs:
        track = TRACK_Y[net]
        low, high = sorted((y, track))
        rect("metal3", x - 0.15, low - 0.15, x + 0.15, high + 0.15, net)
        shared = [other for other in track_vias.get(net, []) if abs(other - x) < VIA2_PITCH]
        if shared:
            rect("metal3", min(x, shared[0]) - 0.15, track - 0.15, max(x, shared[0]) + 0.15,
                 track + 0.15, net)
        else:
            square("via2", x, track, 0.19)
            track_vias.setdefault(net, []).append(x)
        reach.setdefault(net, []).append(x)
for net, x in landings:
    reach.setdefault(net, []).append(x)
for net, side in EDGE_PINS.items():
    reach[net].append(side * HALF_WIDTH)

for net, xs in reach.items():
    y = TRACK_Y[net]
    rect("metal2", min(xs) - 0.2 if min(xs) > -HALF_WIDTH else -HALF_WIDTH, y - 0.15,
         max(xs) + 0.2 if max(xs) < HALF_WIDTH else HALF_WIDTH, y + 0.15, net)


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

def pin(net, x1, y1, x2, y2):
    box = rect("metal2pin", x1, y1, x2, y2)
    top.shapes(LAYER["metal2pin"]).insert(pya.DText(net, box.center().x, box.center().y))


for net, side in EDGE_PINS.items():
    y = TRACK_Y[net]
    edge = side * HALF_WIDTH
    pin(net, edge, y - 0.15, edge - side * 1.0, y + 0.15)
pin("vss", -HALF_WIDTH, VSS_RAIL[0], HALF_WIDTH, VSS_RAIL[1])
pin("vdd", -HALF_WIDTH, VDD_RAIL[0], HALF_WIDTH, VDD_RAIL[1])


# ------------------------------------------------------------------------------
# Net check
# ------------------------------------------------------------------------------

clashes = 0
by_layer = {}
for layer, box, net in routed:
    by_layer.setdefault(layer, []).append((box, net))
for layer, shapes in by_layer.items():
    for index, (box, net) in enumerate(shapes):
        grown = box.enlarged(0.2, 0.2)
        for other, other_net in shapes[index + 1:]:
            if other_net != net and grown.overlaps(other):
                clashes += 1
                print("clash %s %s %s / %s %s" % (layer, net, box, other_net, other))
if clashes:
    raise RuntimeError("%d routing clashes, no GDS written" % clashes)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# origin at the lower left corner
top.transform(pya.DTrans(pya.DVector(HALF_WIDTH, 0.0)))
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("wrote %s, %.2f x %.2f um" % (OUTPUT, 2 * HALF_WIDTH, VDD_RAIL[1]))
