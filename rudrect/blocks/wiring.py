# ============================================================================
# wiring.py    placement and via helpers shared by the blocks
# ============================================================================
import klayout.db as db

from rudrect import tech
from rudrect.layout.common import box, count_in

R = tech.RULES

CUT       = R["V1.a"]        # Via1 to Via4, exact
CUT_SPACE = 0.29             # V1.b1 to V4.b1, so cuts may form an array
CUT_OVER  = 0.055            # metal around a cut, over Mn.c1 and V1.c1
PAD       = CUT + 2 * CUT_OVER
PAD_ALONE = 0.39             # pad on a metal that nothing else widens, over M2.d and M3.d

TOP_CUT   = 0.42             # TV1.a, exact
TOP_SPACE = 0.42             # TV1.b
TOP_UNDER = 0.10             # TV1.c, Metal5 around TopVia1
TOP_OVER  = 0.42             # TV1.d, TopMetal1 around TopVia1
TOP_W     = 1.64             # TM1.a

# (cut, metal above) from Metal1 up
LEVELS = [("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5"),
          ("TopVia1", "TopMetal1")]
METALS = ["Metal1"] + [metal for _, metal in LEVELS]


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
def moved(trans, rect):
    placed = trans * db.DBox(*rect)
    return (placed.left, placed.bottom, placed.right, placed.top)


def put(parent, child, trans, rects):
    """Instance of child in parent; returns rects moved into parent."""
    parent.insert(db.DCellInstArray(child.cell_index(), trans))
    return {key: moved(trans, rect) for key, rect in rects.items()}


def shift(x, y, mirror=None):
    rotation = {None: db.DTrans.R0, "x": db.DTrans.M90, "y": db.DTrans.M0,
                "xy": db.DTrans.R180}[mirror]
    return db.DTrans(rotation, db.DVector(tech.snap(x), tech.snap(y)))


def middle(low, high):
    return tech.snap((low + high) / 2)


def center(rect):
    return middle(rect[0], rect[2]), middle(rect[1], rect[3])


def grow(rect, by):
    x1, y1, x2, y2 = rect
    return (x1 - by, y1 - by, x2 + by, y2 + by)


def union(rects):
    rects = list(rects)
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


# ----------------------------------------------------------------------------
# Wires and cuts
# ----------------------------------------------------------------------------
def wire(cell, metal, x1, y1, x2, y2, width):
    """Straight wire of a width from one point to another, ends squared off by width / 2."""
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        return box(cell, metal, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    if abs(x1 - x2) < 1e-9:
        return box(cell, metal, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    raise ValueError(f"wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")


def via(cell, x, y, lower="Metal1", upper="Metal2"):
    """One cut per level from lower to upper at x, y, with a square pad on each metal above.

    The shape below must already enclose the first cut, and a wire must widen
    the top pad, which alone is under the least metal area.
    """
    first = METALS.index(lower)
    last = METALS.index(upper)
    if last <= first:
        raise ValueError(f"no via from {lower} up to {upper}")
    half = CUT / 2
    for index, (cut, metal) in enumerate(LEVELS[first:last]):
        size = PAD if first + index + 1 == last else PAD_ALONE
        box(cell, cut, x - half, y - half, x + half, y + half)
        box(cell, metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, rect, upper):
    """Cut arrays from Metal1 up to upper over the whole of rect, with pads of rect."""
    x1, y1, x2, y2 = rect
    box(cell, "Metal1", *rect)
    for cut, metal in LEVELS[:METALS.index(upper)]:
        size, space, margin = ((TOP_CUT, TOP_SPACE, TOP_OVER) if cut == "TopVia1"
                               else (CUT, CUT_SPACE, CUT_OVER))
        array(cell, cut, rect, size, space, margin)
        box(cell, metal, *rect)


def array(cell, cut, rect, size, space, margin):
    """Cuts of a size in rows and columns, centred in rect with margin to its edges."""
    x1, y1, x2, y2 = rect
    columns = count_in(x2 - x1, size, space, margin)
    rows = count_in(y2 - y1, size, space, margin)
    if not columns or not rows:
        raise ValueError(f"{cut} of {size} um does not fit {x2 - x1:.3f} x {y2 - y1:.3f} um")
    pitch = size + space
    x0 = tech.snap((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
    y0 = tech.snap((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            box(cell, cut, x, y, x + size, y + size)


def top_via(cell, x, y, pad):
    """One TopVia1 at x, y on a square Metal5 pad of a side; the TopMetal1
    over it is the caller's."""
    half = TOP_CUT / 2
    box(cell, "TopVia1", x - half, y - half, x + half, y + half)
    box(cell, "Metal5", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
