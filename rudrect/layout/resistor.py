# ============================================================================
# resistor.py    serpentine rppd and rhigh poly resistors
# ============================================================================
from dataclasses import dataclass

from rudrect import tech
from rudrect.layout import guard
from rudrect.layout.common import box, choice, cut_column, label, real, write_cell

R = tech.RULES

# kit model terms (resistors_mod.lib, cornerRES.lib at typical). The subcircuit
# narrows w by dw, and the r3_cmc card narrows it once more by xw.
MODEL = {
    "rhigh": {"rsh": 1360.0, "rzspec": 80e-6, "dw": -0.04,  "xw": -0.04},
    "rppd":  {"rsh": 260.0,  "rzspec": 35e-6, "dw": 0.006, "xw": 0.006},
}
KAPPA      = 1.85        # bend correction, a corner square counts 1/kappa
MODEL_PS   = 0.18        # segment space that the bend term assumes

W_MIN      = 0.50        # Rppd.a, Rhi.a
W_MAX      = 10.0        # widest body drawn, with one head contact at any width
SPACE      = 0.18        # segment space, equal to MODEL_PS
SEGMENT_MAX = 20.0       # straight length per segment
END_GAP    = 0.20        # body end beyond the turn row, clears Gat.b to the turns
HEAD_LEN   = 0.43        # salicided GatPoly head holding one contact
SAL_CONT   = 0.20        # Rppd.c, Rhi.d: SalBlock to Cont, exact
SAL_OVER   = 0.20        # Sal.c
IMPLANT    = 0.18        # Rppd.b, Rhi.c
EXTBLOCK   = 0.20        # over Rppd.d, Rhi.e
RING_GAP   = 0.50

# The kit's rhigh and rppd cells take at most 100 bends (rhigh_maxB, rppd_maxB
# in sg13g2_tech.json), so a serpentine of 101 full segments is the largest
# drawn: about 69 x 21 um at w = 0.5 um, 6.8 MOhm of rhigh or 1.06 MOhm of rppd.
BENDS_MAX  = 100


@dataclass(frozen=True)
class ResistorParams:
    kind: str
    target: float            # ohm
    w: float = W_MIN
    kit: str = tech.KIT


@dataclass(frozen=True)
class ResistorGeometry:
    """Boxes that a block uses to wire a resistor instance."""
    cell: object
    shape: object            # Serpentine
    heads: tuple             # Metal1 over the P and M head contacts
    ring: tuple              # outer edge of the substrate ring Activ


@dataclass(frozen=True)
class Serpentine:
    kind: str
    w: float
    segment: float           # straight part of each inner segment
    bends: int
    model_l: float           # kit model l: mean straight length per segment
    ohms: float              # stated target, kit model at typical

    @property
    def straight(self):
        return (self.bends + 1) * self.model_l


def model_ohms(kind, w, l, bends):
    """Typical resistance of the kit model for w, l and b (all in um)."""
    terms = MODEL[kind]
    weff = w + terms["dw"]
    leff = (bends + 1) * l + (2 / KAPPA * weff + MODEL_PS) * bends
    return terms["rsh"] * leff / (weff + terms["xw"]) + 2 * terms["rzspec"] / (w * 1e-6)


def largest_ohms(kind, w):
    """Typical resistance of BENDS_MAX bends with every segment at SEGMENT_MAX."""
    extra = 2 * (w + END_GAP)
    return model_ohms(kind, w, SEGMENT_MAX + extra / (BENDS_MAX + 1), BENDS_MAX)


def check(params):
    tech.check_kit(params.kit)
    choice("resistor kind", params.kind, MODEL, "use rhigh or rppd")

    # width
    real("width", params.w, "um")
    if params.w < W_MIN - 1e-9:
        raise ValueError(f"width {params.w} um is below the kit minimum of {W_MIN} um")
    if params.w > W_MAX + 1e-9:
        raise ValueError(f"width {params.w} um is over the largest of {W_MAX} um")
    if not tech.on_grid(params.w):
        raise ValueError(f"width {params.w} um is off the {tech.GRID} um grid")

    # target
    real("target", params.target, "ohm")
    if not params.target > 0:
        raise ValueError(f"target must be positive, got {params.target} ohm")
    heads = model_ohms(params.kind, params.w, 0, 0)
    if params.target < heads + model_ohms(params.kind, params.w, 1.0, 0) - heads:
        raise ValueError(f"target {params.target} ohm is below a 1 um {params.kind} "
                         f"at {params.w} um")
    largest = largest_ohms(params.kind, params.w)
    if params.target > largest:
        raise ValueError(f"target {params.target:.6g} ohm is over the {largest:.6g} ohm of "
                         f"{BENDS_MAX} bends of {params.kind} at {params.w} um")


def plan(params):
    """Segments and bends for the target, and the resistance that they give.

    The end segments run on through the turn rows to their heads, so their
    straight parts are longer than the inner ones by w + END_GAP each.
    """
    check(params)
    terms = MODEL[params.kind]
    w = params.w
    weff = w + terms["dw"]
    heads = 2 * terms["rzspec"] / (w * 1e-6)
    leff = (params.target - heads) * (weff + terms["xw"]) / terms["rsh"]
    bend = 2 / KAPPA * weff + MODEL_PS
    extra = 2 * (w + END_GAP)

    for bends in range(BENDS_MAX + 1):
        segment = (leff - bends * bend - extra) / (bends + 1)
        if segment <= SEGMENT_MAX + 1e-9:
            break
    else:
        raise AssertionError(f"target {params.target} ohm needs over {BENDS_MAX} bends")
    if bends == 0:
        segment = leff
        extra = 0.0
    segment = tech.snap(segment)
    if segment < w:
        raise ValueError(f"target {params.target} ohm is too small for a serpentine")
    model_l = (segment * (bends + 1) + extra) / (bends + 1)
    return Serpentine(params.kind, w, segment, bends, model_l,
                      model_ohms(params.kind, w, model_l, bends))


def draw(layout, name, params):
    """Serpentine body on PolyRes between two contacted GatPoly heads, inside a P+ ring.

    Ports P and M on the heads and B on the substrate ring.
    """
    drawn = build(layout, name, params)
    return drawn.cell, drawn.shape


def build(layout, name, params, ports=True):
    """Draw the resistor as a new cell of layout and return its geometry.

    The ports are labelled unless ports is false (a subcell of a block).
    """
    shape = plan(params)
    cell = layout.create_cell(name)
    w, s, n = shape.w, shape.segment, shape.bends
    pitch = w + SPACE

    # body
    if n == 0:
        body_hi = salblock_hi = s
        box(cell, "PolyRes", 0, 0, w, s)
        ends = [(0.0, 0.0, -1), (0.0, s, 1)]
    else:
        bottom = END_GAP
        top = END_GAP + 2 * w + s
        for index in range(n + 1):
            lo, hi = bottom + w, top - w
            if index == 0 or (index == n and n % 2):
                lo = 0.0
            if index == n and not n % 2:
                hi = top + END_GAP
            box(cell, "PolyRes", index * pitch, lo, index * pitch + w, hi)
        for index in range(n):
            x = index * pitch
            if index % 2 == 0:
                box(cell, "PolyRes", x, top - w, x + pitch + w, top)
            else:
                box(cell, "PolyRes", x, bottom, x + pitch + w, bottom + w)
        salblock_hi = top + END_GAP
        body_hi = top if n % 2 else top + END_GAP
        ends = [(0.0, 0.0, -1), (n * pitch, 0.0, -1) if n % 2 else (n * pitch, body_hi, 1)]

    # heads
    heads = []
    for x, y, direction in ends:
        y2 = y + direction * HEAD_LEN
        box(cell, "GatPoly", x, y, x + w, y2)
        contact_near = y + direction * SAL_CONT
        contact_far = contact_near + direction * R["Cnt.a"]
        lo, hi = sorted((contact_near, contact_far))
        cut_column(cell, "Cont", lo, hi, x + w / 2, R["Cnt.a"], R["Cnt.b"], 0)
        metal = (x + 0.02, min(lo, hi) - R["M1.c1"], x + w - 0.02, max(lo, hi) + R["M1.c1"])
        box(cell, "Metal1", *metal)
        heads.append(metal)
    if ports:
        for metal, port in zip(heads, ("P", "M")):
            label(cell, "Metal1", port, *metal)

    # blocks and implants
    x1, x2 = 0.0, n * pitch + w
    y1 = -HEAD_LEN
    y2 = body_hi + HEAD_LEN if n % 2 == 0 else salblock_hi
    box(cell, "SalBlock", x1 - SAL_OVER, 0.0, x2 + SAL_OVER, salblock_hi)
    box(cell, "EXTBlock", x1 - EXTBLOCK, y1 - EXTBLOCK, x2 + EXTBLOCK, y2 + EXTBLOCK)
    box(cell, "pSD", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    if shape.kind == "rhigh":
        box(cell, "nSD", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)

    # substrate ring
    inner = tuple(tech.snap(v) for v in (x1 - EXTBLOCK - RING_GAP, y1 - EXTBLOCK - RING_GAP,
                                         x2 + EXTBLOCK + RING_GAP, y2 + EXTBLOCK + RING_GAP))
    outer = guard.ring(cell, "p", *inner, port="B" if ports else None)
    return ResistorGeometry(cell, shape, tuple(heads), outer)


def write(path, name, params):
    plan(params)
    return write_cell(path, draw, name, params)[1]
