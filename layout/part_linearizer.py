import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402
from kit import box, db, place, via, wire  # noqa: E402

# vertical metal3 tracks east of the devices, one per net
TRACKS = ["GND", "VCC", "IREF", "X", "B2", "BASE", "BIAS", "Y", "B3", "E4", "D4", "RET"]
TRACK_X0 = 80.0
TRACK_PITCH = 3.0
TRACK_WIDTH = 1.2
WIDTH = TRACK_X0 + TRACK_PITCH * len(TRACKS) + 2.0
EAST_NETS = ["X", "B2", "BASE", "BIAS", "VCC", "GND"]
SOUTH_NETS = ["IREF", "VCC", "GND"]


class Router:
    """Metal2 stubs from device pins east to the net's metal3 track."""

    def __init__(self, cell, x, y):
        self.cell, self.x, self.y = cell, x, y
        self.ends = {net: [] for net in TRACKS}

    def track(self, net):
        return self.x + TRACK_X0 + TRACK_PITCH * TRACKS.index(net)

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
        edge = self.x + WIDTH
        for net in TRACKS:
            x = self.track(net)
            low = self.y if net in SOUTH_NETS else min(self.ends[net]) - 1
            high = max(self.ends[net]) + 1
            if net in SOUTH_NETS:
                box(self.cell, "Metal3", x - 1.0, self.y, x + 1.0, self.y + 2.0)
                terminals.setdefault(net, []).append(("Metal3", db.DBox(x - 1.0, self.y, x + 1.0, self.y + 2.0)))
            if net in EAST_NETS:
                y = self.y + top + 3.0 * EAST_NETS.index(net)
                high = y + 0.5
                via(self.cell, x, y, "Metal2", "Metal3", 2, 2)
                wire(self.cell, "Metal2", [(x, y), (edge - 1.0, y)], 1.0)
                via(self.cell, edge - 1.0, y, "Metal2", "Metal3", 2, 2)
                box(self.cell, "Metal3", edge - 2.0, y - 1.0, edge, y + 1.0)
                terminals.setdefault(net, []).append(("Metal3", db.DBox(edge - 2.0, y - 1.0, edge, y + 1.0)))
            wire(self.cell, "Metal3", [(x, low), (x, high)], TRACK_WIDTH)
            if net not in terminals:
                terminals[net] = [("Metal3", db.DBox(x - 0.6, low, x + 0.6, high))]
        return terminals


def capacitor(cell, router, px, py, size, top_net, bottom_net):
    layout = cell.layout()
    x, y = router.x + px, router.y + py
    place(cell, kit.pcell(layout, "cmim", w=f"{size}u", l=f"{size}u"), x, y)

    # bottom plate tab on metal5, top plate tab on topmetal1, both off the east side
    box(cell, "Metal5", x + size, y + 1.0, x + size + 3.0, y + 3.0)
    router.stub(bottom_net, px + size + 2.0, py + 2.0, "Metal5", 0.5)
    box(cell, "TopMetal1", x + size - 2.0, y + size - 6.0, x + size + 5.0, y + size - 2.0)
    router.stub(top_net, px + size + 3.5, py + size - 4.0, "TopMetal1", 0.5)


def resistor(cell, router, px, py, w, l, low_net, high_net, low_stub, high_stub):
    """A vertical rppd; each end runs on metal1 to its own stub height."""
    x, y = router.x + px, router.y + py
    place(cell, kit.pcell(cell.layout(), "rppd", w=f"{w}u", l=f"{l}u"), x, y)
    middle = x + w / 2
    wire(cell, "Metal1", [(middle, y - 0.28), (middle, router.y + low_stub)], 0.3)
    router.stub(low_net, px + w / 2, low_stub)
    wire(cell, "Metal1", [(middle, y + l + 0.28), (middle, router.y + high_stub)], 0.3)
    router.stub(high_net, px + w / 2, high_stub)


def draw(layout, cell, x, y):
    router = Router(cell, x, y)
    npn = kit.kit_npn(layout)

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
        kit.npn_tap(cell, x + ux, y + row)
    wire(cell, "Metal1", [(x + units[0], y + row - 2.88), (x + units[-1] + 5.0, y + row - 2.88)], 0.3)
    router.stub("GND", units[-1] + 5.0, row - 2.88)

    # return mirror, one 42-finger pmos: the centre drain is xmd, the other twenty are xmr01 to xmr20 on ret
    pitch, fingers, finger = 1.38, 42, 8.0
    mx, my = x + 2.0, y + 130.0
    place(cell, kit.pcell(layout, "pmosHV", w=f"{fingers * finger}u", l="1u", ng=fingers), mx, my)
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
    place(cell, kit.pcell(layout, "ntap1", w="58u", l="1u"), mx, my - 3.6)
    box(cell, "NWell", mx - 0.62, my - 4.0, strips[-1] + 0.62, my)
    wire(cell, "Metal1", [(mx + 1.0, my - 3.1), (mx + 1.0, my - 1.5)], 0.4)
    router.stub("VCC", strips[-1] + 1.5 - x, my - 1.5 - y)

    # resistors, each end at its own stub height
    resistors = [
        (2.0, 1.2, "X", "IREF", 148.0, 155.4),
        (1.0, 16.0, "Y", "IREF", 146.8, 167.5),
        (1.0, 5.5, "B2", "X", 145.6, 157.8),
        (2.0, 1.1, "BASE", "X", 144.4, 153.0),
        (2.0, 1.1, "BIAS", "X", 143.2, 154.2),
        (2.0, 2.6, "GND", "E4", 142.0, 156.6),
        (2.0, 1.1, "X", "RET", 140.8, 159.0),
    ]
    for k, (w, l, low, high, low_stub, high_stub) in enumerate(resistors):
        resistor(cell, router, 4.0 + 5.0 * k, 150.0, w, l, low, high, low_stub, high_stub)

    # q3's base lead r2y, two 57.5 um halves in series along the top
    half = kit.pcell(layout, "rppd", w="0.5u", l="57.5u")
    east = x + 64.0
    for k, level in enumerate((172.0, 175.0)):
        place(cell, half, east, y + level, 1)
    wire(cell, "Metal1", [(east - 57.78, y + 172.25), (east - 57.78, y + 175.25)], 0.3)
    wire(cell, "Metal1", [(east + 0.28, y + 172.25), (east + 1.2, y + 172.25)], 0.3)
    router.stub("B3", 65.2, 172.25)
    wire(cell, "Metal1", [(east + 0.28, y + 175.25), (east + 1.2, y + 175.25)], 0.3)
    router.stub("Y", 65.2, 175.25)

    return router.finish(top=180.0)


if __name__ == "__main__":
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "/tmp/run_linearizer")
    layout = kit.new_layout()
    cell = layout.create_cell("part_linearizer")
    terminals = draw(layout, cell, 0, 0)
    for net, places in terminals.items():
        name, found = places[0]
        centre = found.center()
        kit.label(cell, name, net, centre.x, centre.y)
    (run / "build" / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(run / "build" / "gds" / "part_linearizer.gds"))
    print(cell.dbbox())
