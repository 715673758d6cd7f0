"""Latch-up rule LU.b of the IHP SG13G2 layout rules (section 7.2, Latch-up) on a drawn block.

Every part of N+Activ outside NWell must lie within 20 um of a substrate tie (pSD Activ
outside NWell). The kit's KLayout table 'latchup' flags only N+Activ that no sized tie
touches at all, so a long strip with one end near a tie passes there; this check keeps
what is left of the N+Activ after every tie is grown by 20 um, and each piece left is a
fault. The layers and the derivations are those of the kit's deck (ihp-sg13g2.drc).

    python3 layout/latchup.py build/layout/bias_rail.gds [CELL]
"""

import argparse
import math
import sys

import klayout.db as db

LU_B_UM = 20.0
ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
CIRCLE_POINTS = 64


class LatchupError(Exception):
    pass


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def grown(ties, distance_dbu):
    """Every point within the distance of a tie: the ties' Minkowski sum with a disc.

    The disc is the polygon inscribed in the circle, so a point counts as near only if it
    is within the distance in every direction, never farther."""
    disc = db.Polygon([db.Point(round(distance_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(distance_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])
    return ties.minkowski_sum(disc).merged()


def far_n_activ(path, cell_name=None):
    """Pieces of N+Activ outside NWell that lie more than 20 um from every substrate tie,
    as boxes in um, with the counts of N+Activ shapes and ties read."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"cannot read {path}: {error}") from error
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LatchupError(f"{path} has {len(tops)} top cells; name one")
        cell = tops[0]
    else:
        if not layout.has_cell(cell_name):
            raise LatchupError(f"{path} has no cell {cell_name}")
        cell = layout.cell(cell_name)

    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise LatchupError(f"{cell.name} in {path} has no Activ")
    chip = db.Region(cell.bbox())
    pwell = chip - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    n_activ = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    far = (n_activ - grown(ties, LU_B_UM / layout.dbu)).merged()
    return [box_um(layout, p.bbox()) for p in far.each()], n_activ.count(), ties.count()


def box_um(layout, box):
    d = layout.dbu
    return (round(box.left * d, 3), round(box.bottom * d, 3), round(box.right * d, 3), round(box.top * d, 3))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    args = parser.parse_args()
    try:
        far, n_count, tie_count = far_n_activ(args.gds, args.cell)
    except LatchupError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2
    print(f"latchup: {args.gds}: {n_count} N+Activ shapes, {tie_count} substrate ties, "
          f"{len(far)} pieces farther than {LU_B_UM} um from a tie")
    for box in far:
        print("latchup: LU.b piece from ({}, {}) to ({}, {}) um".format(*box))
    return 1 if far else 0


if __name__ == "__main__":
    sys.exit(main())
