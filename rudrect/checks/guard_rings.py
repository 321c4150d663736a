# ============================================================================
# guard_rings.py    closed tie rings around every NMOS and PMOS
# ============================================================================
import math
import sys

import klayout.db as db

from rudrect import checks

NAME = "guard_rings"

# The regions are scaled by two before the closing below, so that a closing
# by g bridges an opening of exactly g database units of the drawing.
SCALE = 2


def enclosed(device, ring, growth):
    """True when ring, with its openings up to growth bridged, holds device."""
    if growth > 0:
        ring = ring.sized(growth, 2).sized(-growth, 2)
    return (device - ring.hulls()).is_empty()


def opening(device, ring):
    """Widest opening (dbu) that keeps ring from enclosing device, 0 if closed.

    Returns None when no bridging up to the size of the pair closes it."""
    if ring.is_empty():
        return None
    device = device.transformed(db.ICplxTrans(SCALE))
    ring = ring.transformed(db.ICplxTrans(SCALE))
    if enclosed(device, ring, 0):
        return 0
    span = device.bbox() + ring.bbox()
    high = max(span.width(), span.height())
    if not enclosed(device, ring, high):
        return None
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if enclosed(device, ring, middle):
            high = middle
        else:
            low = middle
    return high


def measure(layout, cell):
    front = checks.front_end(layout, cell)

    # ties, closed or not
    substrate_ties = front.plain(front.p_sub)
    well_ties = front.plain(front.n_well)
    ties = list(substrate_ties.each()) + list(well_ties.each())
    rings = sum(1 for tie in ties if tie.holes() > 0)

    # devices, each with the tie region that must enclose it
    pairs = []
    for island in front.gated(front.n_sub).each():
        pairs.append(("nmos", db.Region(island), substrate_ties))
    islands = front.gated(front.p_well)
    for well in front.nwell.interacting(islands).each():
        well = db.Region(well)
        for island in (islands & well).merged().each():
            pairs.append(("pmos", db.Region(island), (well_ties & well).merged()))

    worst = None
    violations = []
    for kind, device, ring in pairs:
        gap = opening(device, ring)
        width = math.inf if gap is None else gap * layout.dbu
        worst = width if worst is None else max(worst, width)
        if width > 0:
            rule = "nmos_ring" if kind == "nmos" else "pmos_well_ring"
            violations.append(checks.Violation(rule, checks.um_box(layout, device.bbox()),
                                               width))
    violations += checks.unrecognised(layout, front, plain_nplus=True, plain_pwell=True)

    return worst, violations, {"devices": len(pairs), "ties": len(ties), "rings": rings}


def check(path):
    layout, cell = checks.load(path)
    worst, violations, fields = measure(layout, cell)
    return checks.Result(NAME, str(path), "opening_um", worst, violations, fields)


if __name__ == "__main__":
    checks.exit_with(checks.main(NAME, check, sys.argv[1:]))
