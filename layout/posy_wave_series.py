# ==============================================================================
# posy_wave_series.py  Layout of the series wave two-port
# ==============================================================================

import os

import pya

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
NSD       = (7, 0)
PSD       = (14, 0)
EXTBLOCK  = (111, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
PIN       = {METAL1: (8, 2),  METAL2: (10, 2),  METAL3: (30, 2),  METAL4: (50, 2)}
TEXT      = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

VIA_SIZE  = 190
VIA_SPACE = 220
CONT_SIZE = 160
CONT_PITCH = 340

# ------------------------------------------------------------------------------
# Resistor units
# ------------------------------------------------------------------------------

# Each 240 kOhm resistor is 16 series units. Magic reports each unit's body
# length, and netgen adds the lengths of series units back to one device.
UNIT_LENGTH   = 10.14
DAMPING_LENGTH = 8.01
UNIT_PITCH    = 1400
UNITS         = 16
HEAD          = 280
INNER_ROW     = 280
OUTER_ROW     = 1080
STUB_HALF     = 200
RING_WIDTH    = 500
RING_GAP      = 1200


def um(value):
    return int(round(value * 1000))


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

class Drawing:

    def __init__(self, layout):
        self.layout = layout
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, cell, spec, x1, y1, x2, y2):
        cell.shapes(self.layer(spec)).insert(
            pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via1(self, cell, x, y):
        half = VIA_SIZE // 2
        self.box(cell, VIA1, x - half, y - half, x + half, y + half)

    def via_stack(self, cell, x, y, bottom, top, pad=400):
        # square pads with vias centred, Metal1 to Metal4
        order = [METAL1, METAL2, METAL3, METAL4]
        vias = [VIA1, VIA2, VIA3]
        low, high = order.index(bottom), order.index(top)
        half = VIA_SIZE // 2
        for index in range(low, high):
            self.box(cell, vias[index], x - half, y - half, x + half, y + half)
        for index in range(low, high + 1):
            self.box(cell, order[index], x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)

    def hbar(self, cell, spec, x1, x2, y, width):
        self.box(cell, spec, x1, y - width // 2, x2, y + width // 2)

    def vbar(self, cell, spec, x, y1, y2, width):
        self.box(cell, spec, x - width // 2, y1, x + width // 2, y2)

    def label(self, cell, spec, x, y, text, half=150):
        self.box(cell, PIN[spec], x - half, y - half, x + half, y + half)
        cell.shapes(self.layer(TEXT[spec])).insert(pya.Text(text, pya.Trans(x, y)))

    def contact_row(self, cell, x1, x2, y):
        count = max(1, (x2 - x1 - CONT_SIZE) // CONT_PITCH + 1)
        start = (x1 + x2) // 2 - ((count - 1) * CONT_PITCH + CONT_SIZE) // 2
        for index in range(count):
            x = start + index * CONT_PITCH
            self.box(cell, CONT, x, y - CONT_SIZE // 2, x + CONT_SIZE, y + CONT_SIZE // 2)

    def contact_column(self, cell, x, y1, y2):
        count = max(1, (y2 - y1 - CONT_SIZE) // CONT_PITCH + 1)
        start = (y1 + y2) // 2 - ((count - 1) * CONT_PITCH + CONT_SIZE) // 2
        for index in range(count):
            y = start + index * CONT_PITCH
            self.box(cell, CONT, x - CONT_SIZE // 2, y, x + CONT_SIZE // 2, y + CONT_SIZE)

    def substrate_ring(self, cell, x1, y1, x2, y2, width=RING_WIDTH):
        # Activ, pSD and Metal1 on the whole ring, contacts on its centre line
        for spec, grow in ((ACTIV, 0), (METAL1, 0), (PSD, 30)):
            self.box(cell, spec, x1 - grow, y1 - grow, x2 + grow, y1 + width + grow)
            self.box(cell, spec, x1 - grow, y2 - width - grow, x2 + grow, y2 + grow)
            self.box(cell, spec, x1 - grow, y1 - grow, x1 + width + grow, y2 + grow)
            self.box(cell, spec, x2 - width - grow, y1 - grow, x2 + grow, y2 + grow)
        margin = (width - CONT_SIZE) // 2
        self.contact_row(cell, x1 + margin, x2 - margin, y1 + width // 2)
        self.contact_row(cell, x1 + margin, x2 - margin, y2 - width // 2)
        inner = width + 180 - margin
        self.contact_column(cell, x1 + width // 2, y1 + margin + inner, y2 - margin - inner)
        self.contact_column(cell, x2 - width // 2, y1 + margin + inner, y2 - margin - inner)


def rhigh(layout, length):
    return layout.create_cell("rhigh", "SG13_dev",
                              {"w": "1u", "l": "%.3fu" % length, "b": "0"})


# ------------------------------------------------------------------------------
# Resistor pair
# ------------------------------------------------------------------------------

def pair_columns():
    # common centroid: the two halves mirror, p and n alternate unit by unit
    first = [("a" if index % 2 == 0 else "b") for index in range(UNITS)]
    second = [("b" if index % 2 == 0 else "a") for index in range(UNITS)]
    return ["dummy"] + first + second + ["dummy"]


def resistor_pair(drawing, name):
    layout = drawing.layout
    cell = layout.create_cell(name)
    unit = rhigh(layout, UNIT_LENGTH)
    length = um(UNIT_LENGTH)
    columns = pair_columns()

    for index, _ in enumerate(columns):
        cell.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(index * UNIT_PITCH, 0)))

    def centre(index):
        return index * UNIT_PITCH + 500

    # one implant and EXTBlock field over the units, which sit closer than their notch rules
    right = (len(columns) - 1) * UNIT_PITCH + 1000
    for spec in (PSD, NSD, EXTBLOCK):
        drawing.box(cell, spec, -200, -610, right + 200, length + 610)

    ring_left = -RING_GAP - RING_WIDTH
    ring_right = (len(columns) - 1) * UNIT_PITCH + 1000 + RING_GAP + RING_WIDTH
    ring_bottom = -OUTER_ROW - 900 - RING_WIDTH
    ring_top = length + OUTER_ROW + 900 + RING_WIDTH
    drawing.substrate_ring(cell, ring_left, ring_bottom, ring_right, ring_top)

    # series hops, a on the inner row, b on the outer row over Metal1 stubs
    terminals = {}
    for side, row in (("a", INNER_ROW), ("b", OUTER_ROW)):
        chain = [index for index, kind in enumerate(columns) if kind == side]
        for step in range(len(chain) - 1):
            top = step % 2 == 0
            y = length + row if top else -row
            for index in (chain[step], chain[step + 1]):
                if row == OUTER_ROW:
                    if top:
                        drawing.box(cell, METAL1, centre(index) - STUB_HALF, length + 150,
                                    centre(index) + STUB_HALF, y + 145)
                    else:
                        drawing.box(cell, METAL1, centre(index) - STUB_HALF, -150,
                                    centre(index) + STUB_HALF, y - 145)
                drawing.via1(cell, centre(index), y)
            drawing.hbar(cell, METAL2, centre(chain[step]) - 145, centre(chain[step + 1]) + 145, y, 260)

        for end, index in (("start", chain[0]), ("end", chain[-1])):
            y = -row
            if row == OUTER_ROW:
                drawing.box(cell, METAL1, centre(index) - STUB_HALF, -150,
                            centre(index) + STUB_HALF, y - 145)
            drawing.via1(cell, centre(index), y)
            drawing.box(cell, METAL2, centre(index) - 150, y + 145, centre(index) + 150, ring_bottom)
            terminals[side + "_" + end] = (centre(index), ring_bottom)

    # dummies shorted to the ring
    for y in (-HEAD, length + HEAD):
        drawing.box(cell, METAL1, ring_left + RING_WIDTH, y - 130, centre(0) + 480, y + 130)
        drawing.box(cell, METAL1, centre(len(columns) - 1) - 480, y - 130, ring_right - RING_WIDTH, y + 130)

    return cell, terminals, pya.Box(ring_left, ring_bottom, ring_right, ring_top)
