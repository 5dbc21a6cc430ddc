"""Parts of a drawn cell's active area farther from a tie than the kit's latch-up rules allow.

LU.a: every part of P+ Activ inside NWell lies within 20 um of an n-well tie (N+ Activ inside NWell).
LU.b: every part of N+ Activ outside NWell lies within 20 um of a substrate tie (P+ Activ outside NWell).

Each part of an active area is judged, not the shape as a whole, so a long device with a tie at one end is
flagged along its far end. The reach of a tie is its Minkowski sum with a 64-sided polygon inside the
20 um circle: a part up to 0.12% inside the limit may be flagged, and none beyond it is passed.
"""

import math
import sys

import klayout.db as db

from frontend import array
from frontend.array import ArrayError

ACTIVE = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
LIMIT = 20.0
SIDES = 64


class TieError(ValueError):
    pass


def reach(ties, radius, dbu):
    """Everything within radius of a tie."""
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / SIDES)),
                       round(radius / dbu * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return ties.minkowski_sum(db.Polygon(points)).merged()


def far_parts(path, limit=LIMIT):
    """{rule: [(x1, y1, x2, y2) in um]} of the active parts of the GDS's one top cell beyond limit from their tie."""
    try:
        layout, top = array.read(path)
    except ArrayError as error:
        raise TieError(str(error)) from None

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    active, psd, nwell = region(ACTIVE), region(PSD), region(NWELL)
    if active.is_empty():
        raise TieError(f"{path} has no active area")
    pairs = {
        "LU.a": ((active & psd) & nwell, (active - psd) & nwell),
        "LU.b": ((active - psd) - nwell, (active & psd) - nwell),
    }
    found = {}
    for rule, (devices, ties) in pairs.items():
        far = devices - reach(ties, limit, layout.dbu) if not devices.is_empty() else db.Region()
        found[rule] = [tuple(round(v * layout.dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
                       for b in (polygon.bbox() for polygon in far.each())]
    return found


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if not arguments:
        print("usage: python3 -m frontend.ties CELL.gds ...", file=sys.stderr)
        return 2
    failed = False
    for name in arguments:
        try:
            found = far_parts(name)
        except TieError as error:
            print(f"ties: {error}", file=sys.stderr)
            return 1
        for rule, boxes in found.items():
            print(f"{name} {rule}: {len(boxes)} parts beyond {LIMIT:g} um of a tie")
            for box in boxes:
                print("    ({:.3f}, {:.3f}) to ({:.3f}, {:.3f})".format(*box))
            failed |= bool(boxes)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
