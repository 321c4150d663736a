# ============================================================================
# switch.py    multi-finger thick-oxide MOS switch with gate strap
# ============================================================================
import math
from dataclasses import dataclass

from rudrect import tech
from rudrect.layout import guard
from rudrect.layout.common import box, choice, cut_column, label, real, whole, write_cell

R = tech.RULES

SD_INNER  = 2 * R["Cnt.f"] + R["Cnt.a"]          # Activ between two gates
SD_END    = R["Cnt.c"] + R["Cnt.a"] + R["Cnt.f"]  # Activ beyond the outer gates
COLUMN_W  = R["V1.a"] + 2 * 0.015                # Metal1 over each S/D, holds Via1
STRAP_W   = 0.50                                 # gate and source straps
M1_SPACE  = 0.25                                 # clears M1.e beside the straps
FEED_LEN  = 0.60                                 # gate strap beyond the first gate
FEED_PAD  = 0.30                                 # Via1 landing at the feed point
VIA_SPACE = 0.29                                 # V1.b1, vias may form an array
RING_GAP  = 0.10

# Largest switch drawn, after the kit's HV MOS cells (nmosHV_maxW, _maxL and
# _maxNG in sg13g2_tech.json), with their width limit taken per finger.
FINGER_W_MAX = 10.0
L_MAX        = 10.0
FINGERS_MAX  = 100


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
    choice("device type", params.device, tech.DEVICES,
           "use one of " + ", ".join(sorted(tech.DEVICES)))
    whole("fingers", params.fingers, 1, FINGERS_MAX)

    # width
    real("W", params.w, "um")
    if not params.w > 0:
        raise ValueError(f"W must be positive, got {params.w} um")
    finger_w = params.finger_w
    if finger_w < tech.FINGER_W_MIN - 1e-9:
        raise ValueError(f"finger width {finger_w:.4g} um is below the kit minimum "
                         f"of {tech.FINGER_W_MIN} um")
    if finger_w > FINGER_W_MAX + 1e-9:
        raise ValueError(f"finger width {finger_w:.6g} um is over the largest of "
                         f"{FINGER_W_MAX} um")
    if not tech.on_grid(finger_w):
        raise ValueError(f"finger width {finger_w:.6g} um is off the {tech.GRID} um grid")

    # length
    real("L", params.l, "um")
    l_min = tech.DEVICES[params.device]["l_min"]
    if params.l < l_min - 1e-9:
        raise ValueError(f"L {params.l} um is below the kit minimum of {l_min} um "
                         f"for {params.device}")
    if params.l > L_MAX + 1e-9:
        raise ValueError(f"L {params.l} um is over the largest of {L_MAX} um")
    if not tech.on_grid(params.l):
        raise ValueError(f"L {params.l} um is off the {tech.GRID} um grid")


@dataclass(frozen=True)
class SwitchGeometry:
    """Boxes that a block uses to wire a switch instance."""
    cell: object
    gate: tuple          # Metal1 and Metal2 feed pad
    source: tuple        # Metal1 source strap
    drain: tuple         # Metal2 drain plate
    ring: tuple          # outer edge of the tie ring Activ
    extent: tuple        # outer edge of every layer


def draw(layout, name, params):
    """Draw the switch as a new cell of layout and return it."""
    return build(layout, name, params).cell


def build(layout, name, params, ports=True):
    """Draw the switch as a new cell of layout and return its geometry.

    Ports D, G, S and B, labelled unless ports is false (a subcell of a
    block). The gate strap is Metal1 along the lower end of the fingers, fed
    at its left end only, so a cut strap leaves fingers open.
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
    feed = (feed_x, strap_lo, feed_x + FEED_PAD, strap_hi)
    if ports:
        label(cell, "Metal1", "G", *feed)
    box(cell, "Metal2", *feed)
    cut_column(cell, "Via1", strap_lo, strap_hi, feed_x + FEED_PAD / 2, R["V1.a"], VIA_SPACE,
               R["V1.c1"])

    # source strap on Metal1
    source_lo = column_hi + M1_SPACE
    source_hi = source_lo + STRAP_W
    sources = columns[0::2]
    drains = columns[1::2]
    half = COLUMN_W / 2
    box(cell, "Metal1", sources[0] - half, source_lo, sources[-1] + half, source_hi)
    if ports:
        label(cell, "Metal1", "S", sources[0] - half, source_lo, sources[0] + 0.3, source_hi)
    for x in sources:
        box(cell, "Metal1", x - half, column_lo, x + half, source_hi)

    # drain plate on Metal2; a column of one contact is too short for a Via1
    # with its end caps, so it grows to hold one
    drain_lo, drain_hi = column_lo, column_hi
    short = R["V1.a"] + 2 * R["V1.c1"] - (column_hi - column_lo)
    if short > 0:
        grow_by = tech.GRID * math.ceil(short / 2 / tech.GRID - 1e-9)
        drain_lo, drain_hi = column_lo - grow_by, column_hi + grow_by
    # a lone narrow drain column widens to the least Metal1 and Metal2 area
    drain_half = half
    if len(drains) == 1:
        least = max(R["M1.d"], R["M2.d"]) / (drain_hi - drain_lo)
        drain_half = max(half, tech.GRID * math.ceil(least / 2 / tech.GRID - 1e-9))
        if pitch - drain_half - half < R["M1.b"] - 1e-9:
            raise AssertionError("widened drain column too close to the source column")
    for x in drains:
        box(cell, "Metal1", x - drain_half, drain_lo, x + drain_half, drain_hi)
        if not cut_column(cell, "Via1", drain_lo, drain_hi, x, R["V1.a"], VIA_SPACE,
                          R["V1.c1"])[0]:
            raise AssertionError("drain column holds no Via1")
    box(cell, "Metal2", drains[0] - drain_half, drain_lo, drains[-1] + drain_half, drain_hi)
    if ports:
        label(cell, "Metal2", "D", drains[0] - half, drain_lo, drains[0] + half, drain_hi)

    outer, extent = surround(cell, polarity, active_w, fw, (gates[0], gates[-1] + l),
                             (feed_x, strap_lo, active_w, source_hi),
                             (0, poly_lo, active_w, fw + R["Gat.c"]),
                             "B" if ports else None)
    return SwitchGeometry(
        cell=cell,
        gate=feed,
        source=(sources[0] - half, source_lo, sources[-1] + half, source_hi),
        drain=(drains[0] - drain_half, drain_lo, drains[-1] + drain_half, drain_hi),
        ring=outer,
        extent=extent,
    )


def surround(cell, polarity, active_w, fw, gate_span, metal, poly, port):
    """Implant, tie ring, well and thick oxide around a row of fingers.

    The row's Activ is 0 to active_w by 0 to fw, its gates span gate_span in
    x, and metal and poly are the extents of its Metal1 and GatPoly.
    Returns the outer edge of the ring Activ and the outer edge of the cell.
    """
    if polarity == "p":
        implant = (-R["pSD.c"], -R["pSD.i1"], active_w + R["pSD.c"], fw + R["pSD.i1"])
        box(cell, "pSD", *implant)
        keep = [grow(implant, R["pSD.d1"])]
    else:
        keep = [grow((0, 0, active_w, fw), R["pSD.d"] + guard.PSD_GROW),
                grow((gate_span[0], 0, gate_span[1], fw), R["pSD.j1"] + guard.PSD_GROW)]
    keep.append(grow(metal, M1_SPACE))
    keep.append(grow(poly, R["Gat.d"]))
    keep.append(grow((0, 0, active_w, fw), R["Act.b"]))
    inner = tuple(tech.snap(v) for v in grow(union(keep), RING_GAP))

    tie = "n" if polarity == "p" else "p"
    outer = guard.ring(cell, tie, *inner, port=port)
    if polarity == "p":
        extent = grow(outer, R["NW.e1"])
        box(cell, "NWell", *extent)
        box(cell, "ThickGateOx", *extent)
    else:
        extent = grow(outer, R["TGO.a"])
        box(cell, "ThickGateOx", *extent)
    return outer, extent


def grow(rect, by):
    x1, y1, x2, y2 = rect
    return (x1 - by, y1 - by, x2 + by, y2 + by)


def union(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def write(path, name, params):
    check(params)
    write_cell(path, draw, name, params)
    return path
