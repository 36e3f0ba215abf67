import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402
import kit  # noqa: E402

RUN_FOLDER = "/tmp/run_replica"
PIECE = "part_replica"
WIDTH, HEIGHT = 340.0, 340.0
GRID = 0.005
CUT, CUT_PITCH = 0.19, 0.48
METALS = ["Metal1", "Metal2", "Metal3"]
CUTS = ["Via1", "Via2"]
CENTER = 175.0


def snap(value):
    return round(value / GRID) * GRID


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
            kit.box(self.cell, name, self.x + x1, self.y + y1, self.x + x2, self.y + y2)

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
            self.box(METALS[level - 1], x1, y1, x2, y2)
        for level in range(low, high):
            self.cuts(CUTS[level - 1], x1, y1, x2, y2)

    def place(self, child, x, y):
        kit.place(self.cell, child, self.x + x, self.y + y)

    def tap(self, kind, x, y, w, h):
        self.place(kit.pcell(self.layout, kind, w=f"{w:g}u", l=f"{h:g}u"), x, y)

    def mos(self, kind, l, finger, ng, x, y, comb="top", tie_drains=False):
        """Places one PCell, widens its strips and joins its gates with a comb.
        Returns the strip centres and the comb's Metal1 bar."""
        self.place(kit.pcell(self.layout, kind, w=f"{finger * ng:g}u", l=f"{l:g}u", ng=ng), x, y)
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


def draw(layout, cell, x, y):
    pen = Pen(cell, x, y)
    box = pen.box

    # ground ring
    pen.tap("ptap1", 2, 0.5, WIDTH - 4, 1)
    pen.tap("ptap1", 2, HEIGHT - 1.5, WIDTH - 4, 1)
    pen.tap("ptap1", 0.5, 2, 1, HEIGHT - 4)
    pen.tap("ptap1", WIDTH - 1.5, 2, 1, HEIGHT - 4)
    box("Metal1", 0.5, 0.5, WIDTH - 0.5, 1.5)
    box("Metal1", 0.5, HEIGHT - 1.5, WIDTH - 0.5, HEIGHT - 0.5)
    box("Metal1", 0.5, 0.5, 1.5, HEIGHT - 0.5)
    box("Metal1", WIDTH - 1.5, 0.5, WIDTH - 0.5, HEIGHT - 0.5)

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
    columns = [(CENTER + s * d - 2, CENTER + s * d + 2, 1 - k % 2) for k, d in enumerate(offsets) for s in (-1, 1)]
    so_column, itest_column = (170.8, 174.6), (175.4, 179.2)
    for row, y0 in enumerate(row_y):
        left = CENTER - row_width(1.0, sizes) / 2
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
    box("NWell", CENTER - 157.65, row_y[0] - 1.0, CENTER + 157.65, top + 1.6)
    box("ThickGateOx", CENTER - 157.65, row_y[0] - 1.0, CENTER + 157.65, top + 1.6)

    # resistor array, XRO at its centre
    unit = kit.pcell(layout, "rppd", w="5u", l="16.5u")
    array_y = [265.0, 286.0, 307.0]
    for row, y0 in enumerate(array_y):
        count = 33 if row == 1 else 34
        left = CENTER - 3 * count
        for index in range(count):
            pen.place(unit, left + 6 * index + 0.5, y0)
        box("Metal1", left + 0.5, y0 + 16.63, left + 6 * count - 0.5, y0 + 18.5)
        if row == 1:
            box("Metal1", left + 0.5, y0 - 1.9, CENTER - 3.1, y0 - 0.13)
            box("Metal1", CENTER + 3.1, y0 - 1.9, left + 6 * count - 0.5, y0 - 0.13)
            box("Metal1", CENTER - 2.48, y0 - 1.9, CENTER + 2.48, y0 - 0.13)
            pen.stack(172.6, y0 - 1.9, CENTER - 0.6, y0 - 0.13)
        else:
            box("Metal1", left + 0.5, y0 - 1.9, left + 6 * count - 0.5, y0 - 0.13)
        for cx1, cx2, parity in columns:
            if cx1 < CENTER - 102 or cx2 > CENTER + 102:
                continue
            if parity == 0:
                pen.stack(cx1, y0 - 1.9, cx2, y0 - 0.13)
            else:
                pen.stack(cx1, y0 + 16.63, cx2, y0 + 18.5)

    # divider columns
    for cx1, cx2, parity in columns:
        inside = CENTER - 102 <= cx1 and cx2 <= CENTER + 102
        if parity == 1:
            box("Metal3", cx1, 83, cx2, top - 3.5)
            pen.cuts("Via2", cx1, 83, cx2, 93)
            if inside:
                box("Metal3", cx1, array_y[0] + 16.63, cx2, 337)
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
    box("Metal3", 160, 327, 190, HEIGHT)
    terminals["VCC"].append(("Metal3", db.DBox(x + 160, y + 327, x + 190, y + HEIGHT)))
    box("Metal2", 0, 200, 3, 204)
    pen.cuts("Via1", 0.5, 200, 1.5, 204)
    box("Metal3", 0, 200, 3, 204)
    pen.cuts("Via2", 0, 200, 3, 204)
    terminals["GND"] = [("Metal3", db.DBox(x, y + 200, x + 3, y + 204))]
    terminals["TEST"] = [("Metal3", db.DBox(x + 5.0, y, x + 7.6, y + 3))]
    terminals["ITEST"] = [("Metal3", db.DBox(x + itest_column[0], y, x + itest_column[1], y + 3))]
    return terminals


if __name__ == "__main__":
    layout = kit.new_layout()
    top = layout.create_cell(PIECE)
    terminals = draw(layout, top, 0, 0)
    for net, shapes in terminals.items():
        for metal, shape in shapes:
            kit.label(top, metal, net, shape.center().x, shape.center().y)
    os.makedirs(os.path.join(RUN_FOLDER, "build", "gds"), exist_ok=True)
    layout.write(os.path.join(RUN_FOLDER, "build", "gds", f"{PIECE}.gds"))
