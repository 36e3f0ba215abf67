import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import klayout.db as db  # noqa: E402

PITCH_X, PITCH_Y, ROWS = 7.11, 6.7, 10
# columns west to east: edge taps (D), q1 (A), bank (B), q2 (C)
COLUMNS = "D" + "BAABBAABBA" + "CC" + "ABBAABBAAB" + "D"
Q2_ROWS = range(2, 8)
WIDTH = 186.0

VIA = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
       "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1")}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def draw(layout, cell, x, y):
    """Draws the piece into `cell` with its lower-left corner at (x, y) um.
    Returns {net: [(metal_name, DBox), ...]}: the terminals where the level above connects each exposed net."""

    def rect(name, x1, y1, x2, y2):
        kit.box(cell, name, x + x1, y + y1, x + x2, y + y2)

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
            via = next(name for name, pair in VIA.items() if pair == (lower, upper))
            margin = 0.45 if via == "TopVia1" else 0.1
            vias(via, x1 + margin, y1 + margin, x2 - margin, y2 - margin)

    def put(child, px, py, rotation=0):
        kit.place(cell, child, x + px, y + py, rotation)

    npn = kit.kit_npn(layout)
    qcb = kit.pcell(layout, "npn13G2", Nx=4)
    tap_long = kit.pcell(layout, "ptap1", w="1u", l="5u")
    tap_short = kit.pcell(layout, "ptap1", w="1u", l="2u")

    def centre(column):
        return 11.9 + PITCH_X * column

    def row(j):
        return array_bottom + 3.35 + PITCH_Y * j

    # south stack
    base_bus, b2_bus, bankb_bus, gnd_south = (49, 52), (53, 55), (56, 58), (59, 67)
    array_bottom = gnd_south[1]
    top = array_bottom + ROWS * PITCH_Y
    gnd_north, col_bus, x_bus, mid_band = (top, top + 8), (top + 9, top + 16), (top + 17, top + 19), (top + 20, top + 30)
    height = top + 52

    a_columns = [i for i, kind in enumerate(COLUMNS) if kind == "A"]
    b_columns = [i for i, kind in enumerate(COLUMNS) if kind == "B"]
    c_columns = [i for i, kind in enumerate(COLUMNS) if kind == "C"]
    east = centre(len(COLUMNS) - 1) + 2.3

    rect("Metal3", 0, gnd_south[0], WIDTH, gnd_south[1])
    rect("Metal3", 0, gnd_north[0], WIDTH, gnd_north[1])
    rect("Metal3", 0, base_bus[0], centre(a_columns[-1]) + 2.3, base_bus[1])
    rect("Metal3", 0, b2_bus[0], centre(c_columns[-1]) + 2.3, b2_bus[1])
    rect("Metal3", centre(b_columns[0]) + 1.02, bankb_bus[0], WIDTH, bankb_bus[1])
    rect("Metal3", centre(b_columns[0]) - 3.9, col_bus[0], WIDTH, col_bus[1])
    rect("Metal3", 0, x_bus[0], centre(c_columns[-1]) - 1.02, x_bus[1])
    rect("Metal3", centre(a_columns[0]) - 3.9, mid_band[0], centre(a_columns[-1]) - 1.02, mid_band[1])
    rect("Metal2", centre(a_columns[0]) - 3.9, mid_band[0], centre(a_columns[-1]) - 1.02, mid_band[1])

    # unit array
    for i, kind in enumerate(COLUMNS):
        xc = centre(i)
        rect("Metal3", xc - 3.9, array_bottom, xc + 2.3, top)
        for j in range(ROWS):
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
            for j in range(ROWS):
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
    rect("Metal2", 0, vcc_line[0], WIDTH, vcc_line[1])
    stack("Metal2", "Metal3", 0, top + 49, 3, top + 52)
    stack("Metal2", "Metal3", WIDTH - 3, top + 49, WIDTH, top + 52)

    # base bypass and bias divider east of the common base
    put(kit.pcell(layout, "rppd", w="20u", l="0.5u"), 81, top + 35)
    put(kit.pcell(layout, "rppd", w="2u", l="2u"), 104, top + 33)
    put(kit.pcell(layout, "rppd", w="2u", l="18u"), 128, top + 32.3, 1)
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
    put(tap_long, 20.4, top + 30.5)
    stack("Metal1", "Metal5", 20.48, top + 30.66, 21.32, top + 35.34)

    # bypass capacitor in two halves, since one cmim may not exceed 5625 um2
    bypass = kit.pcell(layout, "cmim", w="80u", l="40u")
    for left in (12, 96):
        put(bypass, left, top + 1.2)
        for pad in range(4):
            stack("Metal3", "Metal5", left + 3 + 20 * pad, top + 1.0, left + 13 + 20 * pad, top + 7.5)
    stack("Metal3", "Metal5", 93.2, top + 36.0, 94.8, top + 38.0)
    rect("TopMetal1", 91.5, top + 35.6, 96.5, top + 38.4)
    vias("TopVia1", 93.3, top + 36.1, 94.7, top + 37.9)

    # feedback resistor at the west end of the output band
    put(kit.pcell(layout, "rppd", w="1u", l="7.5u"), 19, top + 37, 1)
    stack("Metal1", "Metal3", 19.13, top + 36.9, 21, top + 38.1)
    rect("Metal3", 18.5, top + 36.9, 21, out_band[0])
    rect("Metal1", 3, top + 37.02, 11.37, top + 37.98)
    vias("Via1", 3.1, top + 37.1, 4.4, top + 37.9)
    rect("Metal2", 3, 32, 4.5, top + 37.98)

    # feedback capacitor on the base bus
    feedback = kit.pcell(layout, "cmim", w="11.5u", l="11.5u")
    put(feedback, 8, 30)
    rect("Metal3", 8, 38, 19.5, base_bus[0])
    stack("Metal3", "Metal5", 8.2, 38.2, 19.3, 41.5)
    rect("TopMetal1", 2.6, 31.5, 9, 35.5)
    stack("Metal2", "Metal5", 3, 32, 6.8, 35)
    vias("TopVia1", 3.1, 32.1, 6.7, 34.9)

    # input capacitor and its shunt resistor
    coupling = kit.pcell(layout, "cmim", w="40u", l="40u")
    put(coupling, 30, 7)
    rect("Metal3", 30, 43, 70, base_bus[0])
    stack("Metal3", "Metal5", 30.2, 43.2, 69.8, 47.2)
    rect("TopMetal1", 44, 2.0, 56, 8)
    stack("Metal3", "Metal5", 45, 2.4, 55, 5.8)
    vias("TopVia1", 45.1, 2.5, 54.9, 5.4)
    rect("Metal3", 45, 0, 58, 5.8)
    put(kit.pcell(layout, "rppd", w="2u", l="0.9u"), 59.3, 1.5)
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
        "VCC": [term("Metal3", 0, top + 49, 3, top + 52), term("Metal3", WIDTH - 3, top + 49, WIDTH, top + 52)],
        "GND": [term("Metal3", 0, gnd_south[0], 3, gnd_south[1]), term("Metal3", 0, gnd_north[0], 3, gnd_north[1]),
                term("Metal3", WIDTH - 3, gnd_south[0], WIDTH, gnd_south[1]),
                term("Metal3", WIDTH - 3, gnd_north[0], WIDTH, gnd_north[1])],
        "COL": [term("Metal3", WIDTH - 3, col_bus[0], WIDTH, col_bus[1])],
        "BANKB": [term("Metal3", WIDTH - 3, bankb_bus[0], WIDTH, bankb_bus[1])],
        "OUT": [term("Metal3", 8, height - 2, 78.5, height)],
        "IN": [term("Metal3", 45, 0, 55, 2)],
        "MID": [term("Metal3", 84, mid_band[0] + 2, 88, mid_band[1] - 2)],
        "CBB": [term("Metal3", 106.3, top + 30.9, 109.3, top + 32.9)],
    }


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "/tmp/run_array"
    layout = kit.new_layout()
    cell = layout.create_cell("part_array")
    terminals = draw(layout, cell, 0, 0)
    for net, boxes in terminals.items():
        for metal, area in boxes:
            kit.label(cell, metal, net, area.center().x, area.center().y)
    os.makedirs(os.path.join(folder, "build", "gds"), exist_ok=True)
    layout.write(os.path.join(folder, "build", "gds", "part_array.gds"))
    print("part_array", cell.dbbox())
