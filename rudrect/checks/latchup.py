# ============================================================================
# latchup.py    N+ Activ in the substrate to its substrate tie (LU.b)
# ============================================================================
import math
import sys

import klayout.db as db

from rudrect import checks, tech

NAME  = "latchup"
RULE  = "LU.b"
LIMIT = tech.RULES["LU.b"]

# The disk of the distance test is a circumscribed polygon, so it overstates
# the reach of a tie by at most 1 / cos(pi / SIDES) - 1, under 0.4 nm at 20 um.
# A coarse disk brackets the distance first because a fine one is slow.
SIDES  = 512
COARSE = 32


def disk(radius, sides=SIDES):
    scale = radius / math.cos(math.pi / sides)
    points = [db.Point(round(scale * math.cos(2 * math.pi * step / sides)),
                       round(scale * math.sin(2 * math.pi * step / sides)))
              for step in range(sides)]
    return db.Polygon(points)


def reach(pieces, radius, sides=SIDES):
    """Everything within radius (dbu) of the convex pieces of the ties."""
    grown = db.Region()
    if radius <= 0:
        grown.insert(pieces)
        return grown.merged()
    shape = disk(radius, sides)
    for piece in pieces.each():
        grown.insert(piece.minkowski_sum(shape, False))
    return grown.merged()


def search(part, pieces, low, high, sides):
    """Least radius (dbu) in (low, high] at which the ties cover part."""
    while high - low > 1:
        middle = (low + high) // 2
        if (part - reach(pieces, middle, sides)).is_empty():
            high = middle
        else:
            low = middle
    return high


def farthest(part, pieces, high):
    """Largest distance (dbu) from a point of part to the nearest tie."""
    coarse = search(part, pieces, 0, high, COARSE)
    stretch = 1 / math.cos(math.pi / COARSE)
    return search(part, pieces, coarse - 1, int(coarse * stretch) + 2, SIDES)


def measure(layout, cell):
    front = checks.front_end(layout, cell)
    nplus = front.n_sub
    ties  = front.plain(front.p_sub).overlapping(front.cont)
    limit = checks.dbu(layout, LIMIT)

    # figures per N+ island
    worst = None
    violations = []
    pieces = ties.decompose_convex_to_region()
    covered = reach(pieces, limit)
    for polygon in nplus.each():
        part = db.Region(polygon)
        if ties.is_empty():
            distance = math.inf
        else:
            span = part.bbox() + ties.bbox()
            high = int(math.hypot(span.width(), span.height())) + 2
            distance = farthest(part, pieces, high) * layout.dbu
        worst = distance if worst is None else max(worst, distance)

        beyond = part - covered
        if not beyond.is_empty():
            violations.append(checks.Violation(RULE, checks.um_box(layout, beyond.bbox()),
                                               distance))

    violations += checks.unrecognised(layout, front)

    fields = {"nplus": nplus.count(), "ties": ties.count(),
              "well": front.n_well.count() + front.p_well.count()}
    return worst, violations, fields


def check(path):
    layout, cell = checks.load(path)
    worst, violations, fields = measure(layout, cell)
    return checks.Result(NAME, str(path), "worst_um", worst, violations, fields)


if __name__ == "__main__":
    checks.exit_with(checks.main(NAME, check, sys.argv[1:]))
