import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402
import part_array  # noqa: E402
import part_linearizer  # noqa: E402
import part_replica  # noqa: E402
from kit import box, db, via, wire  # noqa: E402

CHANNEL = 30.0
TRACK_PITCH = 3.5
TRACK_WIDTH = 1.6
STUB_WIDTH = 1.0
RAIL_Y = -14.0


def size_of(draw):
    """Width and height of a piece, drawn once into a scratch layout."""
    layout = kit.new_layout()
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
    layout = kit.new_layout()
    core = layout.create_cell("pa_core")

    # pieces west to east, linearizer, output array, replica divider
    linearizer_width, _ = size_of(part_linearizer.draw)
    array_width, _ = size_of(part_array.draw)
    x_array = linearizer_width + CHANNEL
    x_replica = x_array + array_width + CHANNEL
    linearizer = part_linearizer.draw(layout, core, 0, -10.0)
    array = part_array.draw(layout, core, x_array, 20.0)
    replica = part_replica.draw(layout, core, x_replica, 0)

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
        kit.label(core, metal, net, centre.x, centre.y)
    for net, tracks in (("VCC", west), ("GND", west), ("BASE", west), ("B2", west), ("X", west), ("BIAS", west),
                        ("BANKB", east), ("COL", east)):
        kit.label(core, "Metal4", net, *tracks[net])

    layout.write(str(path))
    return layout, core


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_core.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout, core = draw(target)
    print(f"pa_core {core.dbbox().width():.1f} x {core.dbbox().height():.1f} um")
