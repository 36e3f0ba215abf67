import os
import sys
from pathlib import Path

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
PYCELLS = os.path.join(PDK, "libs.tech", "klayout", "python")
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCell library


LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Cmim": (36, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
LABEL_PURPOSE = 25


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    return layout.layer(*LAYER[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, name, text, x, y):
    number = LAYER[name][0]
    cell.shapes(cell.layout().layer(number, LABEL_PURPOSE)).insert(db.DText(text, x, y))


def kit_npn(layout):
    """The kit's one-emitter npn13G2 cell, which passes the DRC deck."""
    found = layout.cell("npn13G2")
    if found is not None:
        return found
    kit = db.Layout()
    kit.read(os.path.join(PDK, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(kit.cell("npn13G2"))
    return cell


def pcell(layout, name, **parameters):
    """A variant of one of the kit's PCells (rppd, cmim, pmosHV, nmosHV, ptap1, ntap1, via_stack)."""
    cell = layout.create_cell(name, "SG13_dev", {key: value for key, value in parameters.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def place(cell, child, x, y, rotation=0, mirror=False):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, mirror, db.DVector(x, y))))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(cell, x, y, bottom, top, columns=2, rows=2):
    """A via stack from one metal to another, centred at (x, y)."""
    if METALS.index(bottom) >= METALS.index(top):
        raise ValueError(f"no via from {bottom} up to {top}")
    stack = pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                  vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    place(cell, stack, x, y)
    return stack


def wire(cell, name, points, width):
    """A Manhattan path on one metal through the points, square ends half a width beyond each."""
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layer(cell.layout(), name)).insert(path.polygon())


def npn_tap(cell, x, y):
    """Contacts on the bottom of the ring of a kit npn13G2 at (x, y); the ring is the device's substrate tie."""
    for k in range(13):
        cx = x - 2.4 + 0.4 * k
        box(cell, "Cont", cx - 0.08, y - 2.96, cx + 0.08, y - 2.80)
    box(cell, "Metal1", x - 2.5, y - 3.03, x + 2.5, y - 2.73)


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


# linearizer

# vertical metal3 tracks east of the devices, one per net
LINEARIZER_TRACKS = ["GND", "VCC", "IREF", "X", "B2", "BASE", "BIAS", "Y", "B3", "E4", "D4", "RET"]
LINEARIZER_TRACK_X0 = 80.0
LINEARIZER_TRACK_PITCH = 3.0
LINEARIZER_TRACK_WIDTH = 1.2
LINEARIZER_WIDTH = LINEARIZER_TRACK_X0 + LINEARIZER_TRACK_PITCH * len(LINEARIZER_TRACKS) + 2.0
LINEARIZER_EAST = ["X", "B2", "BASE", "BIAS", "VCC", "GND"]
LINEARIZER_SOUTH = ["IREF", "VCC", "GND"]


class Router:
    """Metal2 stubs from device pins east to the net's metal3 track."""

    def __init__(self, cell, x, y):
        self.cell, self.x, self.y = cell, x, y
        self.ends = {net: [] for net in LINEARIZER_TRACKS}

    def track(self, net):
        return self.x + LINEARIZER_TRACK_X0 + LINEARIZER_TRACK_PITCH * LINEARIZER_TRACKS.index(net)

    def stub(self, net, px, py, source="Metal1", width=0.5):
        x, y = self.x + px, self.y + py
        if source == "Metal1":
            via(self.cell, x, y, "Metal1", "Metal2", 1, 1)
        elif source != "Metal2":
            via(self.cell, x, y, "Metal2", source, 2, 2)
        east = self.track(net)
        wire(self.cell, "Metal2", [(x, y), (east, y)], width)
        via(self.cell, east, y, "Metal2", "Metal3", 2, 2)
        self.ends[net].append(y)

    def finish(self, top):
        terminals = {}
        edge = self.x + LINEARIZER_WIDTH
        for net in LINEARIZER_TRACKS:
            x = self.track(net)
            low = self.y if net in LINEARIZER_SOUTH else min(self.ends[net]) - 1
            high = max(self.ends[net]) + 1
            if net in LINEARIZER_SOUTH:
                box(self.cell, "Metal3", x - 1.0, self.y, x + 1.0, self.y + 2.0)
                terminals.setdefault(net, []).append(("Metal3", db.DBox(x - 1.0, self.y, x + 1.0, self.y + 2.0)))
            if net in LINEARIZER_EAST:
                y = self.y + top + 3.0 * LINEARIZER_EAST.index(net)
                high = y + 0.5
                via(self.cell, x, y, "Metal2", "Metal3", 2, 2)
                wire(self.cell, "Metal2", [(x, y), (edge - 1.0, y)], 1.0)
                via(self.cell, edge - 1.0, y, "Metal2", "Metal3", 2, 2)
                box(self.cell, "Metal3", edge - 2.0, y - 1.0, edge, y + 1.0)
                terminals.setdefault(net, []).append(("Metal3", db.DBox(edge - 2.0, y - 1.0, edge, y + 1.0)))
            wire(self.cell, "Metal3", [(x, low), (x, high)], LINEARIZER_TRACK_WIDTH)
            if net not in terminals:
                terminals[net] = [("Metal3", db.DBox(x - 0.6, low, x + 0.6, high))]
        return terminals


def capacitor(cell, router, px, py, size, top_net, bottom_net):
    layout = cell.layout()
    x, y = router.x + px, router.y + py
    place(cell, pcell(layout, "cmim", w=f"{size}u", l=f"{size}u"), x, y)

    # bottom plate tab on metal5, top plate tab on topmetal1, both off the east side
    box(cell, "Metal5", x + size, y + 1.0, x + size + 3.0, y + 3.0)
    router.stub(bottom_net, px + size + 2.0, py + 2.0, "Metal5", 0.5)
    box(cell, "TopMetal1", x + size - 2.0, y + size - 6.0, x + size + 5.0, y + size - 2.0)
    router.stub(top_net, px + size + 3.5, py + size - 4.0, "TopMetal1", 0.5)


def resistor(cell, router, px, py, w, l, low_net, high_net, low_stub, high_stub):
    """A vertical rppd; each end runs on metal1 to its own stub height."""
    x, y = router.x + px, router.y + py
    place(cell, pcell(cell.layout(), "rppd", w=f"{w}u", l=f"{l}u"), x, y)
    middle = x + w / 2
    wire(cell, "Metal1", [(middle, y - 0.28), (middle, router.y + low_stub)], 0.3)
    router.stub(low_net, px + w / 2, low_stub)
    wire(cell, "Metal1", [(middle, y + l + 0.28), (middle, router.y + high_stub)], 0.3)
    router.stub(high_net, px + w / 2, high_stub)


def draw_linearizer(layout, cell, x, y):
    router = Router(cell, x, y)
    npn = kit_npn(layout)

    # capacitors
    capacitor(cell, router, 2, 2, 60, "X", "GND")
    capacitor(cell, router, 2, 68, 40, "Y", "GND")
    capacitor(cell, router, 50, 80, 25, "BASE", "E4")

    # q3 and q4, q4 at the east end
    row = 118.0
    units = [8.0 + 7.4 * k for k in range(5)]
    for ux in units:
        place(cell, npn, x + ux, y + row)
    q3, q4 = units[:4], units[4]
    base, collector = row - 1.14, row + 1.135
    box(cell, "Metal2", x + 1.85, y + base - 0.1, x + q3[-1] + 0.6, y + base + 0.105)
    box(cell, "Metal2", x + 3.05, y + collector - 0.115, x + q3[-1] + 0.6, y + collector + 0.115)
    for ux in q3:
        box(cell, "Via1", x + ux - 0.095, y + base - 0.095, x + ux + 0.095, y + base + 0.095)
        box(cell, "Via1", x + ux - 0.095, y + collector - 0.095, x + ux + 0.095, y + collector + 0.095)
        via(cell, x + ux, y + row, "Metal2", "Metal3", 2, 2)
    wire(cell, "Metal3", [(x + q3[0], y + row), (x + q3[-1], y + row)], 0.8)

    # q3 rails leave to the west and turn north past the cells
    box(cell, "Metal2", x + 1.85, y + base - 0.1, x + 2.15, y + row + 6.4)
    router.stub("B3", 2.0, row + 6.4, "Metal2")
    box(cell, "Metal2", x + 3.05, y + collector - 0.115, x + 3.35, y + row + 4.6)
    router.stub("Y", 3.2, row + 4.6, "Metal2")
    via(cell, x + q3[-1], y + row + 5.5, "Metal2", "Metal3", 2, 2)
    wire(cell, "Metal3", [(x + q3[-1], y + row), (x + q3[-1], y + row + 5.5)], 0.8)
    router.stub("GND", q3[-1], row + 5.5, "Metal2")

    # q4 pins straight east
    wire(cell, "Metal1", [(x + q4 + 0.9, y + base), (x + q4 + 2.5, y + base)], 0.24)
    router.stub("Y", q4 + 2.5, base)
    wire(cell, "Metal1", [(x + q4 + 0.9, y + collector), (x + q4 + 2.5, y + collector), (x + q4 + 2.5, y + collector + 1.6)], 0.24)
    router.stub("D4", q4 + 2.5, collector + 1.6)
    router.stub("E4", q4, row, "Metal2")

    # substrate ties on the rings
    for ux in units:
        npn_tap(cell, x + ux, y + row)
    wire(cell, "Metal1", [(x + units[0], y + row - 2.88), (x + units[-1] + 5.0, y + row - 2.88)], 0.3)
    router.stub("GND", units[-1] + 5.0, row - 2.88)

    # return mirror, one 42-finger pmos: the centre drain is xmd, the other twenty are xmr01 to xmr20 on ret
    pitch, fingers, finger = 1.38, 42, 8.0
    mx, my = x + 2.0, y + 130.0
    place(cell, pcell(layout, "pmosHV", w=f"{fingers * finger}u", l="1u", ng=fingers), mx, my)
    strips = [mx + 0.15 + pitch * k for k in range(fingers + 1)]
    for k in range(fingers):
        box(cell, "GatPoly", mx + 0.34 + pitch * k, my + finger + 0.18, mx + 1.34 + pitch * k, my + finger + 0.8)
        cx = mx + 0.84 + pitch * k
        box(cell, "Cont", cx - 0.08, my + finger + 0.57, cx + 0.08, my + finger + 0.73)
    box(cell, "GatPoly", mx + 0.34, my + finger + 0.5, mx + 1.34 + pitch * (fingers - 1), my + finger + 0.8)
    box(cell, "Metal1", mx + 0.6, my + finger + 0.52, mx + 1.08 + pitch * (fingers - 1), my + finger + 0.78)
    centre = fingers // 2
    for k, sx in enumerate(strips):
        if k % 2 == 0:
            box(cell, "Metal1", sx - 0.08, my - 1.3, sx + 0.08, my)
        elif k == centre:
            box(cell, "Metal1", sx - 0.08, my + finger, sx + 0.08, my + finger + 0.6)
        else:
            box(cell, "Metal1", sx - 0.145, my + finger - 1.0, sx + 0.145, my + finger - 0.5)
            box(cell, "Via1", sx - 0.095, my + finger - 0.845, sx + 0.095, my + finger - 0.655)
    wire(cell, "Metal2", [(strips[1] - 0.2, my + finger - 0.75), (strips[-2] + 0.2, my + finger - 0.75)], 0.5)
    router.stub("RET", strips[-2] + 0.2 - x, my + finger - 0.75 - y, "Metal2")
    gate_end = mx + 1.08 + pitch * (fingers - 1)
    wire(cell, "Metal1", [(gate_end - 0.2, my + finger + 0.65), (gate_end + 2.0, my + finger + 0.65)], 0.26)
    router.stub("D4", gate_end + 2.0 - x, my + finger + 0.65 - y)

    # source bar and nwell tap
    box(cell, "Metal1", mx, my - 1.7, strips[-1] + 1.7, my - 1.3)
    place(cell, pcell(layout, "ntap1", w="58u", l="1u"), mx, my - 3.6)
    box(cell, "NWell", mx - 0.62, my - 4.0, strips[-1] + 0.62, my)
    wire(cell, "Metal1", [(mx + 1.0, my - 3.1), (mx + 1.0, my - 1.5)], 0.4)
    router.stub("VCC", strips[-1] + 1.5 - x, my - 1.5 - y)

    # resistors, each end at its own stub height
    resistors = [
        (2.0, 1.2, "X", "IREF", 148.0, 155.4),
        (1.0, 16.0, "Y", "IREF", 146.8, 167.5),
        (2.0, 5.5, "B2", "X", 145.6, 157.8),
        (4.0, 1.1, "BASE", "X", 144.4, 153.0),
        (4.0, 1.1, "BIAS", "X", 143.2, 154.2),
        (2.0, 2.6, "GND", "E4", 142.0, 156.6),
        (2.0, 1.1, "X", "RET", 140.8, 159.0),
    ]
    for k, (w, l, low, high, low_stub, high_stub) in enumerate(resistors):
        resistor(cell, router, 4.0 + 6.0 * k, 150.0, w, l, low, high, low_stub, high_stub)

    # q3's base lead r2y, two 57.5 um halves in series along the top
    half = pcell(layout, "rppd", w="0.5u", l="57.5u")
    east = x + 64.0
    for k, level in enumerate((172.0, 175.0)):
        place(cell, half, east, y + level, 1)
    wire(cell, "Metal1", [(east - 57.78, y + 172.25), (east - 57.78, y + 175.25)], 0.3)
    wire(cell, "Metal1", [(east + 0.28, y + 172.25), (east + 1.2, y + 172.25)], 0.3)
    router.stub("B3", 65.2, 172.25)
    wire(cell, "Metal1", [(east + 0.28, y + 175.25), (east + 1.2, y + 175.25)], 0.3)
    router.stub("Y", 65.2, 175.25)

    return router.finish(top=180.0)


# output array

ARRAY_PITCH_X, ARRAY_PITCH_Y, ARRAY_ROWS = 7.11, 6.7, 10
# columns west to east: edge taps (D), q1 (A), bank (B), q2 (C)
ARRAY_COLUMNS = "D" + "BAABBAABBA" + "CC" + "ABBAABBAAB" + "D"
Q2_ROWS = range(2, 8)
ARRAY_WIDTH = 186.0

VIA_BETWEEN = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
       "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1")}


def draw_array(layout, cell, x, y):
    """Draws the piece into `cell` with its lower-left corner at (x, y) um.
    Returns {net: [(metal_name, DBox), ...]}: the terminals where the level above connects each exposed net."""

    def rect(name, x1, y1, x2, y2):
        box(cell, name, x + x1, y + y1, x + x2, y + y2)

    def vias(name, x1, y1, x2, y2):
        size, pitch = (0.42, 0.84) if name == "TopVia1" else (0.19, 0.48)
        x1, y1, x2, y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)
        columns, rows = int((x2 - x1 - size) / pitch + 1e-6) + 1, int((y2 - y1 - size) / pitch + 1e-6) + 1
        left = x1 + (x2 - x1 - size - (columns - 1) * pitch) / 2
        bottom = y1 + (y2 - y1 - size - (rows - 1) * pitch) / 2
        for i in range(columns):
            for j in range(rows):
                vx, vy = snap(left + i * pitch), snap(bottom + j * pitch)
                rect(name, vx, vy, vx + size, vy + size)

    def stack(lowest, highest, x1, y1, x2, y2):
        """Pads from `lowest` to `highest` with full via arrays between them."""
        levels = METALS[METALS.index(lowest):METALS.index(highest) + 1]
        for metal in levels:
            rect(metal, x1, y1, x2, y2)
        for lower, upper in zip(levels, levels[1:]):
            via = next(name for name, pair in VIA_BETWEEN.items() if pair == (lower, upper))
            margin = 0.45 if via == "TopVia1" else 0.1
            vias(via, x1 + margin, y1 + margin, x2 - margin, y2 - margin)

    def put(child, px, py, rotation=0):
        place(cell, child, x + px, y + py, rotation)

    npn = kit_npn(layout)
    qcb = pcell(layout, "npn13G2", Nx=4)
    tap_long = pcell(layout, "ptap1", w="1u", l="5u")
    tap_short = pcell(layout, "ptap1", w="1u", l="2u")

    def centre(column):
        return 11.9 + ARRAY_PITCH_X * column

    def row(j):
        return array_bottom + 3.35 + ARRAY_PITCH_Y * j

    # south stack
    base_bus, b2_bus, bankb_bus, gnd_south = (49, 52), (53, 55), (56, 58), (59, 67)
    array_bottom = gnd_south[1]
    top = array_bottom + ARRAY_ROWS * ARRAY_PITCH_Y
    gnd_north, col_bus, x_bus, mid_band = (top, top + 8), (top + 9, top + 16), (top + 17, top + 19), (top + 20, top + 30)
    height = top + 52

    a_columns = [i for i, kind in enumerate(ARRAY_COLUMNS) if kind == "A"]
    b_columns = [i for i, kind in enumerate(ARRAY_COLUMNS) if kind == "B"]
    c_columns = [i for i, kind in enumerate(ARRAY_COLUMNS) if kind == "C"]
    east = centre(len(ARRAY_COLUMNS) - 1) + 2.3

    rect("Metal3", 0, gnd_south[0], ARRAY_WIDTH, gnd_south[1])
    rect("Metal3", 0, gnd_north[0], ARRAY_WIDTH, gnd_north[1])
    rect("Metal3", 0, base_bus[0], centre(a_columns[-1]) + 2.3, base_bus[1])
    rect("Metal3", 0, b2_bus[0], centre(c_columns[-1]) + 2.3, b2_bus[1])
    rect("Metal3", centre(b_columns[0]) + 1.02, bankb_bus[0], ARRAY_WIDTH, bankb_bus[1])
    rect("Metal3", centre(b_columns[0]) - 3.9, col_bus[0], ARRAY_WIDTH, col_bus[1])
    rect("Metal3", 0, x_bus[0], centre(c_columns[-1]) - 1.02, x_bus[1])
    rect("Metal3", centre(a_columns[0]) - 3.9, mid_band[0], centre(a_columns[-1]) - 1.02, mid_band[1])
    rect("Metal2", centre(a_columns[0]) - 3.9, mid_band[0], centre(a_columns[-1]) - 1.02, mid_band[1])

    # unit array
    for i, kind in enumerate(ARRAY_COLUMNS):
        xc = centre(i)
        rect("Metal3", xc - 3.9, array_bottom, xc + 2.3, top)
        for j in range(ARRAY_ROWS):
            yr = row(j)
            # the dummy columns hold taps, since an npn13G2 with no current stalls the self-heating model
            if kind == "D" or kind == "C" and j not in Q2_ROWS:
                put(tap_long, xc - 0.5, yr - 2.5)
                vias("Via1", xc - 0.32, yr - 2.2, xc + 0.32, yr + 2.2)
            else:
                put(npn, xc, yr, 1)
                vias("Via1", xc - 3.8, yr - 3.0, xc - 1.12, yr + 3.0)
            vias("Via2", xc - 0.67, yr - 3.1, xc + 0.685, yr + 3.1)
        if kind == "D":
            rect("Metal1", xc - 3.9, array_bottom + 0.3, xc - 1.02, top - 0.3)
            rect("Metal1", xc + 1.02, array_bottom + 0.3, xc + 2.3, top - 0.3)
            rect("Metal2", xc - 3.9, array_bottom + 0.3, xc + 2.3, top - 0.3)
            for j in range(ARRAY_ROWS):
                vias("Via1", xc + 1.12, row(j) - 3.0, xc + 2.2, row(j) + 3.0)
            put(tap_long, xc - 0.5, gnd_north[0] + 1.5)
            stack("Metal1", "Metal3", xc - 0.42, gnd_north[0] + 1.7, xc + 0.42, gnd_north[0] + 6.3)
            put(tap_long, xc - 0.5, gnd_south[0] + 1.5)
            stack("Metal1", "Metal3", xc - 0.42, gnd_south[0] + 1.7, xc + 0.42, gnd_south[0] + 6.3)
            continue
        rect("Metal2", xc - 0.77, array_bottom + 0.3, xc + 0.785, top - 0.3)

        # collectors up to their bus, bases down to theirs
        collector_end = {"A": mid_band[1], "B": col_bus[1], "C": x_bus[1]}[kind]
        collector_bus = {"A": mid_band, "B": col_bus, "C": x_bus}[kind]
        rect("Metal1", xc - 3.9, array_bottom + 0.3, xc - 1.02, collector_end)
        rect("Metal2", xc - 3.9, array_bottom + 0.3, xc - 1.02, collector_end)
        vias("Via1", xc - 3.8, top + 0.2, xc - 1.12, collector_end - 0.1)
        vias("Via2", xc - 3.8, collector_bus[0] + 0.1, xc - 1.12, collector_bus[1] - 0.1)
        base_end = {"A": base_bus, "B": bankb_bus, "C": b2_bus}[kind]
        rect("Metal1", xc + 1.02, base_end[0], xc + 2.3, top - 0.3)
        rect("Metal2", xc + 1.02, base_end[0], xc + 2.3, base_end[1])
        vias("Via1", xc + 1.12, base_end[0] + 0.1, xc + 2.2, base_end[1] - 0.1)
        vias("Via2", xc + 1.12, base_end[0] + 0.1, xc + 2.2, base_end[1] - 0.1)

    # common base, on the a-column grid west of centre
    unit_y = top + 32.5
    cbb_line = (top + 41.8, top + 43.8)
    out_band = (top + 41.5, height)
    qcb_columns = range(2, 10)
    for i in qcb_columns:
        xc = centre(i)
        put(qcb, xc, unit_y, 1)
        rect("Metal1", xc - 3.9, unit_y - 0.925, xc - 1.02, unit_y + 6.475)
        rect("Metal2", xc - 3.9, unit_y - 0.925, xc - 1.02, out_band[1] - 3.5)
        vias("Via1", xc - 3.8, unit_y - 0.8, xc - 1.12, unit_y + 6.35)
        rect("Metal3", xc - 3.9, unit_y - 0.925, xc - 1.1, out_band[0])
        vias("Via2", xc - 3.8, unit_y - 0.8, xc - 1.2, out_band[1] - 3.6)
        rect("Metal2", xc - 0.77, mid_band[0], xc + 0.785, unit_y + 6.475)
        rect("Metal3", xc - 0.77, mid_band[0], xc + 0.785, unit_y + 6.475)
        vias("Via2", xc - 0.67, mid_band[0] + 0.1, xc + 0.685, unit_y + 6.35)
        rect("Metal1", xc + 1.02, unit_y - 0.975, xc + 2.3, cbb_line[1])
    for i in a_columns:
        vias("Via2", centre(i) - 3.8, mid_band[0] + 0.1, centre(i) - 1.12, mid_band[1] - 0.1)
    west_qcb = centre(qcb_columns[0])
    rect("Metal1", west_qcb + 1.02, cbb_line[0], 80.6, cbb_line[1])
    rect("Metal3", 8, out_band[0], 78.5, out_band[1])

    # supply line under the output band
    vcc_line = (top + 49.2, top + 51.2)
    rect("Metal2", 0, vcc_line[0], ARRAY_WIDTH, vcc_line[1])
    stack("Metal2", "Metal3", 0, top + 49, 3, top + 52)
    stack("Metal2", "Metal3", ARRAY_WIDTH - 3, top + 49, ARRAY_WIDTH, top + 52)

    # base bypass and bias divider east of the common base
    put(pcell(layout, "rppd", w="20u", l="0.5u"), 81, top + 35)
    put(pcell(layout, "rppd", w="2u", l="2u"), 104, top + 33)
    put(pcell(layout, "rppd", w="2u", l="18u"), 128, top + 32.3, 1)
    rect("Metal1", 79, top + 33.9, 80.6, cbb_line[1])
    rect("Metal1", 79, top + 33.9, 101, top + 34.87)
    rect("Metal1", 99, top + 32.0, 101, top + 34.87)
    rect("Metal1", 99, top + 32.0, 109.87, top + 32.87)
    stack("Metal1", "Metal3", 106.3, top + 30.9, 109.3, top + 32.9)
    stack("Metal1", "Metal3", 81.02, top + 35.63, 100.98, top + 38.0)
    rect("Metal1", 104.02, top + 35.13, 105.98, top + 36.6)
    vias("Via1", 104.12, top + 35.6, 105.88, top + 36.5)
    rect("Metal2", 104.02, top + 35.5, 105.98, vcc_line[1])

    # diode, with a tap, grounded through the bypass plate
    diode_x, diode_y = 133.5, top + 33.3
    put(npn, diode_x, diode_y, 1)
    rect("Metal1", 128.13, diode_y - 0.9, diode_x - 1.02, diode_y + 0.9)
    rect("Metal1", diode_x - 1.9, diode_y - 0.9, diode_x - 1.02, diode_y + 2.2)
    rect("Metal1", diode_x - 1.9, diode_y + 1.4, diode_x + 1.9, diode_y + 2.2)
    rect("Metal1", diode_x + 1.02, diode_y - 0.975, diode_x + 1.9, diode_y + 2.2)
    stack("Metal2", "Metal5", diode_x - 0.77, diode_y - 0.925, diode_x + 0.785, diode_y + 0.925)
    put(tap_short, 138.5, top + 32.3)
    stack("Metal1", "Metal5", 138.58, top + 32.46, 139.42, top + 34.14)

    # the diode's own feed from the supply, up to the vcc line
    put(pcell(layout, "rppd", w="0.5u", l="6.3u"), 143, top + 36)
    rect("Metal1", 135.0, top + 35.0, 143.48, top + 35.4)
    rect("Metal1", 143.02, top + 35.0, 143.48, top + 35.87)
    rect("Metal1", 142.9, top + 42.43, 143.6, top + 43.2)
    vias("Via1", 143.0, top + 42.75, 143.5, top + 43.1)
    rect("Metal2", 142.9, top + 42.6, 143.6, vcc_line[1])
    put(tap_long, 20.4, top + 30.5)
    stack("Metal1", "Metal5", 20.48, top + 30.66, 21.32, top + 35.34)

    # bypass capacitor in two halves, since one cmim may not exceed 5625 um2
    bypass = pcell(layout, "cmim", w="80u", l="40u")
    for left in (12, 96):
        put(bypass, left, top + 1.2)
        for pad in range(4):
            stack("Metal3", "Metal5", left + 3 + 20 * pad, top + 1.0, left + 13 + 20 * pad, top + 7.5)
    stack("Metal3", "Metal5", 93.2, top + 36.0, 94.8, top + 38.0)
    rect("TopMetal1", 91.5, top + 35.6, 96.5, top + 38.4)
    vias("TopVia1", 93.3, top + 36.1, 94.7, top + 37.9)

    # feedback resistor at the west end of the output band
    put(pcell(layout, "rppd", w="1u", l="7.5u"), 19, top + 37, 1)
    stack("Metal1", "Metal3", 19.13, top + 36.9, 21, top + 38.1)
    rect("Metal3", 18.5, top + 36.9, 21, out_band[0])
    rect("Metal1", 3, top + 37.02, 11.37, top + 37.98)
    vias("Via1", 3.1, top + 37.1, 4.4, top + 37.9)
    rect("Metal2", 3, 32, 4.5, top + 37.98)

    # feedback capacitor on the base bus
    feedback = pcell(layout, "cmim", w="11.5u", l="11.5u")
    put(feedback, 8, 30)
    rect("Metal3", 8, 38, 19.5, base_bus[0])
    stack("Metal3", "Metal5", 8.2, 38.2, 19.3, 41.5)
    rect("TopMetal1", 2.6, 31.5, 9, 35.5)
    stack("Metal2", "Metal5", 3, 32, 6.8, 35)
    vias("TopVia1", 3.1, 32.1, 6.7, 34.9)

    # input capacitor and its shunt resistor
    coupling = pcell(layout, "cmim", w="40u", l="40u")
    put(coupling, 30, 7)
    rect("Metal3", 30, 43, 70, base_bus[0])
    stack("Metal3", "Metal5", 30.2, 43.2, 69.8, 47.2)
    rect("TopMetal1", 44, 2.0, 56, 8)
    stack("Metal3", "Metal5", 45, 2.4, 55, 5.8)
    vias("TopVia1", 45.1, 2.5, 54.9, 5.4)
    rect("Metal3", 45, 0, 58, 5.8)
    put(pcell(layout, "rppd", w="2u", l="0.9u"), 59.3, 1.5)
    rect("Metal1", 56, 0.5, 61.28, 1.37)
    stack("Metal1", "Metal3", 56, 0.5, 58, 1.37)
    rect("Metal1", 59.32, 2.53, 61.28, 4.0)
    vias("Via1", 59.5, 2.9, 61.1, 3.9)
    rect("Metal2", 59.5, 2.8, 61.2, gnd_south[1])
    vias("Via2", 59.6, gnd_south[0] + 0.2, 61.1, gnd_south[1] - 0.2)
    put(tap_short, 63.5, 1.5)
    rect("Metal1", 61.28, 2.6, 63.6, 3.4)

    def term(name, x1, y1, x2, y2):
        return (name, db.DBox(x + x1, y + y1, x + x2, y + y2))

    return {
        "BASE": [term("Metal3", 0, base_bus[0], 3, base_bus[1])],
        "B2": [term("Metal3", 0, b2_bus[0], 3, b2_bus[1])],
        "X": [term("Metal3", 0, x_bus[0], 3, x_bus[1])],
        "VCC": [term("Metal3", 0, top + 49, 3, top + 52), term("Metal3", ARRAY_WIDTH - 3, top + 49, ARRAY_WIDTH, top + 52)],
        "GND": [term("Metal3", 0, gnd_south[0], 3, gnd_south[1]), term("Metal3", 0, gnd_north[0], 3, gnd_north[1]),
                term("Metal3", ARRAY_WIDTH - 3, gnd_south[0], ARRAY_WIDTH, gnd_south[1]),
                term("Metal3", ARRAY_WIDTH - 3, gnd_north[0], ARRAY_WIDTH, gnd_north[1])],
        "COL": [term("Metal3", ARRAY_WIDTH - 3, col_bus[0], ARRAY_WIDTH, col_bus[1])],
        "BANKB": [term("Metal3", ARRAY_WIDTH - 3, bankb_bus[0], ARRAY_WIDTH, bankb_bus[1])],
        "OUT": [term("Metal3", 8, height - 2, 78.5, height)],
        "IN": [term("Metal3", 45, 0, 55, 2)],
        "MID": [term("Metal3", 84, mid_band[0] + 2, 88, mid_band[1] - 2)],
        "CBB": [term("Metal3", 106.3, top + 30.9, 109.3, top + 32.9)],
    }


# replica divider and test switches

REPLICA_WIDTH, REPLICA_HEIGHT = 340.0, 340.0
GRID = 0.005
CUT, CUT_PITCH = 0.19, 0.48
PEN_METALS = ["Metal1", "Metal2", "Metal3"]
PEN_CUTS = ["Via1", "Via2"]
REPLICA_CENTRE = 175.0


def bar_rows(finger):
    """Metal2 bars over a row of fingers as (y1, y2, parity). Parity 0 takes the even strips, the sources."""
    bars, y, parity = [], 4.0, 0
    while y + 4.0 <= finger - 0.5:
        bars.append((y, y + 4.0, parity))
        y, parity = y + 5.5, 1 - parity
    return bars


class Pen:
    def __init__(self, cell, x, y):
        self.cell, self.x, self.y = cell, x, y
        self.layout = cell.layout()

    def box(self, name, x1, y1, x2, y2):
        if name == "ThickGateOx":
            shape = db.DBox(self.x + x1, self.y + y1, self.x + x2, self.y + y2)
            self.cell.shapes(self.layout.layer(44, 0)).insert(shape)
        else:
            box(self.cell, name, self.x + x1, self.y + y1, self.x + x2, self.y + y2)

    def cuts(self, name, x1, y1, x2, y2, mx=0.06, my=0.06, size=CUT, pitch=CUT_PITCH):
        def spots(a, b, margin):
            room = b - a - 2 * margin
            if room < size - 1e-6:
                raise ValueError(f"no room for {name} in {a:.3f}..{b:.3f}")
            count = int((room - size) / pitch + 1e-6) + 1
            start = snap((a + b) / 2 - ((count - 1) * pitch + size) / 2)
            return [start + i * pitch for i in range(count)]
        for cx in spots(x1, x2, mx):
            for cy in spots(y1, y2, my):
                self.box(name, cx, cy, cx + size, cy + size)

    def stack(self, x1, y1, x2, y2, low=1, high=3):
        for level in range(low, high + 1):
            self.box(PEN_METALS[level - 1], x1, y1, x2, y2)
        for level in range(low, high):
            self.cuts(PEN_CUTS[level - 1], x1, y1, x2, y2)

    def place(self, child, x, y):
        place(self.cell, child, self.x + x, self.y + y)

    def tap(self, kind, x, y, w, h):
        self.place(pcell(self.layout, kind, w=f"{w:g}u", l=f"{h:g}u"), x, y)

    def mos(self, kind, l, finger, ng, x, y, comb="top", tie_drains=False):
        """Places one PCell, widens its strips and joins its gates with a comb.
        Returns the strip centres and the comb's Metal1 bar."""
        self.place(pcell(self.layout, kind, w=f"{finger * ng:g}u", l=f"{l:g}u", ng=ng), x, y)
        pitch = l + 0.38
        width = ng * pitch + 0.3
        strips = [snap(x + 0.15 + i * pitch) for i in range(ng + 1)]
        for strip in strips:
            self.box("Metal1", strip - 0.145, y, strip + 0.145, y + finger)
        gates = [snap(x + 0.34 + i * pitch) for i in range(ng)]
        poly, cont, metal = (y + finger + 0.1, y + finger + 0.32, y + finger + 0.27) if comb == "top" \
            else (y - 0.6, y - 0.48, y - 0.53)
        self.box("GatPoly", gates[0], poly, gates[-1] + l, poly + 0.5)
        for gate in gates:
            middle = snap(gate + l / 2)
            self.box("Cont", middle - 0.08, cont, middle + 0.08, cont + 0.16)
        self.box("Metal1", x, metal, x + width, metal + 0.26)
        if kind == "pmosHV":
            edge = y + finger if comb == "top" else y - 0.8
            self.box("pSD", x - 0.18, edge, x + width + 0.18, edge + 0.8)
        if tie_drains:
            for strip in strips[1::2]:
                self.box("Metal1", strip - 0.145, y + finger, strip + 0.145, metal + 0.26)
        return strips, (x, metal, x + width, metal + 0.26)

    def strip_cuts(self, strips, parity, y1, y2):
        for strip in strips[parity::2]:
            self.cuts("Via1", strip - 0.145, y1, strip + 0.145, y2, mx=0.05)

    def comb_cuts(self, comb):
        x1, y1, x2, y2 = comb
        self.cuts("Via1", x1 + 0.1, y1, x2 - 0.1, y2, my=0.03)


def tapped_row(pen, kind, l, finger, sizes, x, y, tied=()):
    """Places devices between 1 um tap columns, because LU.a wants a well tie within 20 um of every finger.
    Returns the devices as (start, end, strips, comb) and the tap positions."""
    devices, taps = [], [x]
    cursor = x + 1.6
    for index, ng in enumerate(sizes):
        strips, comb = pen.mos(kind, l, finger, ng, cursor, y, tie_drains=index in tied)
        devices.append((cursor, cursor + ng * (l + 0.38) + 0.3, strips, comb))
        cursor = devices[-1][1] + 0.6
        taps.append(cursor)
        cursor += 1.6
    for tap in taps:
        pen.tap("ntap1", tap, y, 1, finger)
    return devices, taps


def row_width(l, sizes):
    return sum(ng * (l + 0.38) + 0.3 for ng in sizes) + 1.0 * (len(sizes) + 1) + 1.2 * len(sizes)


def column_vias(pen, columns, bars, y0, pieces):
    """Via2 where a Metal3 column crosses a Metal2 bar of its own parity."""
    for cx1, cx2, parity in columns:
        for by1, by2, bar_parity in bars:
            if bar_parity != parity:
                continue
            for px1, px2 in pieces:
                if min(cx2, px2) - max(cx1, px1) > 0.5:
                    pen.cuts("Via2", max(cx1, px1), y0 + by1, min(cx2, px2), y0 + by2)


def draw_replica(layout, cell, x, y):
    pen = Pen(cell, x, y)
    box = pen.box

    # ground ring
    pen.tap("ptap1", 2, 0.5, REPLICA_WIDTH - 4, 1)
    pen.tap("ptap1", 2, REPLICA_HEIGHT - 1.5, REPLICA_WIDTH - 4, 1)
    pen.tap("ptap1", 0.5, 2, 1, REPLICA_HEIGHT - 4)
    pen.tap("ptap1", REPLICA_WIDTH - 1.5, 2, 1, REPLICA_HEIGHT - 4)
    box("Metal1", 0.5, 0.5, REPLICA_WIDTH - 0.5, 1.5)
    box("Metal1", 0.5, REPLICA_HEIGHT - 1.5, REPLICA_WIDTH - 0.5, REPLICA_HEIGHT - 0.5)
    box("Metal1", 0.5, 0.5, 1.5, REPLICA_HEIGHT - 0.5)
    box("Metal1", REPLICA_WIDTH - 1.5, 0.5, REPLICA_WIDTH - 0.5, REPLICA_HEIGHT - 0.5)

    # buses and the VCC lines down both sides
    vcc_west, vcc_east = (13.75, 16.25), (333.75, 336.25)
    box("Metal2", 0, 4, 239.5, 8)            # BANKB
    box("Metal2", 0, 77, 239.5, 81)          # BIAS
    box("Metal2", 0, 83, 306, 93)            # COL
    box("Metal2", 29, 255, 321, 261)         # SD
    box("Metal2", 0, 327, vcc_east[1], 337)  # VCC
    for x1, x2 in (vcc_west, vcc_east):
        box("Metal3", x1, 38 if x1 < 100 else 97, x2, 337)
        pen.cuts("Via2", x1, 327, x2, 337)

    # divider rows, XMO at the centroid of XMD
    # 150 um fingers keep the extracted divider to 202 devices, which sets the cost of every transient
    finger = 150.0
    bars = bar_rows(finger)
    sizes = [25, 25, 25, 25, 2, 25, 25, 25, 25]
    row_y = [96.5]
    offsets = [9 + 15 * k for k in range(10)]
    columns = [(REPLICA_CENTRE + s * d - 2, REPLICA_CENTRE + s * d + 2, 1 - k % 2) for k, d in enumerate(offsets) for s in (-1, 1)]
    so_column, itest_column = (170.8, 174.6), (175.4, 179.2)
    for row, y0 in enumerate(row_y):
        left = REPLICA_CENTRE - row_width(1.0, sizes) / 2
        # XMO, the only ng=2 device, keeps its drains off the comb
        tied = [index for index, ng in enumerate(sizes) if ng != 2]
        devices, taps = tapped_row(pen, "pmosHV", 1.0, finger, sizes, left, y0, tied)
        box("Metal2", vcc_west[0], y0 + 1, vcc_east[1], y0 + 2.5)
        for tap in taps:
            pen.cuts("Via1", tap + 0.08, y0 + 1, tap + 0.92, y0 + 2.5)
        for x1, x2 in (vcc_west, vcc_east):
            pen.cuts("Via2", x1, y0 + 1, x2, y0 + 2.5)
        for _, _, strips, _ in devices:
            for by1, by2, parity in bars:
                pen.strip_cuts(strips, parity, y0 + by1, y0 + by2)
        spans = [(start - 0.1, end + 0.1) for start, end, _, _ in devices]
        if row == 0:
            pieces, output = [(spans[0][0], spans[3][1]), (spans[5][0], spans[-1][1])], [spans[4]]
            column_vias(pen, [(*so_column, 0), (*itest_column, 1)], bars, y0, output)

            # XMO gate to the neighbouring XMD comb
            neighbour, comb = devices[3][3], devices[4][3]
            jumper = (neighbour[0] + 20, comb[2] - 1)
            box("Metal2", jumper[0], y0 + finger + 0.1, jumper[1], y0 + finger + 0.7)
            pen.cuts("Via1", jumper[0], neighbour[1], neighbour[2] - 0.1, neighbour[3], my=0.03)
            pen.cuts("Via1", comb[0] + 0.1, comb[1], jumper[1], comb[3], my=0.03)
        else:
            pieces, output = [(spans[0][0], spans[-1][1])], []
        for px1, px2 in pieces + output:
            for by1, by2, _ in bars:
                box("Metal2", px1, y0 + by1, px2, y0 + by2)
        column_vias(pen, columns, bars, y0, pieces)
    top = row_y[-1] + finger
    box("NWell", REPLICA_CENTRE - 157.65, row_y[0] - 1.0, REPLICA_CENTRE + 157.65, top + 1.6)
    box("ThickGateOx", REPLICA_CENTRE - 157.65, row_y[0] - 1.0, REPLICA_CENTRE + 157.65, top + 1.6)

    # resistor array, XRO at its centre
    length = 11.0
    unit = pcell(layout, "rppd", w="5u", l=f"{length:g}u")
    array_y = [265.0, 286.0, 307.0]
    for row, y0 in enumerate(array_y):
        count = 33 if row == 1 else 34
        left = REPLICA_CENTRE - 3 * count
        for index in range(count):
            pen.place(unit, left + 6 * index + 0.5, y0)
        box("Metal1", left + 0.5, y0 + length + 0.13, left + 6 * count - 0.5, y0 + length + 2.0)
        if row == 1:
            box("Metal1", left + 0.5, y0 - 1.9, REPLICA_CENTRE - 3.1, y0 - 0.13)
            box("Metal1", REPLICA_CENTRE + 3.1, y0 - 1.9, left + 6 * count - 0.5, y0 - 0.13)
            box("Metal1", REPLICA_CENTRE - 2.48, y0 - 1.9, REPLICA_CENTRE + 2.48, y0 - 0.13)
            pen.stack(172.6, y0 - 1.9, REPLICA_CENTRE - 0.6, y0 - 0.13)
        else:
            box("Metal1", left + 0.5, y0 - 1.9, left + 6 * count - 0.5, y0 - 0.13)
        for cx1, cx2, parity in columns:
            if cx1 < REPLICA_CENTRE - 102 or cx2 > REPLICA_CENTRE + 102:
                continue
            if parity == 0:
                pen.stack(cx1, y0 - 1.9, cx2, y0 - 0.13)
            else:
                pen.stack(cx1, y0 + length + 0.13, cx2, y0 + length + 2.0)

    # divider columns
    for cx1, cx2, parity in columns:
        inside = REPLICA_CENTRE - 102 <= cx1 and cx2 <= REPLICA_CENTRE + 102
        if parity == 1:
            box("Metal3", cx1, 83, cx2, top - 3.5)
            pen.cuts("Via2", cx1, 83, cx2, 93)
            if inside:
                box("Metal3", cx1, array_y[0] + length + 0.13, cx2, 337)
                pen.cuts("Via2", cx1, 327, cx2, 337)
        else:
            box("Metal3", cx1, row_y[0] + 4, cx2, array_y[-1] - 0.13 if inside else 261)
            pen.cuts("Via2", cx1, 255, cx2, 261)
    box("Metal3", so_column[0], row_y[0] + 4, so_column[1], array_y[1] - 0.13)
    box("Metal3", itest_column[0], 0, itest_column[1], row_y[0] + finger - 3.5)

    # base switch XSWP, its well on BIAS
    # one row of 60 um fingers, for 200 extracted devices
    finger = 60.0
    bars = bar_rows(finger)
    for y0 in (11.0,):
        devices, taps = tapped_row(pen, "pmosHV", 0.45, finger, [40] * 5, 60, y0)
        box("Metal2", 60, y0 + 1, 239.5, y0 + 2.5)
        for tap in taps:
            pen.cuts("Via1", tap + 0.08, y0 + 1, tap + 0.92, y0 + 2.5)
        box("Metal2", 57, y0 + finger + 0.1, 239.5, y0 + finger + 0.9)
        for _, _, strips, comb in devices:
            pen.comb_cuts(comb)
            for by1, by2, parity in bars:
                pen.strip_cuts(strips, parity, y0 + by1, y0 + by2)
        for by1, by2, _ in bars:
            box("Metal2", devices[0][0] - 0.1, y0 + by1, devices[-1][1] + 0.1, y0 + by2)
        switch_columns = [(start + 1.5, start + 5.5, 1) for start, *_ in devices] + \
                         [(start + 20, start + 24, 0) for start, *_ in devices]
        column_vias(pen, switch_columns, bars + [(1, 2.5, 0)], y0, [(60, 239.5)])
    for cx1, cx2, parity in switch_columns:
        if parity == 1:
            box("Metal3", cx1, 4, cx2, 11 + bars[-1][1])
            pen.cuts("Via2", cx1, 4, cx2, 8)
        else:
            box("Metal3", cx1, 12, cx2, 81)
            pen.cuts("Via2", cx1, 77, cx2, 81)
    box("NWell", 59, 10, 240.5, 76)
    box("ThickGateOx", 59, 10, 240.5, 76)
    box("Metal3", 57, 24.2, 58.5, 71.9)  # TESTB to the comb line
    for y1, y2 in ((24.2, 25.2), (71.1, 71.9)):
        pen.cuts("Via2", 57, y1, 58.5, y2)

    # XSWN
    strips, comb = pen.mos("nmosHV", 0.45, 25.0, 40, 20, 46)
    pen.tap("ptap1", 18, 46, 1, 25)
    box("Metal1", 0.5, 46.1, 19, 47)
    box("ThickGateOx", 19.4, 45.4, 54.1, 72.2)
    bars = bar_rows(25.0)
    for by1, by2, parity in bars:
        pen.strip_cuts(strips, parity, 46 + by1, 46 + by2)
        box("Metal2", 19.9, 46 + by1, 53.6, 46 + by2)
    column_vias(pen, [(24, 28, 0), (40, 44, 1)], bars, 46, [(19.9, 53.6)])
    box("Metal2", 20, 71.1, 53.5, 71.9)      # TESTON
    pen.comb_cuts(comb)
    box("Metal3", 24, 4, 28, 70.5)           # BANKB
    pen.cuts("Via2", 24, 4, 28, 8)
    box("Metal3", 40, 50, 44, 81)            # BIAS
    pen.cuts("Via2", 40, 77, 44, 81)

    # test buffer, XOFFB and XOFFG
    box("Metal1", 0.5, 10.5, 52, 12)         # GND rail
    pen.tap("ptap1", 3, 10.75, 48, 1)
    box("Metal1", 5, 38, 52, 39.5)           # VCC rail
    pen.tap("ntap1", 5.5, 38.25, 46, 1)
    box("NWell", 4, 25.6, 53, 40.2)
    box("ThickGateOx", 4, 12.4, 53, 40.2)
    pen.stack(vcc_west[0], 38, vcc_west[1], 39.5)

    def sources_down(strips, y0):
        for strip in strips[0::2]:
            box("Metal1", strip - 0.145, 12, strip + 0.145, y0)

    def sources_up(strips, y_top):
        for strip in strips[0::2]:
            box("Metal1", strip - 0.145, y_top, strip + 0.145, 38)

    inv1n, _ = pen.mos("nmosHV", 0.45, 10.0, 2, 7, 13)
    inv1p, _ = pen.mos("pmosHV", 0.45, 10.0, 4, 7, 27, comb="bottom")
    inv2n, _ = pen.mos("nmosHV", 0.45, 4.0, 1, 44, 13)
    inv2p, _ = pen.mos("pmosHV", 0.45, 8.0, 1, 44, 27, comb="bottom")
    offb, _ = pen.mos("nmosHV", 0.45, 2.0, 1, 25, 13)
    offg, offg_comb = pen.mos("pmosHV", 0.45, 10.0, 2, 49, 27, comb="bottom")
    for strips in (inv1n, inv2n, offb):
        sources_down(strips, 13)
    sources_up(inv1p, 37)
    sources_up(inv2p, 35)
    sources_up(offg, 37)

    # TEST into the first inverter
    box("Metal1", 7.0, 23.27, 7.4, 26.73)
    box("Metal1", 5.2, 24.3, 7.4, 25.3)
    pen.stack(5.2, 24.3, 7.4, 25.3, 1, 2)
    box("Metal3", 5.0, 0, 7.6, 25.3)
    pen.cuts("Via2", 5.2, 24.3, 7.4, 25.3)

    # TESTB
    pen.cuts("Via1", 7.835, 20, 8.125, 22.5, mx=0.05)
    pen.strip_cuts(inv1p, 1, 28, 30)
    box("Metal2", 7.83, 20, 8.13, 30)
    box("Metal2", 7.83, 28, 9.79, 30)
    box("Metal2", 7.83, 24.2, 58.5, 25.2)
    box("Metal1", 44.4, 17.27, 44.75, 26.73)
    pen.cuts("Via1", 44.4, 24.2, 44.75, 25.2)
    box("Metal1", 25.4, 15.27, 25.8, 25.2)
    pen.cuts("Via1", 25.4, 24.2, 25.8, 25.2)

    # XOFFB drain on the BANKB column
    pen.cuts("Via1", 25.835, 13.2, 26.125, 14.8, mx=0.05)
    box("Metal2", 25.7, 13.1, 26.3, 14.9)
    pen.cuts("Via2", 25.7, 13.1, 26.3, 14.9)

    # TESTON up to the XSWN comb, over to the XOFFG comb
    for y1, y2 in ((13.3, 16.7), (28, 34)):
        pen.cuts("Via1", 44.835, y1, 45.125, y2, mx=0.05)
        box("Metal2", 44.68, y1 - 0.1, 45.28, y2 + 0.1)
        pen.cuts("Via2", 44.68, y1 - 0.1, 45.28, y2 + 0.1)
    box("Metal3", 44.68, 13.2, 45.28, 71.9)
    pen.cuts("Via2", 44.68, 71.1, 45.28, 71.9)
    box("Metal2", 44.68, 26.2, 50.96, 26.9)
    pen.cuts("Via2", 44.68, 26.2, 45.28, 26.9)
    pen.cuts("Via1", 49.1, offg_comb[1], 50.86, offg_comb[3], my=0.03)

    # XOFFG drain up to the COL bus
    pen.cuts("Via1", 49.835, 29, 50.125, 36, mx=0.05)
    box("Metal2", 49.7, 28.9, 50.26, 36.1)
    pen.cuts("Via2", 49.7, 28.9, 50.26, 36.1)
    box("Metal3", 49.63, 28.9, 50.33, 93)
    pen.cuts("Via2", 49.63, 83, 50.33, 93)

    # terminals
    edge = {"BANKB": (4, 8), "BIAS": (77, 81), "COL": (83, 93), "VCC": (327, 337)}
    terminals = {}
    for net, (y1, y2) in edge.items():
        box("Metal3", 0, y1, 3, y2)
        pen.cuts("Via2", 0, y1, 3, y2)
        terminals[net] = [("Metal3", db.DBox(x, y + y1, x + 3, y + y2))]
    # the VCC columns under the north pad carry its vias, since a second Via2 array would overlap theirs
    box("Metal3", 160, 327, 190, REPLICA_HEIGHT)
    terminals["VCC"].append(("Metal3", db.DBox(x + 160, y + 327, x + 190, y + REPLICA_HEIGHT)))
    box("Metal2", 0, 200, 3, 204)
    pen.cuts("Via1", 0.5, 200, 1.5, 204)
    box("Metal3", 0, 200, 3, 204)
    pen.cuts("Via2", 0, 200, 3, 204)
    terminals["GND"] = [("Metal3", db.DBox(x, y + 200, x + 3, y + 204))]
    terminals["TEST"] = [("Metal3", db.DBox(x + 5.0, y, x + 7.6, y + 3))]
    terminals["ITEST"] = [("Metal3", db.DBox(x + itest_column[0], y, x + itest_column[1], y + 3))]
    return terminals


# core

CHANNEL = 30.0
TRACK_PITCH = 3.5
TRACK_WIDTH = 1.6
STUB_WIDTH = 1.0
RAIL_Y = -14.0


def size_of(draw):
    """Width and height of a piece, drawn once into a scratch layout."""
    layout = new_layout()
    cell = layout.create_cell("scratch")
    draw(layout, cell, 0, 0)
    found = cell.dbbox()
    return found.right, found.top


def channel(cell, west, east, x_west, x_east, order, through=()):
    """Joins each net's terminals on the facing edges of two pieces through a metal4 track of its own.
    A net in `through` keeps its track running south to the rail."""
    stubs = []
    for side, terminals, edge in (("west", west, x_west), ("east", east, x_east)):
        for net, places in terminals.items():
            if net not in order:
                continue
            for metal, found in places:
                if abs((found.right if side == "west" else found.left) - edge) > 1e-3:
                    continue
                width = min(found.height(), 8.0 if net in ("COL", "GND", "VCC") else STUB_WIDTH)
                stubs.append((net, side, found.center().y, width, found))
    tracks = {net: x_west + 2.0 + TRACK_PITCH * (k + 0.5) for k, net in enumerate(order)}
    if max(tracks.values()) + TRACK_WIDTH > x_east - 2.0:
        raise RuntimeError("the channel is too narrow for its tracks")

    # stubs are boxes from the piece's edge to the far side of their track
    def reach(net, side, found):
        start = found.right - 1.0 if side == "west" else found.left + 1.0
        end = tracks[net] + (TRACK_WIDTH / 2 if side == "west" else -TRACK_WIDTH / 2)
        return min(start, end), max(start, end)

    for net, side, y, width, found in stubs:
        for other, other_side, other_y, other_width, other_found in stubs:
            if net == other or abs(y - other_y) >= (width + other_width) / 2 + 0.3:
                continue
            left, right = reach(net, side, found)
            other_left, other_right = reach(other, other_side, other_found)
            if left < other_right + 0.3 and other_left < right + 0.3:
                raise RuntimeError(f"{net} and {other} stubs cross near y = {y:.2f}")

    for net, side, y, width, found in stubs:
        left, right = reach(net, side, found)
        box(cell, "Metal3", left, y - width / 2, right, y + width / 2)
        via(cell, tracks[net], y, "Metal3", "Metal4", 2, max(1, min(6, int(width / 0.5))))
    for net in order:
        heights = [y for stub_net, _, y, _, _ in stubs if stub_net == net]
        if not heights:
            raise RuntimeError(f"{net} has no terminal on either side of the channel")
        low = RAIL_Y if net in through else min(heights)
        wire(cell, "Metal4", [(tracks[net], low), (tracks[net], max(heights))], TRACK_WIDTH)
    return {net: (tracks[net], min(y for stub_net, _, y, _, _ in stubs if stub_net == net)) for net in order}


def draw(path):
    layout = new_layout()
    core = layout.create_cell("pa_core")

    # pieces west to east, linearizer, output array, replica divider
    linearizer_width, _ = size_of(draw_linearizer)
    array_width, _ = size_of(draw_array)
    x_array = linearizer_width + CHANNEL
    x_replica = x_array + array_width + CHANNEL
    linearizer = draw_linearizer(layout, core, 0, -10.0)
    array = draw_array(layout, core, x_array, 20.0)
    replica = draw_replica(layout, core, x_replica, 0)

    west = channel(core, linearizer, array, linearizer_width, x_array, ["GND", "VCC", "BASE", "B2", "X", "BIAS"],
                   through=["BIAS"])
    east = channel(core, array, replica, x_array + array_width, x_replica, ["VCC", "GND", "BANKB", "COL", "BIAS"],
                   through=["BIAS"])

    # bias runs under the output array on metal5
    via(core, west["BIAS"][0], RAIL_Y, "Metal4", "Metal5", 2, 2)
    via(core, east["BIAS"][0], RAIL_Y, "Metal4", "Metal5", 2, 2)
    wire(core, "Metal5", [(west["BIAS"][0], RAIL_Y), (east["BIAS"][0], RAIL_Y)], TRACK_WIDTH)

    # ports and probed nets
    labels = {
        "IN": array["IN"][0], "OUT": array["OUT"][0], "IREF": linearizer["IREF"][0], "TEST": replica["TEST"][0],
        "ITEST": replica["ITEST"][0], "MID": array["MID"][0], "CBB": array["CBB"][0], "Y": linearizer["Y"][0],
        "B3": linearizer["B3"][0], "E4": linearizer["E4"][0], "D4": linearizer["D4"][0], "RET": linearizer["RET"][0],
    }
    for net, (metal, found) in labels.items():
        centre = found.center()
        label(core, metal, net, centre.x, centre.y)
    for net, tracks in (("VCC", west), ("GND", west), ("BASE", west), ("B2", west), ("X", west), ("BIAS", west),
                        ("BANKB", east), ("COL", east)):
        label(core, "Metal4", net, *tracks[net])

    layout.write(str(path))
    return layout, core


def picture(gds, png):
    """A small picture of the layout, with the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.join(PDK, "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 480)


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_core.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout, core = draw(target)
    size = core.dbbox()
    print(f"pa_core {size.width():.1f} x {size.height():.1f} um")
    if len(sys.argv) > 2:
        picture(target, sys.argv[2])
