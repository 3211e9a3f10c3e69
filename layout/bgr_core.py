"""Drawn Kuijk core bgr_kuijk: the kit's PCells placed in rows, wired over routing channels.

Every device row has a routing channel above it. Source and drain stubs (Metal2) rise into the
channel above their row and gate stubs drop into the channel below, each onto a Metal3 track of
its net. A net with tracks in more than one place is joined by a Metal4 spine left of the rows.
Run with $PYTHON_EXE from the project's root; it writes build/layout/bgr_kuijk.gds.
"""
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path += [KIT + "/libs.tech/klayout/python", KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = "build/layout/bgr_kuijk.gds"
TOP = "bgr_kuijk"

# layer map of the kit (sg13g2.map)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

PORTS = ["VDD", "VSS", "EN", "IBIAS", "AMP", "PG", "STAGE1", "ISENSE", "IPTAT_O", "VBE2", "VBE3", "VPTAT", "PTEST_H", "PTEST_HB"]

# routing grid, um
WIRE = 0.3
PAD = 0.4
VIA = 0.19
TRACK_PITCH = 0.8
SPINE_PITCH = 0.9
GAP = 1.5              # between devices in a row
CHANNEL_MARGIN = 1.2   # from a row to its first track
TIE_HEIGHT = 0.4       # substrate tie strip in every channel


WELL_NETS = {}


class Terminal:
    def __init__(self, net, x, y, side, level=1):
        self.net, self.x, self.y, self.side, self.level = net, x, y, side, level


class Device:
    """A placed cell with its terminals, in the cell's own coordinates until placed."""

    def __init__(self, cell, box, terminals, extra=None, well=False, dy=0.0):
        self.cell, self.box, self.terminals, self.extra, self.well, self.dy = cell, box, terminals, extra or [], well, dy
        self.x = self.y = 0.0


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.cells = {}
        library = db.Layout()
        library.read(KIT + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
        npn = self.layout.create_cell("npn13G2")
        npn.copy_tree(library.cell("npn13G2"))
        self.cells["npn13G2"] = npn

    def box(self, layer, x0, y0, x1, y1, cell=None):
        (cell or self.top).shapes(self.index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size, cell=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def pcell(self, name, params):
        # one instance of each size only, since the kit's PCells are made one at a time
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def via(self, level, x, y):
        """Via from metal level to level + 1 with its pads."""
        names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        self.square(names[level - 1], x, y, PAD)
        self.square(["Via1", "Via2", "Via3", "Via4"][level - 1], x, y, VIA)
        self.square(names[level], x, y, PAD)


# devices

def mos(drawing, kind, w, l, ng, drain, gate, source):
    """A pmosHV or nmosHV with its gate brought to a contact below the channel."""
    cell = drawing.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    finger = w / ng
    strips = [0.07 + i * (l + 0.38) for i in range(ng + 1)]
    terminals = []
    extra = []
    for i, x in enumerate(strips):
        net = source if i % 2 == 0 else drain
        xc = x + 0.08
        extra.append(("Metal1", xc - 0.08, finger, xc + 0.08, finger + 0.5))
        terminals.append(Terminal(net, xc, finger + 0.5, "up"))
    gates = [(0.34 + i * (l + 0.38), 0.34 + i * (l + 0.38) + l) for i in range(ng)]
    for x0, x1 in gates:
        extra.append(("GatPoly", x0, -0.45, x1, -0.18))
    middle = gates[ng // 2]
    xg = (middle[0] + middle[1]) / 2
    extra.append(("GatPoly", gates[0][0], -0.9, gates[-1][1], -0.45))
    extra.append(("GatPoly", xg - 0.2, -0.9, xg + 0.2, -0.45))
    extra.append(("Cont", xg - 0.08, -0.68, xg + 0.08, -0.52))
    terminals.append(Terminal(gate, xg, -0.6, "down"))
    width = strips[-1] + 0.23
    # PMOS leave room above for the well tie strip
    top = finger + (3.2 if kind == "pmosHV" else 0.8)
    return Device(cell, (-0.7, -1.0, width + 0.7, top), terminals, extra, well=(kind == "pmosHV"))


def rppd(drawing, top, bottom, width=1.0):
    cell = drawing.pcell("rppd", {"w": f"{width}u", "l": "10u", "b": 0})
    terminals = [Terminal(top, width / 2, 10.28, "up"), Terminal(bottom, width / 2, -0.28, "down")]
    return Device(cell, (-0.3, -0.7, 1.3, 10.7), terminals)


def well_tie(drawing, devices, net="VDD"):
    """ntap1 strip along the top of a placed PMOS row, above the drain and source pads."""
    right = max(d.x + d.box[2] for d in devices)
    height = max(d.box[3] for d in devices)
    length = round(right + 1.0, 1)
    cell = drawing.pcell("ntap1", {"w": f"{length}u", "l": "1u"})
    dy = height - 2.2
    tie = Device(cell, (-1.0, dy - 0.8, length + 1.0, dy + 1.8), [Terminal(net, 0.3, dy + 0.5, "up")], well=True, dy=dy)
    tie.x = -2.0
    return tie


def mim(drawing, top_plate, bottom_plate, size):
    """cap_cmim with both plates brought down to Metal2 pads below it."""
    cell = drawing.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"})
    extra = [("TopMetal1", 2.0, -6.0, 6.0, 1.0), ("Metal5", 2.5, -5.5, 5.5, -2.5), ("TopVia1", 3.79, -4.21, 4.21, -3.79),
             ("Metal5", 10.0, -3.0, 12.0, 0.0)]
    terminals = [Terminal(top_plate, 4.0, -4.0, "down", level=5), Terminal(bottom_plate, 11.0, -2.0, "down", level=5)]
    return Device(cell, (-0.8, -7.0, size + 0.8, size + 0.8), terminals, extra)


# npn array

NPN_PITCH_X, NPN_PITCH_Y = 8.0, 8.5
NPN_PATTERN = [
    "D QB Q2 QB Q3 QB QB",
    "QB Q3 QB QA QB Q2 QB",
    "QB Q2 QB QA QB Q3 QB",
    "QB QB Q3 QB Q2 QB D",
]
NPN_NETS = {"QA": "A", "QB": "C", "Q2": "VBE2", "Q3": "VBE3"}


def npn_array(drawing):
    """Common-centroid units inside a ring of dummies, all in one cell, with tie strips between rows."""
    cell = drawing.layout.create_cell("npn_array")
    inner = [row.split() for row in NPN_PATTERN]
    rows, columns = len(inner) + 2, len(inner[0]) + 2
    grid = [["D"] * columns for _ in range(rows)]
    for r, row in enumerate(inner):
        for c, name in enumerate(row):
            grid[rows - 2 - r][c + 1] = name
    terminals = []
    dummies = 0
    half = rows // 2
    for r in range(rows):
        for c in range(columns):
            x, y = 4.0 + c * NPN_PITCH_X, 4.0 + r * NPN_PITCH_Y
            cell.insert(db.DCellInstArray(drawing.cells["npn13G2"].cell_index(), db.DTrans(x, y)))
            name = grid[r][c]
            if name == "D":
                dummies += 1
                offset = -1.4
                drawing.box("Metal1", x - 0.35, y - 0.15, x + offset, y + 0.15, cell)
            else:
                offset = 1.4 if r in (1, rows - 2) else 2.1
                side = "down" if r < half else "up"
                terminals.append(Terminal(NPN_NETS[name], x + offset, y, side))
                drawing.square("Via1", x + offset, y, VIA, cell)
                drawing.square("Metal2", x + offset, y, PAD, cell)
            # collector to base strap
            drawing.box("Metal1", x - 0.9, y + 1.01, x + offset, y + 1.25, cell)
            drawing.box("Metal1", x - 0.9, y - 1.26, x + offset, y - 1.02, cell)
            drawing.box("Metal1", x + offset - 0.15, y - 1.26, x + offset + 0.15, y + 1.25, cell)
            # emitter onto the row's VSS line
            drawing.square("Via2", x, y, VIA, cell)
    width, height = columns * NPN_PITCH_X, rows * NPN_PITCH_Y
    vss_lines = [4.0 + r * NPN_PITCH_Y for r in range(rows)]
    ties = [4.0 + r * NPN_PITCH_Y + 4.275 for r in range(-1, rows)]
    return Device(cell, (0.0, -1.0, width, height + 0.5), terminals), vss_lines, ties, dummies


# rows

def core_rows(drawing):
    rows = []

    # core resistors, R2A and R2B interleaved, then R1 and R_T interleaved, end dummies
    units = [rppd(drawing, "VSS", "VSS")]
    for k in range(19):
        for name, far in (("RA", "A"), ("RB", "B")):
            a = "TOP" if k == 0 else f"{name}{k}"
            b = far if k == 18 else f"{name}{k + 1}"
            units.append(rppd(drawing, a, b) if k % 2 == 0 else rppd(drawing, b, a))
    units.append(rppd(drawing, "VSS", "VSS"))
    units.append(rppd(drawing, "VSS", "VSS"))
    for k in range(5):
        for name, first, last in (("R1U", "B", "C"), ("RTU", "VPTAT", "VSS")):
            a = first if k == 0 else f"{name}{k}"
            b = last if k == 4 else f"{name}{k + 1}"
            units.append(rppd(drawing, a, b) if k % 2 == 0 else rppd(drawing, b, a))
    units.append(rppd(drawing, "VSS", "VSS"))
    rows.append(("resistors", units, 0.6))

    # core NMOS: cascode bias, test gate, enable inverter, power-down switch and pulls, test leg enable
    rows.append(("core nmos", [
        mos(drawing, "nmosHV", 2, 10, 1, "VCASC", "VCASC", "VSS"),
        mos(drawing, "nmosHV", 2, 0.6, 1, "VCP", "EN", "VCASC"),
        mos(drawing, "nmosHV", 1, 0.6, 1, "VCASC", "ENB", "VSS"),
        mos(drawing, "nmosHV", 1, 0.6, 1, "PG", "PTEST_H", "PGT"),
        mos(drawing, "nmosHV", 1, 0.6, 1, "ENB", "EN", "VSS"),
        mos(drawing, "nmosHV", 1, 0.6, 1, "C0A", "ENB", "VSS"),
        mos(drawing, "nmosHV", 1, 0.6, 1, "CO", "ENB", "VSS"),
        mos(drawing, "nmosHV", 1, 0.6, 1, "CT", "TONB", "VSS"),
        mos(drawing, "nmosHV", 1, 0.6, 1, "C0B", "ENB", "VSS"),
        mos(drawing, "nmosHV", 1, 0.6, 1, "PTEST_H", "EN", "TON"),
        mos(drawing, "nmosHV", 1, 0.6, 1, "TON", "ENB", "VSS"),
        mos(drawing, "nmosHV", 1, 0.6, 1, "TONB", "TON", "VSS"),
    ], GAP))

    # mirror units interdigitated with end dummies, then the small PMOS
    rows.append(("mirror", [
        mos(drawing, "pmosHV", 10, 5, 1, "VDD", "VDD", "VDD"),
        mos(drawing, "pmosHV", 10, 5, 1, "S0A", "PG", "VDD"),
        mos(drawing, "pmosHV", 10, 5, 1, "SO", "PG", "VDD"),
        mos(drawing, "pmosHV", 10, 5, 1, "ST", "PGT", "VDD"),
        mos(drawing, "pmosHV", 10, 5, 1, "S0B", "PG", "VDD"),
        mos(drawing, "pmosHV", 10, 5, 1, "VDD", "VDD", "VDD"),
        mos(drawing, "pmosHV", 2.5, 5, 1, "SS", "PG", "VDD"),
        mos(drawing, "pmosHV", 2, 8, 1, "VCP", "IBIAS", "VDD"),
        mos(drawing, "pmosHV", 1, 0.4, 1, "PG", "EN", "VDD"),
        mos(drawing, "pmosHV", 1, 0.4, 1, "IBIAS", "EN", "VDD"),
        mos(drawing, "pmosHV", 1, 0.4, 1, "VCP", "EN", "VDD"),
        mos(drawing, "pmosHV", 1, 0.4, 1, "ENB", "EN", "VDD"),
        mos(drawing, "pmosHV", 1, 0.4, 1, "PGT", "PTEST_H", "VDD"),
        mos(drawing, "pmosHV", 1, 0.4, 1, "PG", "PTEST_HB", "PGT"),
        mos(drawing, "pmosHV", 1, 0.4, 1, "PTEST_H", "ENB", "TON"),
        mos(drawing, "pmosHV", 1, 0.4, 1, "TONB", "TON", "VDD"),
    ], GAP))

    # leg switches in the mirror's order, then the drains' pull-ups
    rows.append(("leg switches", [
        mos(drawing, "pmosHV", 4, 0.4, 1, "S0A", "ENB", "C0A"),
        mos(drawing, "pmosHV", 4, 0.4, 1, "SO", "ENB", "CO"),
        mos(drawing, "pmosHV", 4, 0.4, 1, "ST", "TONB", "CT"),
        mos(drawing, "pmosHV", 4, 0.4, 1, "S0B", "ENB", "C0B"),
        mos(drawing, "pmosHV", 4, 0.4, 1, "SS", "ENB", "ISENSE"),
        mos(drawing, "pmosHV", 1, 0.4, 1, "S0A", "EN", "VDD"),
        mos(drawing, "pmosHV", 1, 0.4, 1, "SO", "EN", "VDD"),
        mos(drawing, "pmosHV", 1, 0.4, 1, "ST", "TON", "VDD"),
        mos(drawing, "pmosHV", 1, 0.4, 1, "S0B", "EN", "VDD"),
        mos(drawing, "pmosHV", 1, 0.4, 1, "SS", "EN", "VDD"),
    ], GAP))

    # cascodes in the same order as their mirror units
    rows.append(("cascodes", [
        mos(drawing, "pmosHV", 10, 1, 1, "VDD", "VDD", "VDD"),
        mos(drawing, "pmosHV", 10, 1, 1, "TOP", "VCASC", "C0A"),
        mos(drawing, "pmosHV", 10, 1, 1, "IPTAT_O", "VCASC", "CO"),
        mos(drawing, "pmosHV", 10, 1, 1, "VPTAT", "VCASC", "CT"),
        mos(drawing, "pmosHV", 10, 1, 1, "TOP", "VCASC", "C0B"),
        mos(drawing, "pmosHV", 10, 1, 1, "VDD", "VDD", "VDD"),
    ], GAP))
    return rows


RZ_UNITS = 45
RZ_UNIT_L = 20


def opamp_rows(drawing, prefix="XAMP_", inp="B", inn="A", out="AMP"):
    """bgr_opamp as instanced in bgr_kuijk: folded cascode and PMOS common-source stage."""
    def n(net):
        return {"VDD": "VDD", "VSS": "VSS", "INP": inp, "INN": inn, "OUT": out, "IBIAS": "IBIAS", "STAGE1": "STAGE1"}.get(net, prefix + net)

    def nmos(w, l, drain, gate, source="VSS"):
        return mos(drawing, "nmosHV", w, l, 1, n(drain), n(gate), n(source))

    def pmos(w, l, drain, gate, source="VDD", ng=1):
        return mos(drawing, "pmosHV", w, l, ng, n(drain), n(gate), n(source))

    rows = []
    # NMOS bias, folding sinks interleaved, cascode bias and output sink
    rows.append(("opamp sinks", [
        nmos(3, 60, "VBN", "VBN"), nmos(3, 60, "D1", "VBN"), nmos(3, 60, "D2", "VBN"), nmos(3, 60, "D1", "VBN"),
        nmos(3, 60, "D2", "VBN"), nmos(3, 60, "D1", "VBN"), nmos(3, 60, "D2", "VBN"), nmos(3, 60, "VBN", "VBN"),
    ], GAP))
    rows.append(("opamp nmos", [
        nmos(2, 40, "K3", "VBN"), nmos(2, 40, "K4", "VBN"), nmos(1.2, 40, "VCN", "VCN"),
        nmos(10, 2, "K1", "VCN", "D1"), nmos(10, 2, "K2", "VCN", "D2"),
        nmos(1, 0.6, "QB", "Q"), nmos(1, 0.6, "TAIL", "QB"),
    ], GAP))
    rows.append(("opamp switches", [
        nmos(2, 0.6, "TS", "Q", "TAIL"), nmos(1, 0.6, "VBN", "Q", "PN"), nmos(1, 0.6, "VCN", "Q", "PC"),
        nmos(0.3, 20, "K1", "QB"), nmos(0.3, 20, "K2", "QB"), nmos(0.3, 20, "K3", "QB"), nmos(0.3, 20, "K4", "QB"),
    ], GAP))
    rows.append(("opamp clamp", [
        nmos(0.3, 100, "Q", "G", "Q1"), nmos(0.3, 100, "Q1", "G", "Q2"),
    ], GAP))
    rows.append(("opamp clamp", [
        nmos(0.3, 100, "Q2", "G", "Q3"), nmos(0.3, 100, "Q3", "G", "VSS"),
    ], GAP))
    rows.append(("opamp clamp", [nmos(0.3, 100, "G", "G")], GAP))
    rows.append(("opamp pmos", [
        pmos(4, 8, "IBIAS", "IBIAS"), pmos(4, 8, "TS", "IBIAS"), pmos(2, 8, "PN", "IBIAS"), pmos(1, 8, "PC", "IBIAS"),
        pmos(1.6, 12, "VCP", "VCP"), pmos(1, 4, "Q", "IBIAS"), pmos(1, 1, "G", "G"), pmos(1, 0.4, "QB", "Q"),
        pmos(4, 4, "OUT", "STAGE1"),
    ], GAP))
    rows.append(("opamp pmos switches", [
        pmos(1, 0.4, "STAGE1", "Q"), pmos(0.3, 20, "X1", "Q"), pmos(0.3, 20, "TS", "Q"), pmos(0.3, 20, "PN", "Q"),
        pmos(0.3, 20, "PC", "Q"), pmos(1, 0.4, "K1", "QB", "X1"), pmos(1, 0.4, "K2", "QB", "STAGE1"),
        pmos(1, 0.4, "K3", "QB", "VCP"), pmos(1, 0.4, "K4", "QB", "OUT"),
    ], GAP))
    rows.append(("opamp load", [
        pmos(16, 16, "L1", "X1"), pmos(10, 2, "X1", "VCP", "L1"), pmos(10, 2, "STAGE1", "VCP", "L2"), pmos(16, 16, "L2", "X1"),
    ], GAP))

    # input pair as a cross-coupled quad in a well on TAIL, dummies at the row ends
    def half(drain, gate):
        return mos(drawing, "pmosHV", 200, 2, 20, n(drain), n(gate), n("TAIL"))

    def dummy():
        return mos(drawing, "pmosHV", 10, 2, 1, n("TAIL"), n("TAIL"), n("TAIL"))
    for first, second in ((("D1", "INN"), ("D2", "INP")), (("D2", "INP"), ("D1", "INN"))):
        devices = [dummy(), half(*first), half(*second), dummy()]
        WELL_NETS[id(devices)] = n("TAIL")
        rows.append(("pair", devices, GAP))

    # zero resistor as RZ_UNITS units of 20 um in series, with end dummies. Twice as many 10 um
    # units made the drawn core's source stepping at ss_cold several times slower.
    def rz_unit(top, bottom):
        cell = drawing.pcell("rppd", {"w": "0.5u", "l": f"{RZ_UNIT_L}u", "b": 0})
        terminals = [Terminal(top, 0.25, RZ_UNIT_L + 0.28, "up"), Terminal(bottom, 0.25, -0.28, "down")]
        return Device(cell, (-0.3, -0.7, 1.3, RZ_UNIT_L + 0.7), terminals)

    units = [rz_unit("VSS", "VSS")]
    for k in range(RZ_UNITS):
        a = n("OUT") if k == 0 else n(f"RZ{k}")
        b = n("CZ") if k == RZ_UNITS - 1 else n(f"RZ{k + 1}")
        units.append(rz_unit(a, b) if k % 2 == 0 else rz_unit(b, a))
    units.append(rz_unit("VSS", "VSS"))
    rows.append(("zero resistor", units, 0.6))

    rows.append(("miller", [mim(drawing, n("CZ"), n("STAGE1"), 40)], GAP))
    return rows


# placement and wiring

def build(drawing):
    array, vss_lines, array_ties, dummies = npn_array(drawing)
    rows = [("npn", [array], GAP)] + core_rows(drawing) + opamp_rows(drawing)

    # rows left to right from x = 0
    for _, devices, gap in rows:
        x = 0.0
        for device in devices:
            device.x = x - device.box[0]
            x = device.x + device.box[2] + gap
        if any(d.well for d in devices):
            devices.append(well_tie(drawing, devices, WELL_NETS.get(id(devices), "VDD")))

    # tracks: each channel has a lower half (stubs rising from the row below) and an upper half
    # (stubs dropping from the row above)
    channels = []
    for k in range(len(rows) + 1):
        below = rows[k - 1][1] if k > 0 else []
        above = rows[k][1] if k < len(rows) else []
        lower = sorted({t.net for d in below for t in d.terminals if t.side == "up"})
        upper = sorted({t.net for d in above for t in d.terminals if t.side == "down"})
        channels.append((lower, upper))

    # heights
    y = 0.0
    channel_y = []
    row_y = []
    for k in range(len(rows) + 1):
        lower, upper = channels[k]
        start = y + CHANNEL_MARGIN
        lower_y = {net: start + i * TRACK_PITCH for i, net in enumerate(lower)}
        tie = start + len(lower) * TRACK_PITCH + 0.6
        upper_start = tie + TIE_HEIGHT + 0.6 + 0.4
        upper_y = {net: upper_start + i * TRACK_PITCH for i, net in enumerate(upper)}
        y = upper_start + len(upper) * TRACK_PITCH + CHANNEL_MARGIN - TRACK_PITCH + 0.4
        channel_y.append((lower_y, tie, upper_y))
        if k < len(rows):
            devices = rows[k][1]
            bottom = min(d.box[1] for d in devices)
            top = max(d.box[3] for d in devices)
            for d in devices:
                d.y = y - bottom
            row_y.append((y, y + top - bottom))
            y += top - bottom

    # nets that need a spine: tracks in more than one place, or a port
    places = {}
    for lower_y, _, upper_y in channel_y:
        for net in list(lower_y) + list(upper_y):
            places[net] = places.get(net, 0) + 1
    spines = ["VSS", "VDD"] + sorted(net for net, count in places.items() if net not in ("VSS", "VDD") and (count > 1 or net in PORTS))
    spine_x = {net: -2.0 - (len(spines) - i) * SPINE_PITCH for i, net in enumerate(spines)}
    spine_span = {net: [] for net in spines}

    # devices, stubs and tracks
    track_ends = {}
    for k, (_, devices, _) in enumerate(rows):
        for d in devices:
            drawing.top.insert(db.DCellInstArray(d.cell.cell_index(), db.DTrans(d.x, d.y + d.dy)))
            for layer, x0, y0, x1, y1 in d.extra:
                drawing.box(layer, d.x + x0, d.y + y0, d.x + x1, d.y + y1)
            for t in d.terminals:
                x, y0 = d.x + t.x, d.y + t.y
                if t.side == "up":
                    yt = channel_y[k + 1][0][t.net]
                    key = (k + 1, "lower", t.net, yt)
                else:
                    yt = channel_y[k][2][t.net]
                    key = (k, "upper", t.net, yt)
                if t.level == 1:
                    drawing.via(1, x, y0)
                else:
                    for level in (4, 3, 2):
                        drawing.via(level, x, y0)
                drawing.box("Metal2", x - WIRE / 2, y0, x + WIRE / 2, yt)
                drawing.via(2, x, yt)
                track_ends.setdefault(key, []).append(x)

    for (k, half, net, yt), xs in track_ends.items():
        x0, x1 = min(xs), max(xs)
        if net in spine_x:
            x0 = spine_x[net]
            drawing.via(3, x0, yt)
            spine_span[net].append(yt)
        drawing.box("Metal3", x0 - WIRE / 2, yt - WIRE / 2, x1 + WIRE / 2, yt + WIRE / 2)

    # wells and thick oxide over MOS rows
    right = max(d.x + d.box[2] for _, devices, _ in rows for d in devices)
    for k, (name, devices, _) in enumerate(rows):
        mos_devices = [d for d in devices if d.cell.name.startswith(("pmosHV", "nmosHV"))]
        if not mos_devices:
            continue
        y0, y1 = row_y[k]
        x0 = min(d.x + d.box[0] for d in devices)
        x1 = max(d.x + d.box[2] for d in devices)
        drawing.box("ThickGateOx", x0, y0 + 0.05, x1, y1 - 0.05)
        if any(d.well for d in devices):
            drawing.box("NWell", x0, y0 + 0.05, x1, y1 - 0.05)

    # substrate ties along every channel and through the npn array
    left = min(spine_x.values()) - 1.0
    ties = [tie for _, tie, _ in channel_y]
    ties += [array.y + t for t in array_ties]
    for yt in ties:
        tie_strip(drawing, left, yt, right)
        drawing.via(1, spine_x["VSS"], yt + TIE_HEIGHT / 2)
        drawing.via(2, spine_x["VSS"], yt + TIE_HEIGHT / 2)
        drawing.via(3, spine_x["VSS"], yt + TIE_HEIGHT / 2)
        spine_span["VSS"].append(yt + TIE_HEIGHT / 2)
    for yl in vss_lines:
        yv = array.y + yl
        drawing.box("Metal3", spine_x["VSS"] - WIRE / 2, yv - WIRE / 2, array.x + array.box[2], yv + WIRE / 2)
        drawing.via(3, spine_x["VSS"], yv)
        spine_span["VSS"].append(yv)

    # spines
    for net, ys in spine_span.items():
        if ys:
            drawing.box("Metal4", spine_x[net] - WIRE / 2, min(ys) - PAD / 2, spine_x[net] + WIRE / 2, max(ys) + PAD / 2)

    # port labels on each port's spine
    for net in PORTS:
        ys = spine_span.get(net)
        if not ys:
            raise SystemExit(f"port {net} has no wire")
        x, yl = spine_x[net], min(ys)
        drawing.box("Metal3.pin", x - PAD / 2, yl - PAD / 2, x + PAD / 2, yl + PAD / 2)
        drawing.top.shapes(drawing.index["Metal3.text"]).insert(db.DText(net, db.DTrans(x, yl)))
    return dummies


def tie_strip(drawing, x0, y, x1):
    drawing.box("Activ", x0, y, x1, y + TIE_HEIGHT)
    drawing.box("pSD", x0 - 0.1, y - 0.1, x1 + 0.1, y + TIE_HEIGHT + 0.1)
    drawing.box("Metal1", x0, y + 0.05, x1, y + TIE_HEIGHT - 0.05)
    n = int((x1 - x0 - 0.3) / 0.5)
    for i in range(n):
        drawing.square("Cont", x0 + 0.3 + i * 0.5, y + TIE_HEIGHT / 2, 0.16)


def main():
    drawing = Drawing()
    dummies = build(drawing)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    drawing.layout.write(OUT)
    print(f"wrote {OUT}: {dummies} npn dummies")


if __name__ == "__main__":
    main()
