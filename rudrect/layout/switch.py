# ============================================================================
# switch.py    multi-finger thick-oxide MOS switch with gate strap
# ============================================================================
from dataclasses import dataclass

import klayout.db as db

from rudrect import tech
from rudrect.layout import guard
from rudrect.layout.common import box, cut_column, dbu, label

R = tech.RULES

SD_INNER  = 2 * R["Cnt.f"] + R["Cnt.a"]          # Activ between two gates
SD_END    = R["Cnt.c"] + R["Cnt.a"] + R["Cnt.f"]  # Activ beyond the outer gates
COLUMN_W  = R["V1.a"] + 2 * 0.015                # Metal1 over each S/D, holds Via1
STRAP_W   = 0.50                                 # gate and source straps
M1_SPACE  = 0.25                                 # clears M1.e beside the straps
FEED_LEN  = 0.60                                 # gate strap beyond the first gate
VIA_SPACE = 0.29                                 # V1.b1, vias may form an array
RING_GAP  = 0.10


@dataclass(frozen=True)
class SwitchParams:
    device: str
    w: float
    fingers: int
    l: float
    kit: str = tech.KIT

    @property
    def finger_w(self):
        return self.w / self.fingers


def check(params):
    """Raise ValueError for a switch that the generator cannot draw."""
    tech.check_kit(params.kit)
    if params.device not in tech.DEVICES:
        raise ValueError(f"unknown device type '{params.device}': use one of "
                         + ", ".join(sorted(tech.DEVICES)))
    if not isinstance(params.fingers, int) or params.fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, got {params.fingers}")
    if not params.w > 0:
        raise ValueError(f"W must be positive, got {params.w} um")
    finger_w = params.finger_w
    if finger_w < tech.FINGER_W_MIN - 1e-9:
        raise ValueError(f"finger width {finger_w:.4g} um is below the kit minimum "
                         f"of {tech.FINGER_W_MIN} um")
    if not tech.on_grid(finger_w):
        raise ValueError(f"finger width {finger_w:.6g} um is off the {tech.GRID} um grid")
    l_min = tech.DEVICES[params.device]["l_min"]
    if params.l < l_min - 1e-9:
        raise ValueError(f"L {params.l} um is below the kit minimum of {l_min} um "
                         f"for {params.device}")
    if not tech.on_grid(params.l):
        raise ValueError(f"L {params.l} um is off the {tech.GRID} um grid")


def draw(layout, name, params):
    """Draw the switch as a new cell of layout and return it.

    Ports D, G, S and B. The gate strap is Metal1 along the lower end of the
    fingers, fed at its left end only, so a cut strap leaves fingers open.
    Sources join a Metal1 strap at the upper end, drains a Metal2 plate.
    """
    check(params)
    cell = layout.create_cell(name)
    polarity = tech.DEVICES[params.device]["polarity"]
    nf, l, fw = params.fingers, params.l, params.finger_w
    pitch = l + SD_INNER

    # diffusion and gates
    active_w = 2 * SD_END + nf * l + (nf - 1) * SD_INNER
    box(cell, "Activ", 0, 0, active_w, fw)
    gates = [SD_END + index * pitch for index in range(nf)]
    columns = [SD_END - R["Cnt.f"] - R["Cnt.a"] / 2 + index * pitch for index in range(nf + 1)]

    # S/D contacts and Metal1 columns
    for x in columns:
        n, lo, hi = cut_column(cell, "Cont", 0, fw, x, R["Cnt.a"], R["Cnt.b1"], R["Cnt.c"])
    column_lo = lo - R["M1.c1"]
    column_hi = hi + R["M1.c1"]

    # gate heads and the Metal1 gate strap
    strap_hi = column_lo - M1_SPACE
    strap_lo = strap_hi - STRAP_W
    contact_y = (strap_lo + strap_hi) / 2
    if contact_y + R["Cnt.a"] / 2 > -R["Cnt.e"] + 1e-9:
        raise AssertionError("gate contact too close to Activ")
    poly_lo = contact_y - R["Cnt.a"] / 2 - R["Cnt.d"]
    for x in gates:
        box(cell, "GatPoly", x, poly_lo, x + l, fw + R["Gat.c"])
        cut_column(cell, "Cont", contact_y - R["Cnt.a"] / 2, contact_y + R["Cnt.a"] / 2,
                   x + l / 2, R["Cnt.a"], R["Cnt.b"], 0)
    feed_x = gates[0] - FEED_LEN
    box(cell, "Metal1", feed_x, strap_lo, gates[-1] + l, strap_hi)
    label(cell, "Metal1", "G", feed_x, strap_lo, feed_x + 0.3, strap_hi)

    # source strap on Metal1
    source_lo = column_hi + M1_SPACE
    source_hi = source_lo + STRAP_W
    sources = columns[0::2]
    drains = columns[1::2]
    half = COLUMN_W / 2
    box(cell, "Metal1", sources[0] - half, source_lo, sources[-1] + half, source_hi)
    label(cell, "Metal1", "S", sources[0] - half, source_lo, sources[0] + 0.3, source_hi)
    for x in sources:
        box(cell, "Metal1", x - half, column_lo, x + half, source_hi)

    # drain plate on Metal2
    for x in drains:
        box(cell, "Metal1", x - half, column_lo, x + half, column_hi)
        cut_column(cell, "Via1", column_lo, column_hi, x, R["V1.a"], VIA_SPACE, R["V1.c1"])
    box(cell, "Metal2", drains[0] - half, column_lo, drains[-1] + half, column_hi)
    label(cell, "Metal2", "D", drains[0] - half, column_lo, drains[0] + half, column_hi)

    # keep-out of the ring
    gate_lo, gate_hi = 0, fw
    if polarity == "p":
        implant = (-R["pSD.c"], gate_lo - R["pSD.i1"], active_w + R["pSD.c"], gate_hi + R["pSD.i1"])
        box(cell, "pSD", *implant)
        keep = [grow(implant, R["pSD.d1"])]
    else:
        keep = [grow((0, 0, active_w, fw), R["pSD.d"] + guard.PSD_GROW),
                grow((gates[0], 0, gates[-1] + l, fw), R["pSD.j1"] + guard.PSD_GROW)]
    keep.append(grow((feed_x, strap_lo, active_w, source_hi), M1_SPACE))
    keep.append(grow((0, poly_lo, active_w, fw + R["Gat.c"]), R["Gat.d"]))
    keep.append(grow((0, 0, active_w, fw), R["Act.b"]))
    inner = grow(union(keep), RING_GAP)
    inner = tuple(tech.snap(v) for v in inner)

    # ring, well and thick oxide
    tie = "n" if polarity == "p" else "p"
    outer = guard.ring(cell, tie, *inner, port="B")
    if polarity == "p":
        well = grow(outer, R["NW.e1"])
        box(cell, "NWell", *well)
        box(cell, "ThickGateOx", *well)
    else:
        box(cell, "ThickGateOx", *grow(outer, R["TGO.a"]))
    return cell


def grow(rect, by):
    x1, y1, x2, y2 = rect
    return (x1 - by, y1 - by, x2 + by, y2 + by)


def union(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def write(path, name, params):
    """Check, draw and write one switch cell to a GDS file."""
    check(params)
    layout = db.Layout()
    layout.dbu = tech.DBU
    draw(layout, name, params)
    layout.write(str(path))
    return path
