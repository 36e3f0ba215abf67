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
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL_PURPOSE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut size, pitch and default margin inside a drawn pad, from each metal up to the next
CUTS = {"Via1": (0.19, 0.48, 0.1), "Via2": (0.19, 0.48, 0.1), "Via3": (0.19, 0.48, 0.1), "Via4": (0.19, 0.48, 0.1),
        "TopVia1": (0.42, 0.84, 0.45)}
VIAS = list(CUTS)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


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
    """A variant of one of the kit's PCells (rppd, cmim, pmosHV, nmosHV, ptap1, ntap1, via_stack, npn13G2)."""
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def spots(low, high, size, pitch):
    """Cut positions, centred and on the 5 nm grid, that fit between low and high."""
    if high - low < size - 1e-6:
        raise ValueError(f"no room for a cut in {low:.3f}..{high:.3f}")
    count = int((high - low - size) / pitch + 1e-6) + 1
    start = low + (high - low - size - (count - 1) * pitch) / 2
    return [snap(start + index * pitch) for index in range(count)]


class Pen:
    """Draws into a cell in um, relative to an origin at (x, y)."""

    def __init__(self, cell, x=0.0, y=0.0):
        self.cell, self.x, self.y = cell, x, y
        self.layout = cell.layout()

    def box(self, name, x1, y1, x2, y2):
        shape = db.DBox(self.x + min(x1, x2), self.y + min(y1, y2), self.x + max(x1, x2), self.y + max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYER[name])).insert(shape)

    def wire(self, name, points, width):
        """A Manhattan path through the points, with square ends half a width beyond each."""
        path = db.DPath([db.DPoint(self.x + px, self.y + py) for px, py in points], width, width / 2, width / 2)
        self.cell.shapes(self.layout.layer(*LAYER[name])).insert(path.polygon())

    def cuts(self, name, x1, y1, x2, y2, mx=0.0, my=None):
        """An array of cuts filling the box, kept mx and my inside its edges."""
        size, pitch, _ = CUTS[name]
        my = mx if my is None else my
        for cx in spots(min(x1, x2) + mx, max(x1, x2) - mx, size, pitch):
            for cy in spots(min(y1, y2) + my, max(y1, y2) - my, size, pitch):
                self.box(name, cx, cy, cx + size, cy + size)

    def stack(self, low, high, x1, y1, x2, y2, margin=None):
        """Pads on every metal from low to high, with full cut arrays between them."""
        levels = range(METALS.index(low), METALS.index(high) + 1)
        for level in levels:
            self.box(METALS[level], x1, y1, x2, y2)
        for level in levels[:-1]:
            cut = VIAS[level]
            self.cuts(cut, x1, y1, x2, y2, CUTS[cut][2] if margin is None else margin)

    def via(self, x, y, bottom, top, columns=2, rows=2):
        """The kit's via_stack PCell, centred at (x, y)."""
        if METALS.index(bottom) >= METALS.index(top):
            raise ValueError(f"no via from {bottom} up to {top}")
        self.place(pcell(self.layout, "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                         vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1), x, y)

    def place(self, child, x, y, rotation=0):
        trans = db.DTrans(rotation, False, db.DVector(self.x + x, self.y + y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def device(self, name, x, y, rotation=0, **parameters):
        self.place(pcell(self.layout, name, **parameters), x, y, rotation)

    def tap(self, kind, x, y, w, h):
        self.device(kind, x, y, w=f"{w:g}u", l=f"{h:g}u")

    def terminal(self, name, x1, y1, x2, y2):
        return name, db.DBox(self.x + x1, self.y + y1, self.x + x2, self.y + y2)

    def label(self, name, text, x, y):
        layer = self.layout.layer(LAYER[name][0], LABEL_PURPOSE)
        self.cell.shapes(layer).insert(db.DText(text, self.x + x, self.y + y))


def npn_tap(pen, x, y):
    """Contacts on the bottom of the ring of a kit npn13G2 at (x, y); the ring is the device's substrate tie."""
    for k in range(13):
        cx = x - 2.4 + 0.4 * k
        pen.box("Cont", cx - 0.08, y - 2.96, cx + 0.08, y - 2.80)
    pen.box("Metal1", x - 2.5, y - 3.03, x + 2.5, y - 2.73)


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

    def __init__(self, pen):
        self.pen = pen
        self.ends = {net: [] for net in LINEARIZER_TRACKS}

    def track(self, net):
        return LINEARIZER_TRACK_X0 + LINEARIZER_TRACK_PITCH * LINEARIZER_TRACKS.index(net)

    def stub(self, net, x, y, source="Metal1", width=0.5):
        pen = self.pen
        if source == "Metal1":
            pen.via(x, y, "Metal1", "Metal2", 1, 1)
        elif source != "Metal2":
            pen.via(x, y, "Metal2", source)
        east = self.track(net)
        pen.wire("Metal2", [(x, y), (east, y)], width)
        pen.via(east, y, "Metal2", "Metal3")
        self.ends[net].append(y)

    def finish(self, top):
        pen, terminals = self.pen, {}
        edge = LINEARIZER_WIDTH
        for net in LINEARIZER_TRACKS:
            x = self.track(net)
            low = 0 if net in LINEARIZER_SOUTH else min(self.ends[net]) - 1
            high = max(self.ends[net]) + 1
            if net in LINEARIZER_SOUTH:
                pen.box("Metal3", x - 1.0, 0, x + 1.0, 2.0)
                terminals.setdefault(net, []).append(pen.terminal("Metal3", x - 1.0, 0, x + 1.0, 2.0))
            if net in LINEARIZER_EAST:
                y = top + 3.0 * LINEARIZER_EAST.index(net)
                high = y + 0.5
                pen.via(x, y, "Metal2", "Metal3")
                pen.wire("Metal2", [(x, y), (edge - 1.0, y)], 1.0)
                pen.via(edge - 1.0, y, "Metal2", "Metal3")
                pen.box("Metal3", edge - 2.0, y - 1.0, edge, y + 1.0)
                terminals.setdefault(net, []).append(pen.terminal("Metal3", edge - 2.0, y - 1.0, edge, y + 1.0))
            pen.wire("Metal3", [(x, low), (x, high)], LINEARIZER_TRACK_WIDTH)
            if net not in terminals:
                terminals[net] = [pen.terminal("Metal3", x - 0.6, low, x + 0.6, high)]
        return terminals


def capacitor(router, x, y, size, top_net, bottom_net):
    pen = router.pen
    pen.device("cmim", x, y, w=f"{size}u", l=f"{size}u")

    # bottom plate tab on metal5, top plate tab on topmetal1, both off the east side
    pen.box("Metal5", x + size, y + 1.0, x + size + 3.0, y + 3.0)
    router.stub(bottom_net, x + size + 2.0, y + 2.0, "Metal5")
    pen.box("TopMetal1", x + size - 2.0, y + size - 6.0, x + size + 5.0, y + size - 2.0)
    router.stub(top_net, x + size + 3.5, y + size - 4.0, "TopMetal1")


def resistor(router, x, y, w, l, low_net, high_net, low_stub, high_stub):
    """A vertical rppd; each end runs on metal1 to its own stub height."""
    pen = router.pen
    pen.device("rppd", x, y, w=f"{w}u", l=f"{l}u")
    middle = x + w / 2
    pen.wire("Metal1", [(middle, y - 0.28), (middle, low_stub)], 0.3)
    router.stub(low_net, middle, low_stub)
    pen.wire("Metal1", [(middle, y + l + 0.28), (middle, high_stub)], 0.3)
    router.stub(high_net, middle, high_stub)


def draw_linearizer(layout, cell, x, y):
    pen = Pen(cell, x, y)
    router = Router(pen)
    npn = kit_npn(layout)

    # capacitors
    capacitor(router, 2, 2, 60, "X", "GND")
    capacitor(router, 2, 68, 40, "Y", "GND")
    capacitor(router, 50, 80, 25, "BASE", "E4")

    # q3 and q4, q4 at the east end
    row = 118.0
    units = [8.0 + 7.4 * k for k in range(5)]
    for ux in units:
        pen.place(npn, ux, row)
    q3, q4 = units[:4], units[4]
    base, collector = row - 1.14, row + 1.135
    pen.box("Metal2", 1.85, base - 0.1, q3[-1] + 0.6, base + 0.105)
    pen.box("Metal2", 3.05, collector - 0.115, q3[-1] + 0.6, collector + 0.115)
    for ux in q3:
        pen.box("Via1", ux - 0.095, base - 0.095, ux + 0.095, base + 0.095)
        pen.box("Via1", ux - 0.095, collector - 0.095, ux + 0.095, collector + 0.095)
        pen.via(ux, row, "Metal2", "Metal3")
    pen.wire("Metal3", [(q3[0], row), (q3[-1], row)], 0.8)

    # q3 rails leave to the west and turn north past the cells
    pen.box("Metal2", 1.85, base - 0.1, 2.15, row + 6.4)
    router.stub("B3", 2.0, row + 6.4, "Metal2")
    pen.box("Metal2", 3.05, collector - 0.115, 3.35, row + 4.6)
    router.stub("Y", 3.2, row + 4.6, "Metal2")
    pen.via(q3[-1], row + 5.5, "Metal2", "Metal3")
    pen.wire("Metal3", [(q3[-1], row), (q3[-1], row + 5.5)], 0.8)
    router.stub("GND", q3[-1], row + 5.5, "Metal2")

    # q4 pins straight east
    pen.wire("Metal1", [(q4 + 0.9, base), (q4 + 2.5, base)], 0.24)
    router.stub("Y", q4 + 2.5, base)
    pen.wire("Metal1", [(q4 + 0.9, collector), (q4 + 2.5, collector), (q4 + 2.5, collector + 1.6)], 0.24)
    router.stub("D4", q4 + 2.5, collector + 1.6)
    router.stub("E4", q4, row, "Metal2")

    # substrate ties on the rings
    for ux in units:
        npn_tap(pen, ux, row)
    pen.wire("Metal1", [(units[0], row - 2.88), (units[-1] + 5.0, row - 2.88)], 0.3)
    router.stub("GND", units[-1] + 5.0, row - 2.88)

    # return mirror, one 42-finger pmos: the centre drain is xmd, the other twenty are xmr01 to xmr20 on ret
    length, fingers, finger = 0.45, 42, 2.5
    pitch = length + 0.38
    mx, my = 2.0, 130.0
    pen.device("pmosHV", mx, my, w=f"{fingers * finger:g}u", l=f"{length}u", ng=fingers)
    strips = [mx + 0.15 + pitch * k for k in range(fingers + 1)]
    heads = [mx + 0.34 + length / 2 + pitch * k for k in range(fingers)]
    for cx in heads:
        pen.box("GatPoly", cx - length / 2, my + finger + 0.18, cx + length / 2, my + finger + 0.8)
        pen.box("Cont", cx - 0.08, my + finger + 0.57, cx + 0.08, my + finger + 0.73)
    pen.box("GatPoly", heads[0] - length / 2, my + finger + 0.5, heads[-1] + length / 2, my + finger + 0.8)
    pen.box("Metal1", heads[0] - 0.24, my + finger + 0.52, heads[-1] + 0.24, my + finger + 0.78)
    centre = fingers // 2
    for k, sx in enumerate(strips):
        if k % 2 == 0:
            pen.box("Metal1", sx - 0.08, my - 1.3, sx + 0.08, my)
        elif k == centre:
            pen.box("Metal1", sx - 0.08, my + finger, sx + 0.08, my + finger + 0.6)
        else:
            pen.box("Metal1", sx - 0.145, my + finger - 1.0, sx + 0.145, my + finger - 0.5)
            pen.box("Via1", sx - 0.095, my + finger - 0.845, sx + 0.095, my + finger - 0.655)
    pen.wire("Metal2", [(strips[1] - 0.2, my + finger - 0.75), (strips[-2] + 0.2, my + finger - 0.75)], 0.5)
    router.stub("RET", strips[-2] + 0.2, my + finger - 0.75, "Metal2")
    gate_end = heads[-1] + 0.24
    pen.wire("Metal1", [(gate_end - 0.2, my + finger + 0.65), (gate_end + 2.0, my + finger + 0.65)], 0.26)
    router.stub("D4", gate_end + 2.0, my + finger + 0.65)

    # source bar and nwell tap
    pen.box("Metal1", mx, my - 1.7, strips[-1] + 1.7, my - 1.3)
    pen.tap("ntap1", mx, my - 3.6, round(strips[-1] - mx), 1)
    pen.box("NWell", mx - 0.62, my - 4.0, strips[-1] + 0.62, my)
    pen.wire("Metal1", [(mx + 1.0, my - 3.1), (mx + 1.0, my - 1.5)], 0.4)
    router.stub("VCC", strips[-1] + 1.5, my - 1.5)

    # resistors, each end at its own stub height
    resistors = [
        (2.0, 1.2, "X", "IREF", 148.0, 155.4),
        (1.0, 16.0, "Y", "IREF", 146.8, 167.5),
        (2.0, 5.5, "B2", "X", 145.6, 157.8),
        (4.0, 1.1, "BASE", "X", 144.4, 153.0),
        (4.0, 1.1, "BIAS", "X", 143.2, 154.2),
        (2.0, 2.13, "GND", "E4", 142.0, 156.6),
        (2.0, 1.1, "X", "RET", 140.8, 159.0),
    ]
    for k, (w, l, low, high, low_stub, high_stub) in enumerate(resistors):
        resistor(router, 4.0 + 6.0 * k, 150.0, w, l, low, high, low_stub, high_stub)

    # q3's base lead r2y, two 57.5 um halves in series along the top
    half = pcell(layout, "rppd", w="0.5u", l="57.5u")
    east = 64.0
    for level in (172.0, 175.0):
        pen.place(half, east, level, 1)
    pen.wire("Metal1", [(east - 57.78, 172.25), (east - 57.78, 175.25)], 0.3)
    pen.wire("Metal1", [(east + 0.28, 172.25), (east + 1.2, 172.25)], 0.3)
    router.stub("B3", 65.2, 172.25)
    pen.wire("Metal1", [(east + 0.28, 175.25), (east + 1.2, 175.25)], 0.3)
    router.stub("Y", 65.2, 175.25)

    return router.finish(top=180.0)


# output array

ARRAY_PITCH_X, ARRAY_PITCH_Y, ARRAY_ROWS = 7.11, 6.7, 10
# columns west to east: edge taps (D), q1 (A), bank (B), q2 (C)
ARRAY_COLUMNS = "D" + "BAABBAABBA" + "CC" + "ABBAABBAAB" + "D"
Q2_ROWS = range(2, 8)
ARRAY_WIDTH = 186.0


def draw_array(layout, cell, x, y):
    pen = Pen(cell, x, y)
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

    pen.box("Metal3", 0, gnd_south[0], ARRAY_WIDTH, gnd_south[1])
    pen.box("Metal3", 0, gnd_north[0], ARRAY_WIDTH, gnd_north[1])
    pen.box("Metal3", 0, base_bus[0], centre(a_columns[-1]) + 2.3, base_bus[1])
    pen.box("Metal3", 0, b2_bus[0], centre(c_columns[-1]) + 2.3, b2_bus[1])
    pen.box("Metal3", centre(b_columns[0]) + 1.02, bankb_bus[0], ARRAY_WIDTH, bankb_bus[1])
    pen.box("Metal3", centre(b_columns[0]) - 3.9, col_bus[0], ARRAY_WIDTH, col_bus[1])
    pen.box("Metal3", 0, x_bus[0], centre(c_columns[-1]) - 1.02, x_bus[1])
    pen.box("Metal3", centre(a_columns[0]) - 3.9, mid_band[0], centre(a_columns[-1]) - 1.02, mid_band[1])
    pen.box("Metal2", centre(a_columns[0]) - 3.9, mid_band[0], centre(a_columns[-1]) - 1.02, mid_band[1])

    # unit array
    for i, kind in enumerate(ARRAY_COLUMNS):
        xc = centre(i)
        pen.box("Metal3", xc - 3.9, array_bottom, xc + 2.3, top)
        for j in range(ARRAY_ROWS):
            yr = row(j)
            # the dummy columns hold taps, since an npn13G2 with no current stalls the self-heating model
            if kind == "D" or kind == "C" and j not in Q2_ROWS:
                pen.place(tap_long, xc - 0.5, yr - 2.5)
                pen.cuts("Via1", xc - 0.32, yr - 2.2, xc + 0.32, yr + 2.2)
            else:
                pen.place(npn, xc, yr, 1)
                pen.cuts("Via1", xc - 3.8, yr - 3.0, xc - 1.12, yr + 3.0)
            pen.cuts("Via2", xc - 0.67, yr - 3.1, xc + 0.685, yr + 3.1)
        if kind == "D":
            pen.box("Metal1", xc - 3.9, array_bottom + 0.3, xc - 1.02, top - 0.3)
            pen.box("Metal1", xc + 1.02, array_bottom + 0.3, xc + 2.3, top - 0.3)
            pen.box("Metal2", xc - 3.9, array_bottom + 0.3, xc + 2.3, top - 0.3)
            for j in range(ARRAY_ROWS):
                pen.cuts("Via1", xc + 1.12, row(j) - 3.0, xc + 2.2, row(j) + 3.0)
            pen.place(tap_long, xc - 0.5, gnd_north[0] + 1.5)
            pen.stack("Metal1", "Metal3", xc - 0.42, gnd_north[0] + 1.7, xc + 0.42, gnd_north[0] + 6.3)
            pen.place(tap_long, xc - 0.5, gnd_south[0] + 1.5)
            pen.stack("Metal1", "Metal3", xc - 0.42, gnd_south[0] + 1.7, xc + 0.42, gnd_south[0] + 6.3)
            continue
        pen.box("Metal2", xc - 0.77, array_bottom + 0.3, xc + 0.785, top - 0.3)

        # collectors up to their bus, bases down to theirs
        collector_end = {"A": mid_band[1], "B": col_bus[1], "C": x_bus[1]}[kind]
        collector_bus = {"A": mid_band, "B": col_bus, "C": x_bus}[kind]
        pen.box("Metal1", xc - 3.9, array_bottom + 0.3, xc - 1.02, collector_end)
        pen.box("Metal2", xc - 3.9, array_bottom + 0.3, xc - 1.02, collector_end)
        pen.cuts("Via1", xc - 3.8, top + 0.2, xc - 1.12, collector_end - 0.1)
        pen.cuts("Via2", xc - 3.8, collector_bus[0] + 0.1, xc - 1.12, collector_bus[1] - 0.1)
        base_end = {"A": base_bus, "B": bankb_bus, "C": b2_bus}[kind]
        pen.box("Metal1", xc + 1.02, base_end[0], xc + 2.3, top - 0.3)
        pen.box("Metal2", xc + 1.02, base_end[0], xc + 2.3, base_end[1])
        pen.cuts("Via1", xc + 1.12, base_end[0] + 0.1, xc + 2.2, base_end[1] - 0.1)
        pen.cuts("Via2", xc + 1.12, base_end[0] + 0.1, xc + 2.2, base_end[1] - 0.1)

    # common base, on the a-column grid west of centre
    unit_y = top + 32.5
    cbb_line = (top + 41.8, top + 43.8)
    out_band = (top + 41.5, height)
    qcb_columns = range(2, 10)
    for i in qcb_columns:
        xc = centre(i)
        pen.place(qcb, xc, unit_y, 1)
        pen.box("Metal1", xc - 3.9, unit_y - 0.925, xc - 1.02, unit_y + 6.475)
        pen.box("Metal2", xc - 3.9, unit_y - 0.925, xc - 1.02, out_band[1] - 3.5)
        pen.cuts("Via1", xc - 3.8, unit_y - 0.8, xc - 1.12, unit_y + 6.35)
        pen.box("Metal3", xc - 3.9, unit_y - 0.925, xc - 1.1, out_band[0])
        pen.cuts("Via2", xc - 3.8, unit_y - 0.8, xc - 1.2, out_band[1] - 3.6)
        pen.box("Metal2", xc - 0.77, mid_band[0], xc + 0.785, unit_y + 6.475)
        pen.box("Metal3", xc - 0.77, mid_band[0], xc + 0.785, unit_y + 6.475)
        pen.cuts("Via2", xc - 0.67, mid_band[0] + 0.1, xc + 0.685, unit_y + 6.35)
        pen.box("Metal1", xc + 1.02, unit_y - 0.975, xc + 2.3, cbb_line[1])
    for i in a_columns:
        pen.cuts("Via2", centre(i) - 3.8, mid_band[0] + 0.1, centre(i) - 1.12, mid_band[1] - 0.1)
    west_qcb = centre(qcb_columns[0])
    pen.box("Metal1", west_qcb + 1.02, cbb_line[0], 80.6, cbb_line[1])
    pen.box("Metal3", 8, out_band[0], 78.5, out_band[1])

    # supply line under the output band
    vcc_line = (top + 49.2, top + 51.2)
    pen.box("Metal2", 0, vcc_line[0], ARRAY_WIDTH, vcc_line[1])
    pen.stack("Metal2", "Metal3", 0, top + 49, 3, top + 52)
    pen.stack("Metal2", "Metal3", ARRAY_WIDTH - 3, top + 49, ARRAY_WIDTH, top + 52)

    # base bypass and bias divider east of the common base
    pen.device("rppd", 81, top + 35, w="20u", l="0.5u")
    pen.device("rppd", 104, top + 33, w="2u", l="2u")
    pen.device("rppd", 128, top + 32.3, 1, w="2u", l="18u")
    pen.box("Metal1", 79, top + 33.9, 80.6, cbb_line[1])
    pen.box("Metal1", 79, top + 33.9, 101, top + 34.87)
    pen.box("Metal1", 99, top + 32.0, 101, top + 34.87)
    pen.box("Metal1", 99, top + 32.0, 109.87, top + 32.87)
    pen.stack("Metal1", "Metal3", 106.3, top + 30.9, 109.3, top + 32.9)
    pen.stack("Metal1", "Metal3", 81.02, top + 35.63, 100.98, top + 38.0)
    pen.box("Metal1", 104.02, top + 35.13, 105.98, top + 36.6)
    pen.cuts("Via1", 104.12, top + 35.6, 105.88, top + 36.5)
    pen.box("Metal2", 104.02, top + 35.5, 105.98, vcc_line[1])

    # diode, with a tap, grounded through the bypass plate
    diode_x, diode_y = 133.5, top + 33.3
    pen.place(npn, diode_x, diode_y, 1)
    pen.box("Metal1", 128.13, diode_y - 0.9, diode_x - 1.02, diode_y + 0.9)
    pen.box("Metal1", diode_x - 1.9, diode_y - 0.9, diode_x - 1.02, diode_y + 2.2)
    pen.box("Metal1", diode_x - 1.9, diode_y + 1.4, diode_x + 1.9, diode_y + 2.2)
    pen.box("Metal1", diode_x + 1.02, diode_y - 0.975, diode_x + 1.9, diode_y + 2.2)
    pen.stack("Metal2", "Metal5", diode_x - 0.77, diode_y - 0.925, diode_x + 0.785, diode_y + 0.925)
    pen.place(tap_short, 138.5, top + 32.3)
    pen.stack("Metal1", "Metal5", 138.58, top + 32.46, 139.42, top + 34.14)

    # the diode's own feed from the supply, up to the vcc line
    pen.device("rppd", 143, top + 36, w="0.5u", l="6.3u")
    pen.box("Metal1", 135.0, top + 35.0, 143.48, top + 35.4)
    pen.box("Metal1", 143.02, top + 35.0, 143.48, top + 35.87)
    pen.box("Metal1", 142.9, top + 42.43, 143.6, top + 43.2)
    pen.cuts("Via1", 143.0, top + 42.75, 143.5, top + 43.1)
    pen.box("Metal2", 142.9, top + 42.6, 143.6, vcc_line[1])
    pen.place(tap_long, 20.4, top + 30.5)
    pen.stack("Metal1", "Metal5", 20.48, top + 30.66, 21.32, top + 35.34)

    # bypass capacitor in two halves, since one cmim may not exceed 5625 um2
    bypass = pcell(layout, "cmim", w="80u", l="40u")
    for left in (12, 96):
        pen.place(bypass, left, top + 1.2)
        for pad in range(4):
            pen.stack("Metal3", "Metal5", left + 3 + 20 * pad, top + 1.0, left + 13 + 20 * pad, top + 7.5)
    pen.stack("Metal3", "Metal5", 93.2, top + 36.0, 94.8, top + 38.0)
    pen.box("TopMetal1", 91.5, top + 35.6, 96.5, top + 38.4)
    pen.cuts("TopVia1", 93.3, top + 36.1, 94.7, top + 37.9)

    # feedback resistor at the west end of the output band
    pen.device("rppd", 19, top + 37, 1, w="1u", l="7.5u")
    pen.stack("Metal1", "Metal3", 19.13, top + 36.9, 21, top + 38.1)
    pen.box("Metal3", 18.5, top + 36.9, 21, out_band[0])
    pen.box("Metal1", 3, top + 37.02, 11.37, top + 37.98)
    pen.cuts("Via1", 3.1, top + 37.1, 4.4, top + 37.9)
    pen.box("Metal2", 3, 32, 4.5, top + 37.98)

    # feedback capacitor on the base bus
    pen.device("cmim", 8, 30, w="11.5u", l="11.5u")
    pen.box("Metal3", 8, 38, 19.5, base_bus[0])
    pen.stack("Metal3", "Metal5", 8.2, 38.2, 19.3, 41.5)
    pen.box("TopMetal1", 2.6, 31.5, 9, 35.5)
    pen.stack("Metal2", "Metal5", 3, 32, 6.8, 35)
    pen.cuts("TopVia1", 3.1, 32.1, 6.7, 34.9)

    # input capacitor and its shunt resistor
    pen.device("cmim", 30, 7, w="40u", l="40u")
    pen.box("Metal3", 30, 43, 70, base_bus[0])
    pen.stack("Metal3", "Metal5", 30.2, 43.2, 69.8, 47.2)
    pen.box("TopMetal1", 44, 2.0, 56, 8)
    pen.stack("Metal3", "Metal5", 45, 2.4, 55, 5.8)
    pen.cuts("TopVia1", 45.1, 2.5, 54.9, 5.4)
    pen.box("Metal3", 45, 0, 58, 5.8)
    pen.device("rppd", 59.3, 1.5, w="2u", l="0.9u")
    pen.box("Metal1", 56, 0.5, 61.28, 1.37)
    pen.stack("Metal1", "Metal3", 56, 0.5, 58, 1.37)
    pen.box("Metal1", 59.32, 2.53, 61.28, 4.0)
    pen.cuts("Via1", 59.5, 2.9, 61.1, 3.9)
    pen.box("Metal2", 59.5, 2.8, 61.2, gnd_south[1])
    pen.cuts("Via2", 59.6, gnd_south[0] + 0.2, 61.1, gnd_south[1] - 0.2)
    pen.place(tap_short, 63.5, 1.5)
    pen.box("Metal1", 61.28, 2.6, 63.6, 3.4)

    east = ARRAY_WIDTH - 3
    return {
        "BASE": [pen.terminal("Metal3", 0, base_bus[0], 3, base_bus[1])],
        "B2": [pen.terminal("Metal3", 0, b2_bus[0], 3, b2_bus[1])],
        "X": [pen.terminal("Metal3", 0, x_bus[0], 3, x_bus[1])],
        "VCC": [pen.terminal("Metal3", 0, top + 49, 3, top + 52),
                pen.terminal("Metal3", east, top + 49, ARRAY_WIDTH, top + 52)],
        "GND": [pen.terminal("Metal3", 0, gnd_south[0], 3, gnd_south[1]),
                pen.terminal("Metal3", 0, gnd_north[0], 3, gnd_north[1]),
                pen.terminal("Metal3", east, gnd_south[0], ARRAY_WIDTH, gnd_south[1]),
                pen.terminal("Metal3", east, gnd_north[0], ARRAY_WIDTH, gnd_north[1])],
        "COL": [pen.terminal("Metal3", east, col_bus[0], ARRAY_WIDTH, col_bus[1])],
        "BANKB": [pen.terminal("Metal3", east, bankb_bus[0], ARRAY_WIDTH, bankb_bus[1])],
        "OUT": [pen.terminal("Metal3", 8, height - 2, 78.5, height)],
        "IN": [pen.terminal("Metal3", 45, 0, 55, 2)],
        "MID": [pen.terminal("Metal3", 84, mid_band[0] + 2, 88, mid_band[1] - 2)],
        "CBB": [pen.terminal("Metal3", 106.3, top + 30.9, 109.3, top + 32.9)],
    }


# replica divider and test switches

REPLICA_WIDTH, REPLICA_HEIGHT = 340.0, 340.0
REPLICA_CENTRE = 175.0
# cut margin inside a metal overlap in the replica
MARGIN = 0.06


def bar_rows(finger):
    """Metal2 bars over a row of fingers as (y1, y2, parity). Parity 0 takes the even strips, the sources."""
    bars, y, parity = [], 4.0, 0
    while y + 4.0 <= finger - 0.5:
        bars.append((y, y + 4.0, parity))
        y, parity = y + 5.5, 1 - parity
    return bars


def mos(pen, kind, l, finger, ng, x, y, comb="top", tie_drains=False):
    """Places one PCell, widens its strips and joins its gates with a comb.
    Returns the strip centres and the comb's Metal1 bar."""
    pen.device(kind, x, y, w=f"{finger * ng:g}u", l=f"{l:g}u", ng=ng)
    pitch = l + 0.38
    width = ng * pitch + 0.3
    strips = [snap(x + 0.15 + i * pitch) for i in range(ng + 1)]
    for strip in strips:
        pen.box("Metal1", strip - 0.145, y, strip + 0.145, y + finger)
    gates = [snap(x + 0.34 + i * pitch) for i in range(ng)]
    poly, cont, metal = (y + finger + 0.1, y + finger + 0.32, y + finger + 0.27) if comb == "top" \
        else (y - 0.6, y - 0.48, y - 0.53)
    pen.box("GatPoly", gates[0], poly, gates[-1] + l, poly + 0.5)
    for gate in gates:
        middle = snap(gate + l / 2)
        pen.box("Cont", middle - 0.08, cont, middle + 0.08, cont + 0.16)
    pen.box("Metal1", x, metal, x + width, metal + 0.26)
    if kind == "pmosHV":
        edge = y + finger if comb == "top" else y - 0.8
        pen.box("pSD", x - 0.18, edge, x + width + 0.18, edge + 0.8)
    if tie_drains:
        for strip in strips[1::2]:
            pen.box("Metal1", strip - 0.145, y + finger, strip + 0.145, metal + 0.26)
    return strips, (x, metal, x + width, metal + 0.26)


def strip_cuts(pen, strips, parity, y1, y2):
    for strip in strips[parity::2]:
        pen.cuts("Via1", strip - 0.145, y1, strip + 0.145, y2, 0.05, MARGIN)


def comb_cuts(pen, comb):
    x1, y1, x2, y2 = comb
    pen.cuts("Via1", x1 + 0.1, y1, x2 - 0.1, y2, MARGIN, 0.03)


def tapped_row(pen, kind, l, finger, sizes, x, y, tied=()):
    """Places devices between 1 um tap columns, because LU.a wants a well tie within 20 um of every finger.
    Returns the devices as (start, end, strips, comb) and the tap positions."""
    devices, taps = [], [x]
    cursor = x + 1.6
    for index, ng in enumerate(sizes):
        strips, comb = mos(pen, kind, l, finger, ng, cursor, y, tie_drains=index in tied)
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
                    pen.cuts("Via2", max(cx1, px1), y0 + by1, min(cx2, px2), y0 + by2, MARGIN)


def draw_replica(layout, cell, x, y):
    pen = Pen(cell, x, y)

    # ground ring
    pen.tap("ptap1", 2, 0.5, REPLICA_WIDTH - 4, 1)
    pen.tap("ptap1", 2, REPLICA_HEIGHT - 1.5, REPLICA_WIDTH - 4, 1)
    pen.tap("ptap1", 0.5, 2, 1, REPLICA_HEIGHT - 4)
    pen.tap("ptap1", REPLICA_WIDTH - 1.5, 2, 1, REPLICA_HEIGHT - 4)
    pen.box("Metal1", 0.5, 0.5, REPLICA_WIDTH - 0.5, 1.5)
    pen.box("Metal1", 0.5, REPLICA_HEIGHT - 1.5, REPLICA_WIDTH - 0.5, REPLICA_HEIGHT - 0.5)
    pen.box("Metal1", 0.5, 0.5, 1.5, REPLICA_HEIGHT - 0.5)
    pen.box("Metal1", REPLICA_WIDTH - 1.5, 0.5, REPLICA_WIDTH - 0.5, REPLICA_HEIGHT - 0.5)

    # buses and the VCC lines down both sides
    vcc_west, vcc_east = (13.75, 16.25), (333.75, 336.25)
    pen.box("Metal2", 0, 4, 239.5, 8)            # BANKB
    pen.box("Metal2", 0, 77, 239.5, 81)          # BIAS
    pen.box("Metal2", 0, 83, 306, 93)            # COL
    pen.box("Metal2", 29, 255, 321, 261)         # SD
    pen.box("Metal2", 0, 327, vcc_east[1], 337)  # VCC
    for x1, x2 in (vcc_west, vcc_east):
        pen.box("Metal3", x1, 38 if x1 < 100 else 97, x2, 337)
        pen.cuts("Via2", x1, 327, x2, 337, MARGIN)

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
        pen.box("Metal2", vcc_west[0], y0 + 1, vcc_east[1], y0 + 2.5)
        for tap in taps:
            pen.cuts("Via1", tap + 0.08, y0 + 1, tap + 0.92, y0 + 2.5, MARGIN)
        for x1, x2 in (vcc_west, vcc_east):
            pen.cuts("Via2", x1, y0 + 1, x2, y0 + 2.5, MARGIN)
        for _, _, strips, _ in devices:
            for by1, by2, parity in bars:
                strip_cuts(pen, strips, parity, y0 + by1, y0 + by2)
        spans = [(start - 0.1, end + 0.1) for start, end, _, _ in devices]
        if row == 0:
            pieces, output = [(spans[0][0], spans[3][1]), (spans[5][0], spans[-1][1])], [spans[4]]
            column_vias(pen, [(*so_column, 0), (*itest_column, 1)], bars, y0, output)

            # XMO gate to the neighbouring XMD comb
            neighbour, comb = devices[3][3], devices[4][3]
            jumper = (neighbour[0] + 20, comb[2] - 1)
            pen.box("Metal2", jumper[0], y0 + finger + 0.1, jumper[1], y0 + finger + 0.7)
            pen.cuts("Via1", jumper[0], neighbour[1], neighbour[2] - 0.1, neighbour[3], MARGIN, 0.03)
            pen.cuts("Via1", comb[0] + 0.1, comb[1], jumper[1], comb[3], MARGIN, 0.03)
        else:
            pieces, output = [(spans[0][0], spans[-1][1])], []
        for px1, px2 in pieces + output:
            for by1, by2, _ in bars:
                pen.box("Metal2", px1, y0 + by1, px2, y0 + by2)
        column_vias(pen, columns, bars, y0, pieces)
    top = row_y[-1] + finger
    pen.box("NWell", REPLICA_CENTRE - 157.65, row_y[0] - 1.0, REPLICA_CENTRE + 157.65, top + 1.6)
    pen.box("ThickGateOx", REPLICA_CENTRE - 157.65, row_y[0] - 1.0, REPLICA_CENTRE + 157.65, top + 1.6)

    # resistor array, XRO at its centre
    length = 11.0
    unit = pcell(layout, "rppd", w="5u", l=f"{length:g}u")
    array_y = [265.0, 286.0, 307.0]
    for row, y0 in enumerate(array_y):
        count = 33 if row == 1 else 34
        left = REPLICA_CENTRE - 3 * count
        for index in range(count):
            pen.place(unit, left + 6 * index + 0.5, y0)
        pen.box("Metal1", left + 0.5, y0 + length + 0.13, left + 6 * count - 0.5, y0 + length + 2.0)
        if row == 1:
            pen.box("Metal1", left + 0.5, y0 - 1.9, REPLICA_CENTRE - 3.1, y0 - 0.13)
            pen.box("Metal1", REPLICA_CENTRE + 3.1, y0 - 1.9, left + 6 * count - 0.5, y0 - 0.13)
            pen.box("Metal1", REPLICA_CENTRE - 2.48, y0 - 1.9, REPLICA_CENTRE + 2.48, y0 - 0.13)
            pen.stack("Metal1", "Metal3", 172.6, y0 - 1.9, REPLICA_CENTRE - 0.6, y0 - 0.13, MARGIN)
        else:
            pen.box("Metal1", left + 0.5, y0 - 1.9, left + 6 * count - 0.5, y0 - 0.13)
        for cx1, cx2, parity in columns:
            if cx1 < REPLICA_CENTRE - 102 or cx2 > REPLICA_CENTRE + 102:
                continue
            if parity == 0:
                pen.stack("Metal1", "Metal3", cx1, y0 - 1.9, cx2, y0 - 0.13, MARGIN)
            else:
                pen.stack("Metal1", "Metal3", cx1, y0 + length + 0.13, cx2, y0 + length + 2.0, MARGIN)

    # divider columns
    for cx1, cx2, parity in columns:
        inside = REPLICA_CENTRE - 102 <= cx1 and cx2 <= REPLICA_CENTRE + 102
        if parity == 1:
            pen.box("Metal3", cx1, 83, cx2, top - 3.5)
            pen.cuts("Via2", cx1, 83, cx2, 93, MARGIN)
            if inside:
                pen.box("Metal3", cx1, array_y[0] + length + 0.13, cx2, 337)
                pen.cuts("Via2", cx1, 327, cx2, 337, MARGIN)
        else:
            pen.box("Metal3", cx1, row_y[0] + 4, cx2, array_y[-1] - 0.13 if inside else 261)
            pen.cuts("Via2", cx1, 255, cx2, 261, MARGIN)
    pen.box("Metal3", so_column[0], row_y[0] + 4, so_column[1], array_y[1] - 0.13)
    pen.box("Metal3", itest_column[0], 0, itest_column[1], row_y[0] + finger - 3.5)

    # base switch XSWP, its well on BIAS
    # one row of 60 um fingers, for 200 extracted devices
    finger = 60.0
    bars = bar_rows(finger)
    for y0 in (11.0,):
        devices, taps = tapped_row(pen, "pmosHV", 0.45, finger, [40] * 5, 60, y0)
        pen.box("Metal2", 60, y0 + 1, 239.5, y0 + 2.5)
        for tap in taps:
            pen.cuts("Via1", tap + 0.08, y0 + 1, tap + 0.92, y0 + 2.5, MARGIN)
        pen.box("Metal2", 57, y0 + finger + 0.1, 239.5, y0 + finger + 0.9)
        for _, _, strips, comb in devices:
            comb_cuts(pen, comb)
            for by1, by2, parity in bars:
                strip_cuts(pen, strips, parity, y0 + by1, y0 + by2)
        for by1, by2, _ in bars:
            pen.box("Metal2", devices[0][0] - 0.1, y0 + by1, devices[-1][1] + 0.1, y0 + by2)
        switch_columns = [(start + 1.5, start + 5.5, 1) for start, *_ in devices] + \
                         [(start + 20, start + 24, 0) for start, *_ in devices]
        column_vias(pen, switch_columns, bars + [(1, 2.5, 0)], y0, [(60, 239.5)])
    for cx1, cx2, parity in switch_columns:
        if parity == 1:
            pen.box("Metal3", cx1, 4, cx2, 11 + bars[-1][1])
            pen.cuts("Via2", cx1, 4, cx2, 8, MARGIN)
        else:
            pen.box("Metal3", cx1, 12, cx2, 81)
            pen.cuts("Via2", cx1, 77, cx2, 81, MARGIN)
    pen.box("NWell", 59, 10, 240.5, 76)
    pen.box("ThickGateOx", 59, 10, 240.5, 76)
    pen.box("Metal3", 57, 24.2, 58.5, 71.9)  # TESTB to the comb line
    for y1, y2 in ((24.2, 25.2), (71.1, 71.9)):
        pen.cuts("Via2", 57, y1, 58.5, y2, MARGIN)

    # XSWN, its 33.5 um of active between two substrate ties, because LU.b wants a tie within 20 um of every part
    strips, comb = mos(pen, "nmosHV", 0.45, 25.0, 40, 20, 46)
    pen.tap("ptap1", 18, 46, 1, 25)
    pen.box("Metal1", 0.5, 46.1, 19, 47)
    pen.tap("ptap1", 55, 46, 1, 25)
    pen.box("Metal1", 55, 10.5, 56, 46.5)        # east tie down to the GND rail
    pen.box("ThickGateOx", 19.4, 45.4, 54.1, 72.2)
    bars = bar_rows(25.0)
    for by1, by2, parity in bars:
        strip_cuts(pen, strips, parity, 46 + by1, 46 + by2)
        pen.box("Metal2", 19.9, 46 + by1, 53.6, 46 + by2)
    column_vias(pen, [(24, 28, 0), (40, 44, 1)], bars, 46, [(19.9, 53.6)])
    pen.box("Metal2", 20, 71.1, 53.5, 71.9)      # TESTON
    comb_cuts(pen, comb)
    pen.box("Metal3", 24, 4, 28, 70.5)           # BANKB
    pen.cuts("Via2", 24, 4, 28, 8, MARGIN)
    pen.box("Metal3", 40, 50, 44, 81)            # BIAS
    pen.cuts("Via2", 40, 77, 44, 81, MARGIN)

    # test buffer, XOFFB and XOFFG
    pen.box("Metal1", 0.5, 10.5, 56, 12)         # GND rail
    pen.tap("ptap1", 3, 10.75, 48, 1)
    pen.box("Metal1", 5, 38, 52, 39.5)           # VCC rail
    pen.tap("ntap1", 5.5, 38.25, 46, 1)
    pen.box("NWell", 4, 25.6, 53, 40.2)
    pen.box("ThickGateOx", 4, 12.4, 53, 40.2)
    pen.stack("Metal1", "Metal3", vcc_west[0], 38, vcc_west[1], 39.5, MARGIN)

    def sources_down(strips, y0):
        for strip in strips[0::2]:
            pen.box("Metal1", strip - 0.145, 12, strip + 0.145, y0)

    def sources_up(strips, y_top):
        for strip in strips[0::2]:
            pen.box("Metal1", strip - 0.145, y_top, strip + 0.145, 38)

    inv1n, _ = mos(pen, "nmosHV", 0.45, 10.0, 2, 7, 13)
    inv1p, _ = mos(pen, "pmosHV", 0.45, 10.0, 4, 7, 27, comb="bottom")
    inv2n, _ = mos(pen, "nmosHV", 0.45, 4.0, 1, 44, 13)
    inv2p, _ = mos(pen, "pmosHV", 0.45, 8.0, 1, 44, 27, comb="bottom")
    offb, _ = mos(pen, "nmosHV", 0.45, 2.0, 1, 25, 13)
    offg, offg_comb = mos(pen, "pmosHV", 0.45, 10.0, 2, 49, 27, comb="bottom")
    for strips in (inv1n, inv2n, offb):
        sources_down(strips, 13)
    sources_up(inv1p, 37)
    sources_up(inv2p, 35)
    sources_up(offg, 37)

    # TEST into the first inverter
    pen.box("Metal1", 7.0, 23.27, 7.4, 26.73)
    pen.box("Metal1", 5.2, 24.3, 7.4, 25.3)
    pen.stack("Metal1", "Metal2", 5.2, 24.3, 7.4, 25.3, MARGIN)
    pen.box("Metal3", 5.0, 0, 7.6, 25.3)
    pen.cuts("Via2", 5.2, 24.3, 7.4, 25.3, MARGIN)

    # TESTB
    pen.cuts("Via1", 7.835, 20, 8.125, 22.5, 0.05, MARGIN)
    strip_cuts(pen, inv1p, 1, 28, 30)
    pen.box("Metal2", 7.83, 20, 8.13, 30)
    pen.box("Metal2", 7.83, 28, 9.79, 30)
    pen.box("Metal2", 7.83, 24.2, 58.5, 25.2)
    pen.box("Metal1", 44.4, 17.27, 44.75, 26.73)
    pen.cuts("Via1", 44.4, 24.2, 44.75, 25.2, MARGIN)
    pen.box("Metal1", 25.4, 15.27, 25.8, 25.2)
    pen.cuts("Via1", 25.4, 24.2, 25.8, 25.2, MARGIN)

    # XOFFB drain on the BANKB column
    pen.cuts("Via1", 25.835, 13.2, 26.125, 14.8, 0.05, MARGIN)
    pen.box("Metal2", 25.7, 13.1, 26.3, 14.9)
    pen.cuts("Via2", 25.7, 13.1, 26.3, 14.9, MARGIN)

    # TESTON up to the XSWN comb, over to the XOFFG comb
    for y1, y2 in ((13.3, 16.7), (28, 34)):
        pen.cuts("Via1", 44.835, y1, 45.125, y2, 0.05, MARGIN)
        pen.box("Metal2", 44.68, y1 - 0.1, 45.28, y2 + 0.1)
        pen.cuts("Via2", 44.68, y1 - 0.1, 45.28, y2 + 0.1, MARGIN)
    pen.box("Metal3", 44.68, 13.2, 45.28, 71.9)
    pen.cuts("Via2", 44.68, 71.1, 45.28, 71.9, MARGIN)
    pen.box("Metal2", 44.68, 26.2, 50.96, 26.9)
    pen.cuts("Via2", 44.68, 26.2, 45.28, 26.9, MARGIN)
    pen.cuts("Via1", 49.1, offg_comb[1], 50.86, offg_comb[3], MARGIN, 0.03)

    # XOFFG drain up to the COL bus
    pen.cuts("Via1", 49.835, 29, 50.125, 36, 0.05, MARGIN)
    pen.box("Metal2", 49.7, 28.9, 50.26, 36.1)
    pen.cuts("Via2", 49.7, 28.9, 50.26, 36.1, MARGIN)
    pen.box("Metal3", 49.63, 28.9, 50.33, 93)
    pen.cuts("Via2", 49.63, 83, 50.33, 93, MARGIN)

    # terminals
    edge = {"BANKB": (4, 8), "BIAS": (77, 81), "COL": (83, 93), "VCC": (327, 337)}
    terminals = {}
    for net, (y1, y2) in edge.items():
        pen.box("Metal3", 0, y1, 3, y2)
        pen.cuts("Via2", 0, y1, 3, y2, MARGIN)
        terminals[net] = [pen.terminal("Metal3", 0, y1, 3, y2)]
    # the VCC columns under the north pad carry its vias, since a second Via2 array would overlap theirs
    pen.box("Metal3", 160, 327, 190, REPLICA_HEIGHT)
    terminals["VCC"].append(pen.terminal("Metal3", 160, 327, 190, REPLICA_HEIGHT))
    pen.box("Metal2", 0, 200, 3, 204)
    pen.cuts("Via1", 0.5, 200, 1.5, 204, MARGIN)
    pen.box("Metal3", 0, 200, 3, 204)
    pen.cuts("Via2", 0, 200, 3, 204, MARGIN)
    terminals["GND"] = [pen.terminal("Metal3", 0, 200, 3, 204)]
    terminals["TEST"] = [pen.terminal("Metal3", 5.0, 0, 7.6, 3)]
    terminals["ITEST"] = [pen.terminal("Metal3", itest_column[0], 0, itest_column[1], 3)]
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


def channel(pen, west, east, x_west, x_east, order, through=()):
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
        pen.box("Metal3", left, y - width / 2, right, y + width / 2)
        pen.via(tracks[net], y, "Metal3", "Metal4", 2, max(1, min(6, int(width / 0.5))))
    for net in order:
        heights = [y for stub_net, _, y, _, _ in stubs if stub_net == net]
        if not heights:
            raise RuntimeError(f"{net} has no terminal on either side of the channel")
        low = RAIL_Y if net in through else min(heights)
        pen.wire("Metal4", [(tracks[net], low), (tracks[net], max(heights))], TRACK_WIDTH)
    return {net: (tracks[net], min(y for stub_net, _, y, _, _ in stubs if stub_net == net)) for net in order}


def draw(path):
    layout = new_layout()
    core = layout.create_cell("pa_core")
    pen = Pen(core)

    # pieces west to east, linearizer, output array, replica divider
    linearizer_width, _ = size_of(draw_linearizer)
    array_width, _ = size_of(draw_array)
    x_array = linearizer_width + CHANNEL
    x_replica = x_array + array_width + CHANNEL
    linearizer = draw_linearizer(layout, core, 0, -10.0)
    array = draw_array(layout, core, x_array, 20.0)
    replica = draw_replica(layout, core, x_replica, 0)

    west = channel(pen, linearizer, array, linearizer_width, x_array, ["GND", "VCC", "BASE", "B2", "X", "BIAS"],
                   through=["BIAS"])
    east = channel(pen, array, replica, x_array + array_width, x_replica, ["VCC", "GND", "BANKB", "COL", "BIAS"],
                   through=["BIAS"])

    # bias runs under the output array on metal5
    pen.via(west["BIAS"][0], RAIL_Y, "Metal4", "Metal5")
    pen.via(east["BIAS"][0], RAIL_Y, "Metal4", "Metal5")
    pen.wire("Metal5", [(west["BIAS"][0], RAIL_Y), (east["BIAS"][0], RAIL_Y)], TRACK_WIDTH)

    # ports and probed nets
    labels = {
        "IN": array["IN"][0], "OUT": array["OUT"][0], "IREF": linearizer["IREF"][0], "TEST": replica["TEST"][0],
        "ITEST": replica["ITEST"][0], "MID": array["MID"][0], "CBB": array["CBB"][0], "Y": linearizer["Y"][0],
        "B3": linearizer["B3"][0], "E4": linearizer["E4"][0], "D4": linearizer["D4"][0], "RET": linearizer["RET"][0],
    }
    for net, (metal, found) in labels.items():
        centre = found.center()
        pen.label(metal, net, centre.x, centre.y)
    for net, tracks in (("VCC", west), ("GND", west), ("BASE", west), ("B2", west), ("X", west), ("BIAS", west),
                        ("BANKB", east), ("COL", east)):
        pen.label("Metal4", net, *tracks[net])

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
