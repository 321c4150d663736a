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
    activ   = checks.region(layout, cell, "Activ")
    gatpoly = checks.region(layout, cell, "GatPoly")
    psd     = checks.region(layout, cell, "pSD")
    nwell   = checks.region(layout, cell, "NWell")

    gates = gatpoly & activ
    nplus = activ - psd
    pplus = activ & psd

    # devices, each with the tie region that must enclose it
    pairs = []
    nmos_gates = gates - psd - nwell
    substrate_ring = pplus - nwell
    for island in (nplus - nwell).merged().interacting(nmos_gates).each():
        pairs.append(("nmos", db.Region(island), substrate_ring))
    pmos_gates = gates & psd & nwell
    for well in nwell.interacting(pmos_gates).each():
        well = db.Region(well)
        well_ring = (nplus & well).merged()
        for island in (pplus & well).merged().interacting(pmos_gates).each():
            pairs.append(("pmos", db.Region(island), well_ring))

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

    return worst, violations, {"devices": len(pairs)}


def check(path):
    layout, cell = checks.load(path)
    worst, violations, fields = measure(layout, cell)
    return checks.Result(NAME, str(path), "opening_um", worst, violations, fields)


if __name__ == "__main__":
    checks.exit_with(checks.main(NAME, check, sys.argv[1:]))
