import os
import sys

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
