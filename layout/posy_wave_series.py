# ==============================================================================
# posy_wave_series.py  Layout of the series wave two-port
# ==============================================================================

import os

import pya

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV      = (1, 0)
CONT       = (6, 0)
NSD        = (7, 0)
METAL1     = (8, 0)
METAL2     = (10, 0)
PSD        = (14, 0)
VIA1       = (19, 0)
VIA2       = (29, 0)
METAL3     = (30, 0)
VIA3       = (49, 0)
METAL4     = (50, 0)
EXTBLOCK   = (111, 0)
PIN        = {METAL1: (8, 2),  METAL2: (10, 2),  METAL3: (30, 2),  METAL4: (50, 2)}
TEXT       = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}
BY_NUMBER  = {8: METAL1, 10: METAL2, 30: METAL3, 50: METAL4}

VIA_SIZE   = 190
CONT_SIZE  = 160
CONT_PITCH = 340

# ------------------------------------------------------------------------------
# Resistor units
# ------------------------------------------------------------------------------

# Each 240 kOhm resistor is 16 series units. Magic reports each unit's body
# length, and netgen adds the lengths of series units back to one device.
UNIT_LENGTH    = 10.14
DAMPING_LENGTH = 8.01
UNITS          = 16
UNIT_PITCH     = 1400
HEAD           = 280
INNER_ROW      = 280
OUTER_ROW      = 1080
STUB_HALF      = 200
RING_WIDTH     = 500
RING_GAP       = 1200


def um(value):
    return int(round(value * 1000))


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

class Drawing:

    def __init__(self, layout):
        self.layout = layout
        self.layers = {}
        self.frame = pya.Trans()

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, cell, spec, x1, y1, x2, y2):
        cell.shapes(self.layer(spec)).insert(pya.Box(x1, y1, x2, y2).transformed(self.frame))

    def via_stack(self, cell, x, y, bottom, top, pad=400):
        order = [METAL1, METAL2, METAL3, METAL4]
        vias = [VIA1, VIA2, VIA3]
        low, high = order.index(bottom), order.index(top)
        half = VIA_SIZE // 2
        for index in range(low, high):
            self.box(cell, vias[index], x - half, y - half, x + half, y + half)
        for index in range(low, high + 1):
            self.box(cell, order[index], x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)

    def route(self, cell, points, width):
        # horizontal runs on Metal3, vertical runs on Metal4, a Via3 at each bend
        half = width // 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if y1 == y2:
                self.box(cell, METAL3, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
            else:
                self.box(cell, METAL4, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        for (x0, y0), (x1, y1), (x2, y2) in zip(points, points[1:], points[2:]):
            if (y0 == y1) != (y1 == y2):
                self.via(cell, VIA3, x1, y1)

    def via(self, cell, spec, x, y):
        half = VIA_SIZE // 2
        self.box(cell, spec, x - half, y - half, x + half, y + half)

    def hbar(self, cell, spec, x1, x2, y, width):
        self.box(cell, spec, x1, y - width // 2, x2, y + width // 2)

    def vbar(self, cell, spec, x, y1, y2, width):
        self.box(cell, spec, x - width // 2, y1, x + width // 2, y2)

    def label(self, cell, spec, x, y, text, half=150):
        self.box(cell, PIN[spec], x - half, y - half, x + half, y + half)
        point = self.frame.trans(pya.Point(x, y))
        cell.shapes(self.layer(TEXT[spec])).insert(pya.Text(text, pya.Trans(point.x, point.y)))

    def place(self, cell, child, trans):
        cell.insert(pya.CellInstArray(child.cell_index(), self.frame * trans))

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
    # common centroid, the two halves mirrored and p and n alternating unit by unit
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
                drawing.via(cell, VIA1, centre(index), y)
            drawing.hbar(cell, METAL2, centre(chain[step]) - 145, centre(chain[step + 1]) + 145, y, 260)

        for end, index in (("start", chain[0]), ("end", chain[-1])):
            y = -row
            if row == OUTER_ROW:
                drawing.box(cell, METAL1, centre(index) - STUB_HALF, -150,
                            centre(index) + STUB_HALF, y - 145)
            drawing.via(cell, VIA1, centre(index), y)
            drawing.box(cell, METAL2, centre(index) - 150, y + 145, centre(index) + 150, ring_bottom)
            terminals[side + "_" + end] = (centre(index), ring_bottom)

    # dummies shorted to the ring
    for y in (-HEAD, length + HEAD):
        drawing.box(cell, METAL1, ring_left + RING_WIDTH, y - 130, centre(0) + 480, y + 130)
        drawing.box(cell, METAL1, centre(len(columns) - 1) - 480, y - 130, ring_right - RING_WIDTH, y + 130)

    return cell, terminals, pya.Box(ring_left, ring_bottom, ring_right, ring_top)


# ------------------------------------------------------------------------------
# Damping resistor
# ------------------------------------------------------------------------------

def damping_resistor(drawing, name):
    layout = drawing.layout
    cell = layout.create_cell(name)
    unit = rhigh(layout, DAMPING_LENGTH)
    length = um(DAMPING_LENGTH)
    cell.insert(pya.CellInstArray(unit.cell_index(), pya.Trans()))

    ring_left = -RING_GAP - RING_WIDTH
    ring_right = 1000 + RING_GAP + RING_WIDTH
    ring_bottom = -HEAD - 900 - RING_WIDTH
    ring_top = length + HEAD + 900 + RING_WIDTH
    drawing.substrate_ring(cell, ring_left, ring_bottom, ring_right, ring_top)

    # both ends leave on Metal2 over the ring
    drawing.via(cell, VIA1, 500, -HEAD)
    drawing.via(cell, VIA1, 500, length + HEAD)
    drawing.box(cell, METAL2, 350, -HEAD + 145, 650, ring_bottom)
    drawing.box(cell, METAL2, 350, length + HEAD - 145, 650, ring_top)
    terminals = {"bottom": (500, ring_bottom), "top": (500, ring_top)}
    return cell, terminals, pya.Box(ring_left, ring_bottom, ring_right, ring_top)


# ------------------------------------------------------------------------------
# Sub-cells
# ------------------------------------------------------------------------------

def load_cell(layout, path, name):
    # a separate read keeps the sub-cells' own child names from merging
    source = pya.Layout()
    source.read(path)
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def read_pins(layout, cell):
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in BY_NUMBER or info.datatype not in (0, 2, 25):
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text_pos
            spec = BY_NUMBER[info.layer]
            box = None
            for purpose in (PIN[spec], spec):
                for candidate in cell.shapes(layout.layer(*purpose)).each_touching(
                        pya.Box(point, point)):
                    if not candidate.is_text():
                        box = candidate.bbox()
                        break
                if box:
                    break
            pins.setdefault(shape.text_string, []).append((spec, box or pya.Box(point, point)))
    return pins


def edge_gaps(cell_box, pin_box):
    return {"left": pin_box.left - cell_box.left, "right": cell_box.right - pin_box.right,
            "bottom": pin_box.bottom - cell_box.bottom, "top": cell_box.top - pin_box.top}


def edge_of(cell_box, pin_box):
    gaps = edge_gaps(cell_box, pin_box)
    return min(gaps, key=gaps.get)


def on_edge(cell_box, pin_box, side):
    return edge_gaps(cell_box, pin_box)[side] < 100


def placement(cell, turn, x, y):
    # the turned cell's lower left corner lands on (x, y)
    corner = cell.bbox().transformed(turn).p1
    return pya.Trans(x - corner.x, y - corner.y) * turn


def staggered(entries, along):
    # neighbouring pins closer than a track escape to alternate depths
    lengths = {}
    previous = None
    deep = False
    for key, box in sorted(entries, key=lambda entry: along(entry[1])):
        position = along(box)
        deep = previous is not None and position - previous < 1000 and not deep
        lengths[key] = ESCAPE + (1000 if deep else 0)
        previous = position
    return lengths


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

TRACK        = 1000
WIRE         = 300
RAIL         = 3000
BANK_GAP     = 4000
OUTER        = 16000
SIDE         = 13000
CENTER       = 22000
RESISTOR_GAP = 3000
ESCAPE       = 1000
EDGE         = WIRE // 2
CLEARANCE    = 3500

CODES = ["b0", "b1", "b2", "b3", "b4", "b0_n", "b1_n", "b2_n", "b3_n", "b4_n"]

SECTIONS = [
    {"sum_p": "sum2p", "sum_n": "sum2n", "out_p": "b2p", "out_n": "b2n",
     "damp_p": "damp2p", "damp_n": "damp2n", "in_p": "a1p", "in_n": "a1n",
     "source_p": "a2p", "source_n": "a2n", "ibias": "ibias2", "name": "2"},
    {"sum_p": "sum1p", "sum_n": "sum1n", "out_p": "b1p", "out_n": "b1n",
     "damp_p": "damp1p", "damp_n": "damp1n", "in_p": "a2p", "in_n": "a2n",
     "source_p": "a1p", "source_n": "a1n", "ibias": "ibias1", "name": "1"},
]

# middle channel tracks, bottom up, where each a-net keeps its own track across both sections
LOWER_TRACKS  = ["vss", "vdd", "damp_n", "damp_p", "sum_n", "sum_p", "out_n", "out_p",
                 "a1p", "a1n", "a2p", "a2n"]
UPPER_TRACKS  = ["out_n", "out_p", "sum_n", "sum_p", "a1p", "a1n", "a2p", "a2n", "vss", "vdd"]
SIDE_TRACKS   = ["vss", "vdd", "out_n", "out_p", "sum_n", "sum_p", "vcm", "en"]
CENTER_TRACKS = ["a1p", "a1n", "a2p", "a2n", "en", "vcm"] + CODES

OTA_ROLES = {"inp": "sum_p", "inn": "sum_n", "outp": "out_p", "outn": "out_n"}


def first_pin(pins, name):
    return pins[name][0]


class Trunks:
    # horizontal Metal3 trunks, each grown over all of its taps
    def __init__(self):
        self.spans = {}

    def tap(self, key, y, x):
        low, high, _ = self.spans.get(key, (x, x, y))
        self.spans[key] = (min(low, x), max(high, x), y)

    def draw(self, drawing, cell, width=WIRE):
        for low, high, y in self.spans.values():
            drawing.hbar(cell, METAL3, low - width // 2, high + width // 2, y, width)


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    drawing = Drawing(layout)
    top = layout.create_cell("posy_wave_series")
    trunks = Trunks()

    # sub-cells
    gds = os.path.join(root, "build", "gds")
    ota = load_cell(layout, os.path.join(gds, "posy_ota.gds"), "posy_ota")
    bank = load_cell(layout, os.path.join(gds, "posy_bank.gds"), "posy_bank")
    ota_pins = read_pins(layout, ota)
    bank_pins = read_pins(layout, bank)
    pair, pair_terminals, pair_box = resistor_pair(drawing, "posy_wave_series_pair")
    damping, damping_terminals, damping_box = damping_resistor(drawing, "posy_wave_series_damping")

    # banks turned so that drive and vg face the middle channel
    face = edge_of(bank.bbox(), first_pin(bank_pins, "vg")[1])
    upright = pya.Trans({"bottom": pya.Trans.R0, "top": pya.Trans.M0,
                         "left": pya.Trans.R90, "right": pya.Trans.R270}[face])
    flipped = pya.Trans(pya.Trans.M0) * upright
    bank_box = bank.bbox().transformed(upright)
    bank_width, bank_height = bank_box.width(), bank_box.height()
    ota_box = ota.bbox()
    band = [first_pin(ota_pins, name)[1].center().y for name in OTA_ROLES]
    band_centre = (min(band) + max(band)) // 2 - ota_box.bottom

    # vertical plan
    vss_bottom    = RAIL // 2
    vdd_bottom    = vss_bottom + RAIL + TRACK
    en_y          = vdd_bottom + RAIL // 2 + TRACK
    vcm_y         = en_y + TRACK
    code_bottom_y = {code: vcm_y + (index + 1) * TRACK for index, code in enumerate(CODES)}
    lower_row     = code_bottom_y[CODES[-1]] + CLEARANCE
    middle        = lower_row + bank_height
    lower_y       = {name: middle + CLEARANCE + index * TRACK for index, name in enumerate(LOWER_TRACKS)}
    resistor_y    = lower_y[LOWER_TRACKS[-1]] + 1500
    row_height    = max(pair_box.height(), damping_box.height())
    upper_base    = resistor_y + row_height + 1500
    upper_y       = {name: upper_base + index * TRACK for index, name in enumerate(UPPER_TRACKS)}
    upper_row     = upper_y[UPPER_TRACKS[-1]] + CLEARANCE
    top_channel   = upper_row + bank_height
    code_top_y    = {code: top_channel + CLEARANCE + index * TRACK for index, code in enumerate(CODES)}
    vdd_top       = code_top_y[CODES[-1]] + TRACK + RAIL // 2
    vss_top       = vdd_top + RAIL + TRACK
    height        = vss_top + RAIL // 2

    # the OTA's signal pins face the resistor row, where the side channel has no trunks
    ota_y = resistor_y + row_height // 2 - band_centre
    if ota_y < lower_row or ota_y + ota_box.height() > top_channel:
        raise RuntimeError("posy_ota does not fit beside the two bank rows")

    # horizontal plan of the left section, whose mirror image is the right one
    ota_x         = OUTER
    side_x        = ota_x + ota_box.width()
    quad_x        = side_x + SIDE
    quad_width    = 2 * bank_width + BANK_GAP
    section_width = quad_x + quad_width
    width         = 2 * section_width + CENTER
    side_track    = {name: side_x + 3000 + index * TRACK for index, name in enumerate(SIDE_TRACKS)}
    outer_track   = [OUTER - 3000 - index * TRACK for index in range(5)]
    center_track  = {name: section_width + 3000 + index * TRACK for index, name in enumerate(CENTER_TRACKS)}

    def real_x(x):
        return drawing.frame.trans(pya.Point(x, 0)).x

    def tap(key, x, y):
        trunks.tap(key, y, real_x(x))
        drawing.via(top, VIA3, x, y)

    def vertical(x, points, width=WIRE):
        drawing.vbar(top, METAL4, x, min(points) - width // 2, max(points) + width // 2, width)

    def escape(spec, box, direction, length=ESCAPE):
        # carries a pin past its cell's edge and climbs to Metal4 there
        centre = box.center()
        half = min(150, box.width() // 2, box.height() // 2)
        if direction in ("left", "right"):
            sign = -1 if direction == "left" else 1
            edge = box.left if direction == "left" else box.right
            end = edge + sign * length
            drawing.box(top, spec, edge - sign * 2 * half, centre.y - half, end, centre.y + half)
            drawing.via_stack(top, end - sign * 200, centre.y, spec, METAL4)
            return end - sign * 200, centre.y
        sign = -1 if direction == "bottom" else 1
        edge = box.bottom if direction == "bottom" else box.top
        end = edge + sign * length
        drawing.box(top, spec, centre.x - half, edge - sign * 2 * half, centre.x + half, end)
        drawing.via_stack(top, centre.x, end - sign * 200, spec, METAL4)
        return centre.x, end - sign * 200

    for section_index, section in enumerate(SECTIONS):
        if section_index == 0:
            drawing.frame = pya.Trans()
        else:
            drawing.frame = pya.Trans(pya.Trans.M90, width, 0)
        name = section["name"]

        def net(role):
            return section.get(role, role)

        def lower_key(role):
            return ("lower", role) if role.startswith("a") else ("lower", name, role)

        def upper_key(role):
            return ("upper", role) if role.startswith("a") else ("upper", name, role)

        side_points = {role: [] for role in SIDE_TRACKS}

        # ----------------------------------------------------------------------
        # Banks
        # ----------------------------------------------------------------------
        right_column = quad_x + bank_width + BANK_GAP
        banks = [
            (upright, quad_x,       upper_row, "out_n",  "sum_p"),
            (upright, right_column, upper_row, "out_p",  "sum_n"),
            (flipped, quad_x,       lower_row, "damp_n", "sum_n"),
            (flipped, right_column, lower_row, "damp_p", "sum_p"),
        ]
        for orientation, x, y, drive, virtual_ground in banks:
            trans = placement(bank, orientation, x, y)
            drawing.place(top, bank, trans)
            placed = bank.bbox().transformed(trans)
            upper = y == upper_row
            inward = "bottom" if upper else "top"
            outward = "top" if upper else "bottom"
            roles = {"drive": drive, "vg": virtual_ground, "vdd": "vdd", "vss": "vss"}
            entries = [(pin_name, box.transformed(trans)) for pin_name in roles
                       for _, box in bank_pins[pin_name]]
            depth = staggered(entries, lambda box: box.center().x)
            for pin_name, box in entries:
                spec = first_pin(bank_pins, pin_name)[0]
                if not on_edge(placed, box, inward):
                    raise RuntimeError("posy_bank pin %s is not beside vg" % pin_name)
                stub_x, stub_y = escape(spec, box, inward, depth[pin_name])
                role = roles[pin_name]
                track = upper_y[role] if upper else lower_y[role]
                vertical(stub_x, [stub_y, track])
                tap(upper_key(role) if upper else lower_key(role), stub_x, track)

            entries = [(code, first_pin(bank_pins, code)[1].transformed(trans)) for code in CODES]
            depth = staggered(entries, lambda box: box.center().x)
            for code, box in entries:
                spec = first_pin(bank_pins, code)[0]
                if not on_edge(placed, box, outward):
                    raise RuntimeError("posy_bank pin %s is not on the code edge" % code)
                stub_x, stub_y = escape(spec, box, outward, depth[code])
                track = code_top_y[code] if upper else code_bottom_y[code]
                vertical(stub_x, [stub_y, track])
                tap(("code", code, track), stub_x, track)

        # ----------------------------------------------------------------------
        # Resistors
        # ----------------------------------------------------------------------
        row = [("damping", "n"), ("pair", "feedback"), ("pair", "input"), ("damping", "p")]
        row_width = 2 * damping_box.width() + 2 * pair_box.width() + 3 * RESISTOR_GAP
        x = quad_x + (quad_width - row_width) // 2

        def drop(point, role):
            track = lower_y[role]
            drawing.box(top, METAL2, point.x - 150, point.y, point.x + 150, track - 200)
            drawing.via(top, VIA2, point.x, track)
            trunks.tap(lower_key(role), track, real_x(point.x))

        def climb(point, role):
            track = upper_y[role]
            drawing.box(top, METAL2, point.x - 150, point.y, point.x + 150, track + 200)
            drawing.via(top, VIA2, point.x, track)
            trunks.tap(upper_key(role), track, real_x(point.x))

        for kind, which in row:
            if kind == "pair":
                trans = pya.Trans(x - pair_box.left, resistor_y - pair_box.bottom)
                drawing.place(top, pair, trans)
                if which == "feedback":
                    ends = {"a_start": "out_n", "a_end": "sum_p", "b_start": "out_p", "b_end": "sum_n"}
                else:
                    ends = {"a_start": net("in_p"), "a_end": "sum_p",
                            "b_start": net("in_n"), "b_end": "sum_n"}
                for terminal, role in ends.items():
                    drop(trans.trans(pya.Point(*pair_terminals[terminal])), role)
                box = pair_box
            else:
                trans = pya.Trans(x - damping_box.left, resistor_y - damping_box.bottom)
                drawing.place(top, damping, trans)
                drop(trans.trans(pya.Point(*damping_terminals["bottom"])), "damp_" + which)
                climb(trans.trans(pya.Point(*damping_terminals["top"])), net("source_" + which))
                box = damping_box

            # substrate ring to the vss track above the row
            ring = trans.trans(pya.Point(box.left + RING_WIDTH // 2, box.top - RING_WIDTH // 2))
            drawing.via(top, VIA1, ring.x, ring.y)
            drawing.box(top, METAL1, ring.x - 150, ring.y - 150, ring.x + 150, ring.y + 150)
            climb(pya.Point(ring.x, ring.y - 150), "vss")
            x += box.width() + RESISTOR_GAP

        # ----------------------------------------------------------------------
        # OTA
        # ----------------------------------------------------------------------
        trans = pya.Trans(ota_x - ota_box.left, ota_y - ota_box.bottom)
        drawing.place(top, ota, trans)
        placed = ota_box.transformed(trans)
        entries = [(pin_name, first_pin(ota_pins, pin_name)[1].transformed(trans))
                   for pin_name in list(OTA_ROLES) + ["ibias", "vcm", "en"]]
        depth = {}
        for side in ("left", "right"):
            depth.update(staggered([entry for entry in entries if edge_of(placed, entry[1]) == side],
                                   lambda box: box.center().y))

        crossing = placed.bottom - 2000
        outer_index = 0
        for pin_name, box in entries:
            spec = first_pin(ota_pins, pin_name)[0]
            side = edge_of(placed, box)
            if side not in ("left", "right"):
                raise RuntimeError("posy_ota pin %s is not on a side edge" % pin_name)
            stub_x, stub_y = escape(spec, box, side, depth[pin_name])

            if pin_name == "ibias":
                if side != "left":
                    raise RuntimeError("ibias is expected on the outer edge of posy_ota")
                drawing.route(top, [(stub_x, stub_y), (EDGE, stub_y)], WIRE)
                drawing.label(top, METAL3, 150, stub_y, net("ibias"))
                continue

            if pin_name in ("vcm", "en"):
                track = en_y if pin_name == "en" else vcm_y
                if side == "left":
                    column = outer_track[outer_index]
                    outer_index += 1
                else:
                    column = side_track[pin_name]
                drawing.route(top, [(stub_x, stub_y), (column, stub_y), (column, track)], WIRE)
                trunks.tap((pin_name,), track, real_x(column))
                drawing.via(top, VIA3, column, track)
                continue

            role = OTA_ROLES[pin_name]
            if side == "right":
                drawing.route(top, [(stub_x, stub_y), (side_track[role], stub_y)], WIRE)
                side_points[role].append(stub_y)
                if role.startswith("out"):
                    drawing.route(top, [(side_track[role], crossing), (EDGE, crossing)], WIRE)
                    side_points[role].append(crossing)
                    drawing.label(top, METAL3, 150, crossing, net(role))
                    crossing -= TRACK
            else:
                column = outer_track[outer_index]
                outer_index += 1
                drawing.route(top, [(stub_x, stub_y), (column, stub_y), (column, crossing),
                                    (side_track[role], crossing)], WIRE)
                side_points[role].append(crossing)
                crossing -= TRACK
                if role.startswith("out"):
                    drawing.route(top, [(column, stub_y), (EDGE, stub_y)], WIRE)
                    drawing.label(top, METAL3, 150, stub_y, net(role))

        # supply straps beside the OTA, from its rails to the channel rails
        for supply, rail in (("vdd", vdd_top), ("vss", vss_bottom)):
            for spec, box in ota_pins[supply]:
                box = box.transformed(trans)
                for column, edge in ((ota_x - 1000, box.left), (side_x + 1000, box.right)):
                    reach = column - 300 if column < edge else column + 300
                    drawing.box(top, spec, reach, box.bottom, edge, box.top)
                    drawing.via_stack(top, column, box.center().y, spec, METAL4)
                    vertical(column, [box.center().y, rail], 1000)
                    tap(("rail", supply, rail), column, rail)

        # ----------------------------------------------------------------------
        # Side channel
        # ----------------------------------------------------------------------
        side_points["vss"] += [lower_y["vss"], upper_y["vss"], vss_bottom]
        side_points["vdd"] += [lower_y["vdd"], upper_y["vdd"], vdd_top]
        for role in ("sum_p", "sum_n", "out_p", "out_n"):
            side_points[role] += [lower_y[role], upper_y[role]]
        for role, points in side_points.items():
            if not points:
                continue
            column = side_track[role]
            vertical(column, points)
            for y in points:
                drawing.via(top, VIA3, column, y)
                if y in (vss_bottom, vdd_top):
                    continue
                if y == lower_y.get(role):
                    trunks.tap(lower_key(role), y, real_x(column))
                elif y == upper_y.get(role):
                    trunks.tap(upper_key(role), y, real_x(column))

        # supply links in the outer channel
        for supply, left, low, high in (("vdd", 1000, vdd_bottom, vdd_top),
                                        ("vss", 5000, vss_bottom, vss_top)):
            drawing.box(top, METAL4, left, low - RAIL // 2, left + RAIL, high + RAIL // 2)
            for y in (low, high):
                for column in range(3):
                    for row in (-1, 0, 1):
                        drawing.via(top, VIA3, left + 700 + column * 800, y + row * 800)

    drawing.frame = pya.Trans()

    # --------------------------------------------------------------------------
    # Centre channel
    # --------------------------------------------------------------------------
    for name in ("a1p", "a1n", "a2p", "a2n"):
        column = center_track[name]
        vertical(column, [EDGE, lower_y[name], upper_y[name]])
        for y, key in ((lower_y[name], ("lower", name)), (upper_y[name], ("upper", name))):
            tap(key, column, y)
        drawing.label(top, METAL4, column, 150, name)
    for name, track in (("en", en_y), ("vcm", vcm_y)):
        column = center_track[name]
        vertical(column, [EDGE, track])
        tap((name,), column, track)
        drawing.label(top, METAL4, column, 150, name)
    for code in CODES:
        column = center_track[code]
        vertical(column, [code_bottom_y[code], height - EDGE])
        for y in (code_bottom_y[code], code_top_y[code]):
            tap(("code", code, y), column, y)
        drawing.label(top, METAL4, column, height - 150, code)

    # --------------------------------------------------------------------------
    # Rails, trunks and ports
    # --------------------------------------------------------------------------
    for supply, y in (("vss", vss_bottom), ("vdd", vdd_bottom), ("vdd", vdd_top), ("vss", vss_top)):
        drawing.hbar(top, METAL3, 0, width, y, RAIL)
        trunks.spans.pop(("rail", supply, y), None)
    trunks.draw(drawing, top)

    # substrate ring at the cell's edge, tied up to both vss rails
    drawing.substrate_ring(top, 100, 100, width - 100, height - 100)
    for y in (350, height - 350):
        for x in range(10000, width - 5000, 20000):
            drawing.via_stack(top, x, y, METAL1, METAL3)

    drawing.label(top, METAL3, 150, vdd_top, "vdd")
    drawing.label(top, METAL3, 150, vss_bottom, "vss")

    os.makedirs(gds, exist_ok=True)
    layout.write(os.path.join(gds, "posy_wave_series.gds"))
    print("posy_wave_series %.2f x %.2f um" % (width / 1000, height / 1000))


if __name__ == "__main__":
    main()
