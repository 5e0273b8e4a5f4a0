# Amplifier layout

import os

import pya

OUTPUT = os.environ.get("AMPLIFIER_GDS", "build/layout/amplifier.gds")

# Devices: model, drain, gate, source, bulk, w (um), l (um), fingers
TRANSISTORS = {
    "XMN0": ("n", "ibias", "ibias", "vss", "vss", 12, 0.5, 2),
    "XMNL1": ("n", "pb", "ibias", "vss", "vss", 4.5, 0.5, 1),
    "XMNL2": ("n", "leg", "ibias", "vss", "vss", 18, 0.5, 3),
    "XMNS1": ("n", "pb", "fast", "leg", "vss", 4, 0.13, 1),
    "XMP0": ("p", "pb", "pb", "vdd", "vdd", 16, 0.5, 4),
    "XMPN": ("p", "nb", "pb", "vdd", "vdd", 32, 0.5, 8),
    "XMNB": ("n", "nb", "nb", "vss", "vss", 40, 0.5, 4),
    "XMPC": ("p", "ncas", "pb", "vdd", "vdd", 8, 0.5, 2),
    "XMNC1": ("n", "ncas", "ncas", "nm", "vss", 14, 0.8, 2),
    "XMNC2": ("n", "nm", "ncas", "vss", "vss", 1.4, 0.5, 1),
    "XMNPC": ("n", "pcas", "nb", "vss", "vss", 10, 0.5, 1),
    "XMPC1": ("p", "pcas", "pcas", "pm", "vdd", 8, 0.3, 1),
    "XMPC2": ("p", "pm", "pcas", "vdd", "vdd", 1.5, 0.5, 1),
    "XMNR1": ("n", "vcmi", "nb", "vss", "vss", 240, 0.5, 24),
    "XMPR": ("p", "vcmi", "vcmi", "xr", "xr", 192, 0.15, 24),
    "XMPS": ("p", "xr", "fastb", "xr1", "vdd", 48, 0.13, 12),
    "XMPT": ("p", "tail", "pb", "vdd", "vdd", 280, 0.5, 28),
    "XMP1": ("p", "fa", "inp", "tail", "tail", 160, 0.15, 16),
    "XMP2": ("p", "fb", "inn", "tail", "tail", 160, 0.15, 16),
    "XMN1A": ("n", "fa", "nb", "vss", "vss", 150, 0.5, 15),
    "XMN2A": ("n", "fb", "nb", "vss", "vss", 150, 0.5, 15),
    "XMN1B": ("n", "fa", "ncm", "vss", "vss", 100, 0.5, 10),
    "XMN2B": ("n", "fb", "ncm", "vss", "vss", 100, 0.5, 10),
    "XMN3": ("n", "o1a", "ncas", "fa", "vss", 96, 0.8, 8),
    "XMN4": ("n", "o1b", "ncas", "fb", "vss", 96, 0.8, 8),
    "XMP5": ("p", "o1a", "pcas", "ta", "vdd", 48, 0.3, 6),
    "XMP6": ("p", "o1b", "pcas", "tb", "vdd", 48, 0.3, 6),
    "XMP3": ("p", "ta", "pb", "vdd", "vdd", 48, 0.5, 6),
    "XMP4": ("p", "tb", "pb", "vdd", "vdd", 48, 0.5, 6),
    "XTON": ("n", "o1a", "phi2b", "o1b", "vss", 40, 0.2, 8),
    "XTOP": ("p", "o1a", "phi2d", "o1b", "vdd", 20, 0.2, 4),
    "XTSN": ("n", "outp", "phi2b", "outn", "vss", 72, 0.13, 12),
    "XTSP": ("p", "outp", "phi2d", "outn", "vdd", 72, 0.13, 12),
    "XMX1": ("n", "cmx", "o1a", "vss", "vss", 2, 0.25, 1),
    "XMX2": ("n", "cmx", "o1b", "vss", "vss", 2, 0.25, 1),
    "XMXC": ("n", "cmp", "ncas2", "cmx", "vss", 4, 0.15, 2),
    "XMPD": ("p", "cmp", "cmp", "vdd", "vdd", 6, 0.3, 1),
    "XMX3": ("n", "cmy", "o1a", "vss", "vss", 4, 0.25, 2),
    "XMX4": ("n", "cmy", "o1b", "vss", "vss", 4, 0.25, 2),
    "XMXD": ("n", "cmq", "ncas2", "cmy", "vss", 8, 0.15, 4),
    "XMPE": ("p", "cmq", "cmq", "vdd", "vdd", 12.7, 0.3, 2),
    "XMPQ": ("p", "ncm", "cmp", "vdd", "vdd", 9, 0.3, 2),
    "XMND": ("n", "ncm", "ncm", "vss", "vss", 20, 0.5, 2),
    "XMPC3": ("p", "ncas2", "pb", "vdd", "vdd", 4, 0.5, 1),
    "XMNC5": ("n", "ncas2", "ncas2", "n2m", "vss", 2, 0.15, 1),
    "XMNC6": ("n", "n2m", "ncas2", "vss", "vss", 0.5, 1.4, 1),
    "XMN5": ("n", "sa", "o1a", "vss", "vss", 64, 0.25, 32),
    "XMN6": ("n", "sb", "o1b", "vss", "vss", 64, 0.25, 32),
    "XMN5C": ("n", "outp", "ncas2", "sa", "vss", 64, 0.15, 32),
    "XMN6C": ("n", "outn", "ncas2", "sb", "vss", 64, 0.15, 32),
    "XMP7": ("p", "outp", "cmc", "vdd", "vdd", 96, 0.3, 16),
    "XMP8": ("p", "outn", "cmc", "vdd", "vdd", 96, 0.3, 16),
    "XT1PN": ("n", "ap", "phi2d", "outp", "vss", 16, 0.13, 4),
    "XT1PP": ("p", "ap", "phi2b", "outp", "vdd", 32, 0.13, 8),
    "XT1NN": ("n", "an", "phi2d", "outn", "vss", 16, 0.13, 4),
    "XT1NP": ("p", "an", "phi2b", "outn", "vdd", 32, 0.13, 8),
    "XT2PN": ("n", "ap", "phi1ed", "vcm", "vss", 16, 0.13, 4),
    "XT2PP": ("p", "ap", "phi1eb", "vcm", "vdd", 32, 0.13, 8),
    "XT2NN": ("n", "an", "phi1ed", "vcm", "vss", 16, 0.13, 4),
    "XT2NP": ("p", "an", "phi1eb", "vcm", "vdd", 32, 0.13, 8),
    "XT3PN": ("n", "bp", "phi2d", "cmc", "vss", 16, 0.13, 4),
    "XT3PP": ("p", "bp", "phi2b", "cmc", "vdd", 32, 0.13, 8),
    "XT3NN": ("n", "bn", "phi2d", "cmc", "vss", 16, 0.13, 4),
    "XT3NP": ("p", "bn", "phi2b", "cmc", "vdd", 32, 0.13, 8),
    "XT4PN": ("n", "bp", "phi1ed", "cmq", "vss", 16, 0.13, 4),
    "XT4PP": ("p", "bp", "phi1eb", "cmq", "vdd", 32, 0.13, 8),
    "XT4NN": ("n", "bn", "phi1ed", "cmq", "vss", 16, 0.13, 4),
    "XT4NP": ("p", "bn", "phi1eb", "cmq", "vdd", 32, 0.13, 8),
    "XT5N": ("n", "cmc", "phi1ed", "cmq", "vss", 18, 0.13, 4),
    "XT5P": ("p", "cmc", "phi1eb", "cmq", "vdd", 36, 0.13, 8),
    "XMPI1": ("p", "phi1ei", "phi1e", "vdd", "vdd", 2, 0.13, 1),
    "XMNI1": ("n", "phi1ei", "phi1e", "vss", "vss", 1, 0.13, 1),
    "XMPI3": ("p", "fastb", "fast", "vdd", "vdd", 1, 0.13, 1),
    "XMNI3": ("n", "fastb", "fast", "vss", "vss", 0.5, 0.13, 1),
    "XMPI2": ("p", "phi2i", "phi2", "vdd", "vdd", 2, 0.13, 1),
    "XMNI2": ("n", "phi2i", "phi2", "vss", "vss", 1, 0.13, 1),
    "XMPI4": ("p", "phi1ed", "phi1ei", "vdd", "vdd", 16, 0.13, 4),
    "XMNI4": ("n", "phi1ed", "phi1ei", "vss", "vss", 8, 0.13, 2),
    "XMPI5": ("p", "phi1eb", "phi1ed", "vdd", "vdd", 24, 0.13, 6),
    "XMNI5": ("n", "phi1eb", "phi1ed", "vss", "vss", 12, 0.13, 3),
    "XMPI6": ("p", "phi2d", "phi2i", "vdd", "vdd", 16, 0.13, 4),
    "XMNI6": ("n", "phi2d", "phi2i", "vss", "vss", 8, 0.13, 2),
    "XMPI7": ("p", "phi2b", "phi2d", "vdd", "vdd", 24, 0.13, 6),
    "XMNI7": ("n", "phi2b", "phi2d", "vss", "vss", 12, 0.13, 3),
    "XMZA": ("n", "za", "fast", "zsa", "vss", 80, 0.13, 16),
    "XMZB": ("n", "zb", "fast", "zsb", "vss", 80, 0.13, 16),
}

# Resistors: ends, w (um), l (um)
RESISTORS = {
    "XRR1": ("vdd", "xr1", 6, 14),
    "XRR2": ("xr1", "xr", 6, 42),
    "XRZA": ("o1a", "za", 2, 10),
    "XRZB": ("o1b", "zb", 2, 10),
    "XRZC": ("o1a", "zsa", 2, 3.1),
    "XRZD": ("o1b", "zsb", 2, 3.1),
}

# MIM capacitors: top plate, bottom plate, side (um), units
CAPACITORS = {
    "XCX": ("vdd", "xr", 12.9, 4),
    "XCV": ("vcmi", "vss", 12.9, 4),
    "XCQ": ("vdd", "cmq", 12.9, 1),
    "XCCA": ("za", "outp", 12.9, 10),
    "XCCB": ("zb", "outn", 12.9, 10),
    "XCSP": ("outp", "cmc", 14, 1),
    "XCSN": ("outn", "cmc", 14, 1),
    "XCRP": ("ap", "bp", 12, 1),
    "XCRN": ("an", "bn", 12, 1),
}

PORTS = ["vdd", "vss", "ibias", "fast", "phi1e", "phi2", "inp", "inn", "outp", "outn", "vcm", "vcmi"]
PROBED = ["tail", "fa", "fb", "o1a", "o1b", "cmc", "cmp", "cmq", "ncm", "ap", "an", "bp", "bn", "pb", "nb"]

# mirrored net pairs, whose columns are placed symmetrically
PAIRS = [("inp", "inn"), ("fa", "fb"), ("o1a", "o1b"), ("outp", "outn"), ("sa", "sb"), ("za", "zb"),
         ("ta", "tb"), ("ap", "an"), ("bp", "bn"), ("zsa", "zsb")]

# Layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}

CELL_GAP = 2.0
DROP_PITCH = 0.6
DROP_WIDTH = 0.2
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
COLUMN_PITCH = 1.2
COLUMN_WIDTH = 0.4
VIA = 0.19

# supply and tail wiring: track width and Metal5 column width (um)
WIDE = {"vdd": (1.0, 2.0), "vss": (1.0, 2.0), "tail": (1.0, 2.0)}


def dbu(value):
    return int(round(value * 1000))


def um(value):
    return value / 1000.0


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.index[layer]).insert(pya.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))

    def square(self, cell, layer, x, y, side):
        self.box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def pcell(self, name, parameters):
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise RuntimeError(f"PCell {name} not found in SG13_dev")
        return cell

    def rectangles(self, cell, layer):
        found = []
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return found
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon():
                box = shape.bbox().transformed(shapes.trans())
                found.append((um(box.left), um(box.bottom), um(box.right), um(box.top)))
            shapes.next()
        return found


class Block:
    """A placed cell with its terminals: net, drop x and the y where the drop starts, in cell coordinates."""

    def __init__(self, cell, terminals):
        self.cell = cell
        self.terminals = terminals
        box = cell.bbox()
        self.left, self.bottom, self.right, self.top = um(box.left), um(box.bottom), um(box.right), um(box.top)
        self.width = self.right - self.left


def number(value):
    return f"{value:.6g}"


def transistor(drawing, name, model, nets, width, length, fingers):
    drain, gate, source, bulk = nets
    layout = drawing.layout
    cell = layout.create_cell(name)
    device = drawing.pcell("nmos" if model == "n" else "pmos",
                           {"w": number(width) + "u", "l": number(length) + "u", "ng": str(fingers)})
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))

    finger_width = width / fingers
    strips = sorted((r for r in drawing.rectangles(device, "Metal1") if r[3] - r[1] > 0.5 * finger_width),
                    key=lambda r: r[0])
    strips = list(dict.fromkeys(strips))
    poly = sorted(r for r in drawing.rectangles(device, "GatPoly"))
    poly = list(dict.fromkeys(poly))
    if len(strips) != fingers + 1 or len(poly) != fingers:
        raise RuntimeError(f"{name}: {len(strips)} strips and {len(poly)} gates for {fingers} fingers")

    device_right = um(device.bbox().right)
    right = max(device_right, 4 * DROP_PITCH + 0.2)
    rail = 0.3

    # draw source and drain rails above the device
    drain_rail = (finger_width + 0.35, finger_width + 0.35 + rail)
    source_rail = (finger_width + 0.95, finger_width + 0.95 + rail)
    for index, strip in enumerate(strips):
        center = (strip[0] + strip[2]) / 2
        low, high = drain_rail if index % 2 else source_rail
        drawing.box(cell, "Metal1", strip[0], finger_width - 0.1, strip[2], high)
        drawing.box(cell, "Metal1", center - 0.105, low, center + 0.105, high)
        drawing.square(cell, "Via1", center, (low + high) / 2, VIA)
    for low, high in (drain_rail, source_rail):
        drawing.box(cell, "Metal2", 0, low, right, high)

    # strap and contact the gates below the device
    strap = (-0.65, -0.3)
    first, last = poly[0][0], poly[-1][2]
    strap_left = min(first, (first + poly[0][2]) / 2 - 0.18)
    strap_right = max(last, (poly[-1][0] + last) / 2 + 0.18)
    for finger in poly:
        drawing.box(cell, "GatPoly", finger[0], strap[0], finger[2], finger[1] + 0.01)
    drawing.box(cell, "GatPoly", strap_left, strap[0], strap_right, strap[1])
    gate_bar = (-0.62, -0.33)
    drawing.box(cell, "Metal1", strap_left, gate_bar[0], strap_right, gate_bar[1])
    contacts = []
    x = strap_left + 0.15
    while x + 0.15 <= strap_right + 1e-6:
        contacts.append(x)
        x += 0.4
    for x in contacts:
        drawing.square(cell, "Cont", x, sum(strap) / 2, 0.16)
    for x in contacts[::2] or contacts:
        drawing.square(cell, "Via1", x, sum(gate_bar) / 2, VIA)
    drawing.box(cell, "Metal2", 0, gate_bar[0], right, gate_bar[1])

    # tap the bulk below the gate
    if model == "n":
        tap = drawing.pcell("ptap1", {"w": number(right) + "u", "l": "0.78u"})
        tap_bottom = -1.95
        cell.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(0, dbu(tap_bottom))))
        tap_rail = (tap_bottom + 0.24, tap_bottom + 0.54)
    else:
        tap = drawing.pcell("ntap1", {"w": number(right) + "u", "l": "1u"})
        tap_bottom = -2.2
        cell.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(0, dbu(tap_bottom))))
        tap_rail = (tap_bottom + 0.35, tap_bottom + 0.65)
    tap_metal = drawing.rectangles(tap, "Metal1")[0]
    x = tap_metal[0] + 0.2
    while x + 0.2 <= tap_metal[2]:
        drawing.square(cell, "Via1", x, sum(tap_rail) / 2, VIA)
        x += 0.6
    drawing.box(cell, "Metal2", 0, tap_rail[0], right, tap_rail[1])
    if model == "p":
        drawing.box(cell, "NWell", -0.31, tap_bottom - 0.24, right + 0.31, finger_width + 0.31)

    # place drops, repeated along the cell on supply and tail terminals
    terminals = []
    period = 4 * DROP_PITCH
    for slot, (net, rail_span) in enumerate(((source, source_rail), (drain, drain_rail),
                                             (gate, gate_bar), (bulk, tap_rail))):
        x = 0.3 + slot * DROP_PITCH
        while True:
            terminals.append((net, x, sum(rail_span) / 2, True))
            x += period
            if net not in WIDE or x > right - 0.2:
                break
    return Block(cell, terminals)


def resistor(drawing, name, nets, width, length):
    cell = drawing.layout.create_cell(name)
    body = drawing.pcell("rppd", {"w": number(width) + "u", "l": number(length) + "u", "b": "0"})
    cell.insert(pya.CellInstArray(body.cell_index(), pya.Trans()))
    right = width + 2 * DROP_PITCH + 0.3
    terminals = []
    for slot, (net, span) in enumerate(((nets[0], (-0.43, -0.13)), (nets[1], (length + 0.13, length + 0.43)))):
        drawing.box(cell, "Metal2", 0.02, span[0], right, span[1])
        x = width / 2
        while x < width - 0.1:
            drawing.square(cell, "Via1", x, sum(span) / 2, VIA)
            x += 0.5
        terminals.append((net, width + 0.5 + slot * DROP_PITCH, sum(span) / 2, True))
    return Block(cell, terminals)


def capacitor(drawing, name, nets, side, units):
    """Units in a grid on one merged Metal5 plate, top plates joined on TopMetal1."""
    top_net, bottom_net = nets
    cell = drawing.layout.create_cell(name)
    unit = drawing.pcell("cmim", {"w": number(side) + "u", "l": number(side) + "u"})
    columns = 1 if units == 1 else 2
    rows = (units + columns - 1) // columns
    if columns * rows != units:
        raise RuntimeError(f"{name}: {units} units do not fill {columns} columns")
    pitch = side + 1.8
    for column in range(columns):
        for row in range(rows):
            cell.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(dbu(column * pitch), dbu(row * pitch))))

    # extend the bottom plate below the units for its vias
    extent_x = (columns - 1) * pitch + side
    extent_y = (rows - 1) * pitch + side
    drawing.box(cell, "Metal5", -0.6, -3.0, extent_x + 0.6, extent_y + 0.6)

    # join the top plates over the gaps
    for column in range(columns):
        for row in range(rows):
            x, y = column * pitch, row * pitch
            if column + 1 < columns:
                drawing.box(cell, "TopMetal1", x + side - 0.65, y + side / 2 - 1, x + pitch + 0.65, y + side / 2 + 1)
            if row + 1 < rows:
                drawing.box(cell, "TopMetal1", x + side / 2 - 1, y + side - 0.65, x + side / 2 + 1, y + pitch + 0.65)

    # bring the top plate out below the plate to a Metal5 island
    exit_x = extent_x - 1.6
    drawing.box(cell, "TopMetal1", exit_x - 1, -7.0, exit_x + 1, 0.65)
    drawing.square(cell, "TopVia1", exit_x, -6.0, 0.42)
    drawing.square(cell, "Metal5", exit_x, -6.0, 1.2)
    bottom_x = 0.6
    terminals = []
    for net, x, y in ((top_net, exit_x, -6.0), (bottom_net, bottom_x, -2.2)):
        drawing.square(cell, "Via4", x, y, VIA)
        drawing.box(cell, "Metal4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        drawing.square(cell, "Via3", x, y, VIA)
        drawing.box(cell, "Metal3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        terminals.append((net, x, y, False))
    return Block(cell, terminals)


def dummy(drawing, name, model, net, width, length, fingers):
    return transistor(drawing, name, model, (net, net, net, net), width, length, fingers)


class Floorplan:
    def __init__(self):
        self.drawing = Drawing()
        self.top = self.drawing.layout.create_cell("amplifier")
        self.rows = []
        self.names = set()

    def part(self, name, index, count):
        """A slice of count fingers of a transistor, as its own PCell."""
        model, drain, gate, source, bulk, width, length, fingers = TRANSISTORS[name]
        self.names.add(name)
        return transistor(self.drawing, f"{name}_{index}", model, (drain, gate, source, bulk),
                          width * count / fingers, length, count)

    def device(self, name):
        return self.part(name, 1, TRANSISTORS[name][7])

    def resistor(self, name, index=1, parts=1):
        """One of parts equal segments in series; the inner joints get their own nets."""
        first, second, width, length = RESISTORS[name]
        self.names.add(name)
        ends = (first if index == 1 else f"{name.lower()}_{index - 1}",
                second if index == parts else f"{name.lower()}_{index}")
        return resistor(self.drawing, f"{name}_{index}", ends, width, length / parts)

    def capacitor(self, name):
        self.names.add(name)
        return capacitor(self.drawing, name, CAPACITORS[name][:2], *CAPACITORS[name][2:])

    def row(self, left, middle=(), right=()):
        """Left blocks, middle blocks, then right blocks mirrored, centred on x = 0."""
        items = [(block, False) for block in left] + [(block, False) for block in middle]
        items += [(block, True) for block in right]
        self.rows.append(items)


def halves(plan, a, b):
    """Two devices split in halves as A B | B A.

    An odd finger count puts the extra finger in the left half of both devices, because wider
    fingers than the mirror reference's would change the mirror ratio.
    """
    fingers = TRANSISTORS[a][7]
    if TRANSISTORS[b][7] != fingers:
        raise RuntimeError(f"{a} and {b} differ in fingers")
    left, right = (fingers + 1) // 2, fingers // 2
    return [plan.part(a, 1, left), plan.part(b, 1, left)], [plan.part(b, 2, right), plan.part(a, 2, right)]


def mirrored(plan, pairs):
    left = [plan.device(a) for a, _ in pairs]
    right = [plan.device(b) for _, b in reversed(pairs)]
    return left, right


def build():
    plan = Floorplan()
    draw = plan.drawing

    # place bias, replica and clock buffers
    plan.row([plan.device(name) for name in ("XMN0", "XMNL1", "XMNL2", "XMNS1", "XMNB", "XMNC1", "XMNC2", "XMNPC",
                                              "XMNC5", "XMNC6", "XMND", "XMXC", "XMXD", "XMNR1")])
    plan.row([plan.device(name) for name in ("XMNI1", "XMNI4", "XMNI5", "XMNI3", "XMNI2", "XMNI6", "XMNI7")])

    # place the fold sinks
    outer_left, outer_right = halves(plan, "XMN1B", "XMN2B")
    inner_left, inner_right = halves(plan, "XMN1A", "XMN2A")
    plan.row(outer_left + inner_left, right=inner_right + outer_right)

    # place cascodes and common-mode sense
    left, right = halves(plan, "XMN3", "XMN4")
    plan.row([plan.device("XMZA"), plan.device("XMX3"), plan.device("XMX1")] + left,
             right=right + [plan.device("XMX2"), plan.device("XMX4"), plan.device("XMZB")])

    # place the second stage
    cascode_left, cascode_right = halves(plan, "XMN5C", "XMN6C")
    driver_left, driver_right = halves(plan, "XMN5", "XMN6")
    plan.row(cascode_left + driver_left, right=driver_right + cascode_right)

    # place n switches
    left, right = mirrored(plan, [("XT1PN", "XT1NN"), ("XT2PN", "XT2NN"), ("XT3PN", "XT3NN"), ("XT4PN", "XT4NN")])
    plan.row(left, [plan.device("XTON"), plan.device("XTSN"), plan.device("XT5N")], right)

    # place p switches
    left, right = mirrored(plan, [("XT1PP", "XT1NP"), ("XT2PP", "XT2NP"), ("XT3PP", "XT3NP"), ("XT4PP", "XT4NP")])
    plan.row(left, [plan.device("XTOP"), plan.device("XTSP"), plan.device("XT5P")], right)

    # place second-stage loads
    left, right = halves(plan, "XMP7", "XMP8")
    plan.row(left, right=right)

    # place first-stage sources, cascodes and tail
    source_left, source_right = halves(plan, "XMP3", "XMP4")
    cascode_left, cascode_right = halves(plan, "XMP5", "XMP6")
    tail = TRANSISTORS["XMPT"][7] // 2
    plan.row(cascode_left + source_left + [plan.part("XMPT", 1, tail)],
             right=[plan.part("XMPT", 2, tail)] + source_right + cascode_right)

    # place the input pair as A B B A groups with a dummy at each end
    _, _, _, _, _, width, length, fingers = TRANSISTORS["XMP1"]
    units = fingers // 2
    pattern = "ABBA" * (units // 2)
    count = {"A": 0, "B": 0}
    pair = []
    for letter in pattern:
        count[letter] += 1
        pair.append(plan.part("XMP1" if letter == "A" else "XMP2", count[letter], 2))
    edge = [dummy(draw, f"XDP{index}", "p", "tail", width / units, length, 2) for index in (1, 2)]
    plan.row([edge[0]] + pair[:len(pair) // 2], right=pair[len(pair) // 2:] + [edge[1]])

    # place bias and common-mode p devices, clock buffers
    plan.row([plan.device(name) for name in ("XMP0", "XMPN", "XMPC", "XMPC1", "XMPC2", "XMPC3", "XMPD", "XMPE", "XMPQ",
                                              "XMPS", "XMPR")])
    plan.row([plan.device(name) for name in ("XMPI1", "XMPI4", "XMPI5", "XMPI3", "XMPI2", "XMPI6", "XMPI7")])

    # place resistors
    plan.row([plan.resistor("XRZC"), plan.resistor("XRZA")] + [plan.resistor("XRR1")]
             + [plan.resistor("XRR2", index, 3) for index in (1, 2, 3)],
             right=[plan.resistor("XRZB"), plan.resistor("XRZD")])

    # place capacitors
    plan.row([plan.capacitor("XCCA"), plan.capacitor("XCSP"), plan.capacitor("XCRP")],
             [plan.capacitor("XCX"), plan.capacitor("XCV"), plan.capacitor("XCQ")],
             [plan.capacitor("XCRN"), plan.capacitor("XCSN"), plan.capacitor("XCCB")])

    missing = (set(TRANSISTORS) | set(RESISTORS) | set(CAPACITORS)) - plan.names
    if missing:
        raise RuntimeError(f"devices not placed: {' '.join(sorted(missing))}")
    route(plan)
    return plan


def route(plan):
    draw = plan.drawing
    top = plan.top

    # place rows bottom to top, each above its own channel
    drops = []
    channels = []
    y = 0.0
    for items in plan.rows:
        channel_bottom = y
        tracks = track_count_estimate(items)
        y += tracks * TRACK_PITCH + 2.0
        row_bottom = y - min(block.bottom for block, _ in items)
        total = sum(block.width for block, _ in items) + CELL_GAP * (len(items) - 1)
        x = -total / 2
        row_drops = []
        for block, flip in items:
            if flip:
                trans = pya.Trans(pya.Trans.M90, dbu(x + block.right), dbu(row_bottom))
                origin = x + block.right
            else:
                trans = pya.Trans(dbu(x - block.left), dbu(row_bottom))
                origin = x - block.left
            top.insert(pya.CellInstArray(block.cell.cell_index(), trans))
            for net, drop_x, drop_y, needs_via in block.terminals:
                absolute = origin - drop_x if flip else origin + drop_x
                row_drops.append((net, absolute, row_bottom + drop_y, needs_via))
            x += block.width + CELL_GAP
        channels.append({"bottom": channel_bottom, "top": y - 1.0, "drops": row_drops})
        y = row_bottom + max(block.top for block, _ in items) + 1.0

    # give nets reached from more than one channel a Metal5 column
    used = {}
    for index, channel in enumerate(channels):
        for net, x, _, _ in channel["drops"]:
            used.setdefault(net, set()).add(index)
    spread = {net for net, where in used.items() if len(where) > 1}
    columns = place_columns(channels, spread)

    # pack tracks, one per net in each channel
    labelled = {}
    for index, channel in enumerate(channels):
        spans = {}
        for net, x, _, _ in channel["drops"]:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in list(spans):
            if net in columns:
                low, high = spans[net]
                half = WIDE[net][1] / 2 if net in WIDE else 0
                spans[net] = (min(low, columns[net] - half), max(high, columns[net] + half))
        levels = pack(spans)
        needed = max(levels.values(), default=-1) + 1.5
        if needed * TRACK_PITCH + 1.0 > channel["top"] - channel["bottom"]:
            raise RuntimeError(f"channel {index} needs {needed} tracks")
        track_y = {}
        for net, level in levels.items():
            y = channel["top"] - 0.5 - level * TRACK_PITCH
            track_y[net] = y
            width = WIDE[net][0] if net in WIDE else TRACK_WIDTH
            low, high = spans[net]
            draw.box(top, "Metal4", low - 0.25, y - width / 2, high + 0.25, y + width / 2)
            if net in columns:
                via_array(draw, top, "Via4", columns[net], y, WIDE[net] if net in WIDE else (TRACK_WIDTH, COLUMN_WIDTH))
            if net not in labelled:
                labelled[net] = (low, y)
        for net, x, start, needs_via in channel["drops"]:
            y = track_y[net]
            draw.box(top, "Metal3", x - DROP_WIDTH / 2, y - 0.15, x + DROP_WIDTH / 2, start + 0.15)
            if needs_via:
                draw.square(top, "Via2", x, start, VIA)
            draw.square(top, "Via3", x, y, VIA)
        channel["tracks"] = track_y

    for net, x in columns.items():
        heights = [channel["tracks"][net] for channel in channels if net in channel["tracks"]]
        width = WIDE[net][1] if net in WIDE else COLUMN_WIDTH
        overhang = WIDE[net][0] / 2 if net in WIDE else 0.25
        draw.box(top, "Metal5", x - width / 2, min(heights) - overhang, x + width / 2, max(heights) + overhang)

    # label ports and probed nets on their tracks
    for net in PORTS + PROBED:
        if net not in labelled:
            raise RuntimeError(f"net {net} has no track to label")
        x, y = labelled[net]
        draw.box(top, "Metal4.pin", x - 0.1, y - 0.1, x + 0.3, y + 0.1)
        top.shapes(draw.index["Metal4.text"]).insert(pya.Text(net, pya.Trans(dbu(x + 0.1), dbu(y))))


def via_array(draw, cell, layer, x, y, size):
    """Vias at 0.5 um pitch where a track of the given height meets a column of the given width."""
    height, width = size
    rows = max(1, int((height - 0.2) / 0.5) + 1)
    columns = max(1, int((width - 0.2) / 0.5) + 1)
    for row in range(rows):
        for column in range(columns):
            draw.square(cell, layer, x + (column - (columns - 1) / 2) * 0.5, y + (row - (rows - 1) / 2) * 0.5, VIA)


def track_count_estimate(items):
    nets = {terminal[0] for block, _ in items for terminal in block.terminals}
    return len(nets) + len(nets & set(WIDE)) + 2


def pack(spans):
    """Left-edge packing of net spans onto shared track levels; a wide net takes two levels alone."""
    levels = {}
    ends = []
    for net in sorted(set(spans) & set(WIDE)):
        levels[net] = len(ends) + 0.5
        ends += [float("inf"), float("inf")]
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        if net in WIDE:
            continue
        for level, end in enumerate(ends):
            if low > end + 1.0:
                ends[level] = high
                levels[net] = level
                break
        else:
            levels[net] = len(ends)
            ends.append(high)
    return levels


def place_columns(channels, nets):
    """One Metal5 column per net near the mean of its drops, mirrored for differential pairs."""
    sums = {}
    for channel in channels:
        for net, x, _, _ in channel["drops"]:
            if net in nets:
                total, count = sums.get(net, (0.0, 0))
                sums[net] = (total + x, count + 1)
    wanted = {net: total / count for net, (total, count) in sums.items()}
    taken = {}
    columns = {}

    def reach(net):
        return 2 * COLUMN_PITCH if net in WIDE else COLUMN_PITCH

    def free(slot, net):
        return all(abs(slot - other) >= max(reach(net), reach(owner)) - 1e-6 for other, owner in taken.items())

    def nearest(x, net, partner=None):
        step = 0
        while True:
            for slot in (x + step * COLUMN_PITCH, x - step * COLUMN_PITCH):
                if free(slot, net) and (partner is None or (free(-slot, partner) and abs(slot) >= COLUMN_PITCH)):
                    return slot
            step += 1

    for a, b in PAIRS:
        if a in wanted and b in wanted:
            x = round(min(wanted[a], -wanted[b], key=abs) / COLUMN_PITCH) * COLUMN_PITCH
            slot = nearest(x, a, partner=b)
            columns[a], columns[b] = slot, -slot
            taken[slot] = a
            taken[-slot] = b
    for net in sorted(wanted, key=lambda name: (name not in WIDE, wanted[name])):
        if net not in columns:
            slot = nearest(round(wanted[net] / COLUMN_PITCH) * COLUMN_PITCH, net)
            columns[net] = slot
            taken[slot] = net
    return columns


def main():
    plan = build()
    folder = os.path.dirname(OUTPUT)
    if folder:
        os.makedirs(folder, exist_ok=True)
    plan.drawing.layout.write(OUTPUT)
    box = plan.top.bbox()
    print(f"wrote {OUTPUT}: {um(box.width()):.1f} x {um(box.height()):.1f} um")


main()
