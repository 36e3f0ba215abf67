"""Rule LU.b of the kit's layout rules, measured at every part of the active: no part of N+Activ outside
NWell may lie farther than 20 um from a substrate tie. The kit's DRC deck flags an N+Activ shape only
when the whole shape lies that far from every tie, so a wide device with a tie on one side passes it.

Usage: latchup.py LAYOUT.gds   (prints each part out of reach; exit 1 if there is one or the file can't be read)

Layers are derived as the kit's deck derives them: PWell is the chip less NWell, the PWell block and the
outline of DigiSub, N+Activ is Activ less pSD and the nSD block, and a substrate tie is Activ under pSD in
PWell. A layout with no N+Activ in PWell is reported as not measured, since the core has nMOS. A tie's
reach is the tie grown by a 64-sided polygon whose corners lie on a 20 um circle, so no point is taken
as reached that lies farther than 20 um from the tie.
"""

import math
import sys

import klayout.db as db

REACH = 20.0  # LU.b, um
SIDES = 64


def layer(layout, top, number, purpose=0):
    return db.Region(top.begin_shapes_rec(layout.layer(number, purpose))).merged()


def out_of_reach(path):
    """The parts of N+Activ outside NWell farther than REACH from every substrate tie, as a merged region."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    activ, psd, nsd_block = layer(layout, top, 1), layer(layout, top, 14), layer(layout, top, 7, 21)
    nwell, pwell_block, digisub = layer(layout, top, 31), layer(layout, top, 46, 21), layer(layout, top, 60)
    if activ.is_empty():
        raise RuntimeError(f"{path} has no Activ")
    digisub_outline = digisub - digisub.sized(-1)
    pwell = db.Region(top.bbox()) - pwell_block - nwell - digisub_outline
    n_activ = (activ - (psd + nsd_block)) & pwell
    if n_activ.is_empty():
        raise RuntimeError(f"{path} has no N+Activ in PWell to measure")
    ties = activ & psd & pwell

    radius = REACH / layout.dbu
    corners = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)), round(radius * math.sin(2 * math.pi * k / SIDES)))
               for k in range(SIDES)]
    disc = db.Polygon(corners)
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc, False))
    return (n_activ - reach.merged()).merged(), layout.dbu


def main(argv):
    if len(argv) != 2:
        print("usage: latchup.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        misses, dbu = out_of_reach(argv[1])
    except Exception as error:  # an unread layout is a failed check, never a pass
        print(f"LU.b: not measured: {error}")
        return 1
    for part in misses.each():
        box = part.bbox()
        print(f"LU.b: N+Activ at ({box.center().x * dbu:.2f}, {box.center().y * dbu:.2f}) um, "
              f"{box.width() * dbu:.2f} x {box.height() * dbu:.2f} um, {part.area() * dbu * dbu:.1f} um2, "
              f"farther than {REACH:g} um from a substrate tie")
    print(f"LU.b: {misses.count()} parts of N+Activ outside NWell farther than {REACH:g} um from a substrate tie "
          f"in {argv[1]}")
    return 1 if misses.count() else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
