# ==============================================================================
# posy_bank.py  Layout of the two-segment 5-bit MIM bank
# ==============================================================================

import os
import pya

CELL_NAME = "posy_bank"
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
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "metal2pin": (10, 2),
    "via1":      (19, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "metal3pin": (30, 2),
    "nwell":     (31, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
    "topvia2":   (133, 0),
    "topmetal2": (134, 0),
}
LAYER = {name: layout.layer(*pair) for name, pair in LAYER_NUMBERS.items()}

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(LAYER[layer]).insert(box)
    return box


def square(layer, x, y, size):
    return rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high, pad=0.4):
    # vias from metal index low up to metal index high, with pads on the metals between
    for level in range(low, high):
        square(VIAS[level], x, y, 0.19)
    for level in range(low, high + 1):
        square(METALS[level], x, y, pad)


def via_array(layer, x1, y1, x2, y2, size=0.19, pitch=0.5):
    # vias centred in the box, on a pitch that keeps the array rule
    columns = max(1, int((x2 - x1 - size) / pitch) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            square(layer, x0 + column * pitch, y0 + row * pitch, size)


def label(layer, net, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2)
    top.shapes(LAYER[layer]).insert(pya.DText(net, snap((x1 + x2) / 2), snap((y1 + y2) / 2)))


PCELLS = {}


def pcell(name, params, x, y):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(name, "SG13_dev", params)
    cell = PCELLS[key]
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def boxes(cell, layer, x, y):
    # the merged shapes of a PCell on one layer, moved to its place, left to right
    region = pya.Region(cell.begin_shapes_rec(LAYER[layer])).merged()
    found = [pya.DBox(box.left * layout.dbu + x, box.bottom * layout.dbu + y,
                      box.right * layout.dbu + x, box.top * layout.dbu + y)
             for box in (polygon.bbox() for polygon in region.each())]
    return sorted(found, key=lambda box: (box.left, box.bottom))


# ==============================================================================
# Capacitor array
# ==============================================================================
# Nine by nine active cells in a ring of dummies. Each row pair r and 8 - r is
# point-symmetric about the centre, so every net's centroid is the array's centre.
# The one exception is upper0, whose mirror cell is a piece of the upper plate
# capacitor. No row holds more than three nets, one per TopMetal2 track.

PITCH_X = 10.5
PITCH_Y = 12.0
ARRAY_X = 9.0                      # centre of the lower-left dummy
ARRAY_Y = 15.5
TRACK_OFFSETS = (0.0, 4.0, -4.0)

SIZE = {"D": 9.2, "L": 9.2, "C0": 9.08, "U": 7.35, "CU": 7.4}
NET = {"C0": "vg", "CU": "upper"}
NET.update({f"L{bit}": f"lower{bit}" for bit in range(4)})
NET.update({f"U{bit}": f"upper{bit}" for bit in range(4)})

LOWER_ROWS = [
    "CU C0 CU C0 U1 C0 CU C0 CU",
    "L3 CU U2 L3 CU L3 U2 CU L3",
    "C0 U3 C0 U3 L1 U3 C0 U3 C0",
    "C0 CU L2 C0 C0 C0 L2 CU C0",
    "CU CU CU U0 L0 CU CU CU CU",
]
ROWS = [row.split() for row in LOWER_ROWS]
ROWS += [list(reversed(row)) for row in reversed(ROWS[:4])]

COUNTS = {"L0": 1, "L1": 2, "L2": 4, "L3": 8, "U0": 1, "U1": 2, "U2": 4, "U3": 8,
          "C0": 26, "CU": 25}
for kind, count in COUNTS.items():
    assert sum(row.count(kind) for row in ROWS) == count, kind


def cell_kind(column, row):
    if column in (0, 10) or row in (0, 10):
        return "D"
    return ROWS[row - 1][column - 1]


def cell_size(kind):
    return SIZE.get(kind, SIZE.get(kind[0]))


def centre(column, row):
    return ARRAY_X + column * PITCH_X, ARRAY_Y + row * PITCH_Y


# units and top plate bars
# Every top plate gets the same TopMetal1 bar, so that a via for the outer
# tracks finds its enclosure and all units keep the same edge.
for column in range(11):
    for row in range(11):
        kind = cell_kind(column, row)
        size = cell_size(kind)
        x, y = centre(column, row)
        pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x - size / 2, y - size / 2)
        rect("topmetal1", x - 0.95, y - 4.95, x + 0.95, y + 4.95)

# dummy ties
# A dummy's top plate leaves the array outward and drops to the bottom plate
# sheet, so that both plates sit on drive and LVS drops the device.
for column in range(11):
    for row in range(11):
        if cell_kind(column, row) != "D":
            continue
        x, y = centre(column, row)
        reach = SIZE["D"] / 2 + 1.63
        if row in (0, 10):
            direction = -1 if row == 0 else 1
            rect("topmetal1", x - 0.95, y, x + 0.95, y + direction * reach)
            square("topvia1", x, y + direction * (SIZE["D"] / 2 + 1.0), 0.42)
        else:
            direction = -1 if column == 0 else 1
            rect("topmetal1", x, y - 0.95, x + direction * reach, y + 0.95)
            square("topvia1", x + direction * (SIZE["D"] / 2 + 1.0), y, 0.42)

# bottom plate sheet
SHEET_MARGIN = SIZE["D"] / 2 + 2.0
SHEET = rect("metal5", ARRAY_X - SHEET_MARGIN, ARRAY_Y - SHEET_MARGIN,
             ARRAY_X + 10 * PITCH_X + SHEET_MARGIN, ARRAY_Y + 10 * PITCH_Y + SHEET_MARGIN)

# ==============================================================================
# Collectors
# ==============================================================================
# One Metal4 line a net beside the array. Each TopMetal2 track ends on its net's
# line through a stack of TopVia2, TopVia1 and Via4.

COLLECTOR_ORDER = [("lower3", 0.6), ("upper3", 0.6), ("lower2", 0.6), ("upper2", 0.6),
                   ("lower1", 0.6), ("upper1", 0.6), ("lower0", 0.6), ("upper0", 0.6),
                   ("upper", 1.2), ("vg", 2.0)]
COLLECTOR_X = {}
COLLECTOR_WIDTH = {}
# the first line keeps its TopMetal1 pads 1.64 um clear of the dummies' ties
left = ARRAY_X + 10 * PITCH_X + 9.0 - 0.3
for net, width in COLLECTOR_ORDER:
    COLLECTOR_X[net] = left + width / 2
    COLLECTOR_WIDTH[net] = width
    left += width + 0.9
COLLECTOR_SPAN = {net: [] for net in COLLECTOR_X}

# tracks
for row in range(1, 10):
    kinds = ROWS[row - 1]
    order = sorted(set(kinds), key=lambda kind: (-kinds.count(kind), kind))
    _, y = centre(0, row)
    for kind, offset in zip(order, TRACK_OFFSETS):
        net = NET[kind]
        track_y = y + offset
        xs = [centre(column + 1, row)[0] for column, other in enumerate(kinds) if other == kind]
        for x in xs:
            square("topvia2", x, track_y, 0.9)
        end = COLLECTOR_X[net]
        rect("topmetal2", min(xs) - 0.95, track_y - 1.0, end + 0.95, track_y + 1.0)
        square("topvia2", end, track_y, 0.9)
        square("topmetal1", end, track_y, 1.9)
        square("topvia1", end, track_y, 0.42)
        square("metal5", end, track_y, 0.62)
        square("via4", end, track_y, 0.19)
        COLLECTOR_SPAN[net].append(track_y)

# ==============================================================================
# Switches
# ==============================================================================
# One group for each node, stacked upward: the series NMOS, its small NMOS tie to drive
# and, in one NWell column, its PMOS tie. Local y is taken from the bottom of the
# series device's active area.

GROUPS = [("upper", "vg", 4, 4, 10.0)]
GROUPS += [(f"lower{bit}", "vg", bit, 2 ** bit, 2.0) for bit in range(4)]
GROUPS += [(f"upper{bit}", "upper", bit, 2 ** bit, 2.0) for bit in range(4)]

SERIES_WIDTH = 5.74               # active width of the eight-finger switch
BLOCK_LEFT = COLLECTOR_X["vg"] + COLLECTOR_WIDTH["vg"] / 2 + 3.5
TIE_X = BLOCK_LEFT + SERIES_WIDTH + 1.0
NWELL_LEFT = TIE_X + 0.81 + 0.5
PMOS_X = NWELL_LEFT + 0.5
NTAP_X = PMOS_X + 0.81 + 0.8
NWELL_RIGHT = NTAP_X + 1.0 + 0.5
RING_LEFT = BLOCK_LEFT - 2.6
RING_RIGHT = NWELL_RIGHT + 1.0
RING_BOTTOM = 8.0
DRIVE_BUS_X = RING_RIGHT + 0.6 + 1.5
CODE_NAMES = [name for bit in range(5) for name in (f"b{bit}", f"b{bit}_n")]
CODE_X = {name: DRIVE_BUS_X + 1.5 + 0.6 * index for index, name in enumerate(CODE_NAMES)}
EDGE = CODE_X[CODE_NAMES[-1]] + 3.5
CODE_SPAN = {name: [] for name in CODE_NAMES}
DRIVE_SPAN = []

base = RING_BOTTOM + 2.5
group_bases = []
for net, common, bit, fingers, height in GROUPS:
    group_bases.append(base)
    middle = base + height / 2
    gate_y = base + height + 0.34

    # series switch
    main = pcell("nmos", {"w": f"{fingers * height:g}u", "l": "0.3u", "ng": str(fingers)},
                 BLOCK_LEFT, base)
    strips = boxes(main, "metal1", BLOCK_LEFT, base)
    gates = boxes(main, "poly", BLOCK_LEFT, base)
    rect("poly", gates[0].left, base + height + 0.18, gates[-1].right, base + height + 0.5)
    gate_x = gates[-1].center().x
    square("cont", gate_x, gate_y, 0.16)
    square("metal1", gate_x, gate_y, 0.3)
    square("via1", gate_x, gate_y, 0.19)

    # its node side on the even strips, the common side on the odd ones
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            rect("metal1", strip.left - 0.025, middle - 0.145, strip.right + 0.025, middle + 0.145)
            square("via1", strip.center().x, middle, 0.19)
        else:
            rect("metal1", strip.left, base - 0.7, strip.right, base)
    rect("metal1", BLOCK_LEFT - 1.0, base - 0.7, strips[-1].right if len(strips) % 2 == 0
         else strips[-2].right, base - 0.4)
    square("via1", BLOCK_LEFT - 0.7, base - 0.55, 0.19)
    rect("metal2", COLLECTOR_X[common] - 0.2, base - 0.7, BLOCK_LEFT - 0.5, base - 0.4)
    stack(COLLECTOR_X[common], base - 0.55, 1, 3)
    COLLECTOR_SPAN[common].append(base - 0.55)

    # node line from the collector through both ties
    rect("metal2", COLLECTOR_X[net] - 0.2, middle - 0.15, PMOS_X + 0.35, middle + 0.15)
    stack(COLLECTOR_X[net], middle, 1, 3)
    COLLECTOR_SPAN[net].append(middle)

    # ties: node on strip 0, drive on strip 1
    tie_n = pcell("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, TIE_X, middle - 0.25)
    tie_p = pcell("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, PMOS_X, middle - 0.5)
    for cell, x, y, tall in ((tie_n, TIE_X, middle - 0.25, 0.5), (tie_p, PMOS_X, middle - 0.5, 1.0)):
        node, drive = boxes(cell, "metal1", x, y)
        rect("metal1", node.left - 0.025, middle - 0.145, node.right + 0.025, middle + 0.145)
        square("via1", node.center().x, middle, 0.19)
        rect("metal1", drive.left, middle - 0.8, drive.right, drive.bottom)
        rect("metal1", drive.left - 0.025, middle - 0.795, drive.right + 0.025, middle - 0.505)
        square("via1", drive.center().x, middle - 0.65, 0.19)
        poly_top = y + tall + 0.18
        gate = x + 0.405
        rect("poly", gate - 0.15, poly_top, gate + 0.15, poly_top + 0.3)
        square("cont", gate, poly_top + 0.15, 0.16)
        rect("metal1", gate - 0.15, poly_top + 0.02, gate + 0.15, poly_top + 0.34)
        if cell is tie_n:
            square("via1", gate, poly_top + 0.15, 0.19)
            bar_y = poly_top + 0.15
            rect("metal2", gate - 0.2, bar_y - 0.15, CODE_X[f"b{bit}_n"] + 0.2, bar_y + 0.15)
            square("via2", CODE_X[f"b{bit}_n"], bar_y, 0.19)
            CODE_SPAN[f"b{bit}_n"].append(bar_y)
        else:
            rect("metal1", gate - 0.13, poly_top + 0.02, gate + 0.13, gate_y + 0.15)
            square("via1", gate, gate_y, 0.19)

    # drive line and gate line
    rect("metal2", TIE_X + 0.45, middle - 0.8, DRIVE_BUS_X + 0.5, middle - 0.5)
    square("via2", DRIVE_BUS_X, middle - 0.65, 0.19)
    DRIVE_SPAN.append(middle - 0.65)
    rect("metal2", gate_x - 0.2, gate_y - 0.15, CODE_X[f"b{bit}"] + 0.2, gate_y + 0.15)
    square("via2", CODE_X[f"b{bit}"], gate_y, 0.19)
    CODE_SPAN[f"b{bit}"].append(gate_y)

    base += height + 2.6

BLOCK_TOP = base
VDD_Y = BLOCK_TOP - 1.2
RING_TOP = BLOCK_TOP + 0.5

# NWell column and its tap
NTAP_BOTTOM = group_bases[0]
pcell("ntap1", {"w": "1u", "l": f"{VDD_Y + 0.6 - NTAP_BOTTOM:.3f}u"}, NTAP_X, NTAP_BOTTOM)
rect("nwell", NWELL_LEFT, NTAP_BOTTOM - 0.6, NWELL_RIGHT, VDD_Y + 1.2)
stack(NTAP_X + 0.5, VDD_Y, 0, 3)

# substrate ring
RING_WIDTH = RING_RIGHT + 0.6 - RING_LEFT
pcell("ptap1", {"w": f"{RING_WIDTH:.3f}u", "l": "0.6u"}, RING_LEFT, RING_BOTTOM)
pcell("ptap1", {"w": f"{RING_WIDTH:.3f}u", "l": "0.6u"}, RING_LEFT, RING_TOP)
SIDE = RING_TOP - RING_BOTTOM - 1.8
pcell("ptap1", {"w": "0.6u", "l": f"{SIDE:.3f}u"}, RING_LEFT, RING_BOTTOM + 0.9)
pcell("ptap1", {"w": "0.6u", "l": f"{SIDE:.3f}u"}, RING_RIGHT, RING_BOTTOM + 0.9)
# the implant closes over the gaps at the corners
rect("psd", RING_LEFT - 0.03, RING_BOTTOM - 0.03, RING_LEFT + 0.63, RING_TOP + 0.63)
rect("psd", RING_RIGHT - 0.03, RING_BOTTOM - 0.03, RING_RIGHT + 0.63, RING_TOP + 0.63)
rect("metal1", RING_LEFT + 0.17, RING_BOTTOM + 0.17, RING_RIGHT + 0.43, RING_BOTTOM + 0.43)
rect("metal1", RING_LEFT + 0.17, RING_TOP + 0.17, RING_RIGHT + 0.43, RING_TOP + 0.43)
rect("metal1", RING_LEFT + 0.17, RING_BOTTOM + 0.17, RING_LEFT + 0.43, RING_TOP + 0.43)
rect("metal1", RING_RIGHT + 0.17, RING_BOTTOM + 0.17, RING_RIGHT + 0.43, RING_TOP + 0.43)

# ==============================================================================
# Collector lines
# ==============================================================================

for net, spans in COLLECTOR_SPAN.items():
    width = COLLECTOR_WIDTH[net]
    rect("metal4", COLLECTOR_X[net] - width / 2, min(spans) - 0.5,
         COLLECTOR_X[net] + width / 2, max(spans) + 0.5)

# ==============================================================================
# Drive
# ==============================================================================
# The bottom plate sheet reaches the right edge on a wide Metal5 strap, which
# the ties' drive bus joins on the way.

DRIVE_Y = ARRAY_Y
rect("metal5", SHEET.right - 0.5, DRIVE_Y - 2.0, EDGE, DRIVE_Y + 2.0)
rect("metal3", DRIVE_BUS_X - 0.5, min(DRIVE_SPAN + [DRIVE_Y]) - 0.5,
     DRIVE_BUS_X + 0.5, max(DRIVE_SPAN + [DRIVE_Y]) + 0.5)
rect("metal4", DRIVE_BUS_X - 0.5, DRIVE_Y - 1.0, DRIVE_BUS_X + 0.5, DRIVE_Y + 1.0)
via_array("via3", DRIVE_BUS_X - 0.5, DRIVE_Y - 1.0, DRIVE_BUS_X + 0.5, DRIVE_Y + 1.0)
via_array("via4", DRIVE_BUS_X - 0.5, DRIVE_Y - 1.0, DRIVE_BUS_X + 0.5, DRIVE_Y + 1.0)

# ==============================================================================
# Code lines
# ==============================================================================
# Metal3 beside the switches, then Metal2 along the bottom edge to the pins on
# the left edge.

for index, name in enumerate(CODE_NAMES):
    x = CODE_X[name]
    y = 0.15 + 0.6 * index
    rect("metal3", x - 0.15, y - 0.15, x + 0.15, max(CODE_SPAN[name]) + 0.2)
    square("via2", x, y, 0.19)
    rect("metal2", 0.0, y - 0.15, x + 0.2, y + 0.15)
    label("metal2pin", name, 0.0, y - 0.15, 0.6, y + 0.15)

# ==============================================================================
# Pins on the right edge
# ==============================================================================

PIN_LEFT = EDGE - 1.5


def edge_pin(net, y, half):
    rect("metal4", PIN_LEFT, y - half, EDGE, y + half)
    rect("metal3", PIN_LEFT, y - half, EDGE, y + half)
    via_array("via3", PIN_LEFT, y - half, EDGE, y + half)
    label("metal3pin", net, PIN_LEFT, y - half, EDGE, y + half)


# drive
via_array("via4", PIN_LEFT, DRIVE_Y - 2.0, EDGE, DRIVE_Y + 2.0)
edge_pin("drive", DRIVE_Y, 2.0)

# vg: a wide Metal4 strap from its collector
VG_Y = group_bases[0] + 10.5
rect("metal4", COLLECTOR_X["vg"] - 1.0, VG_Y - 1.5, EDGE, VG_Y + 1.5)
edge_pin("vg", VG_Y, 1.5)

# vss from the ring
VSS_Y = RING_BOTTOM + 2.0
stack(RING_RIGHT + 0.3, VSS_Y, 0, 3)
rect("metal4", RING_RIGHT + 0.1, VSS_Y - 0.5, EDGE, VSS_Y + 0.5)
edge_pin("vss", VSS_Y, 0.5)

# vdd from the tap
rect("metal4", NTAP_X + 0.3, VDD_Y - 0.5, EDGE, VDD_Y + 0.5)
edge_pin("vdd", VDD_Y, 0.5)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{CELL_NAME}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
