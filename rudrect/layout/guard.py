# ============================================================================
# guard.py    substrate (P+) and n-well (N+) guard rings
# ============================================================================
from dataclasses import dataclass

from rudrect import tech
from rudrect.layout.common import box, choice, cut_column, cut_row, label, real, write_cell

RING_W = 0.36
CONT_PITCH_SPACE = tech.RULES["Cnt.b1"]
PSD_GROW = tech.RULES["pSD.c1"] + 0.15           # pSD beyond the ring Activ
FIELD_MAX = 1000.0                               # largest field side


def ring(cell, kind, x1, y1, x2, y2, width=RING_W, port=None):
    """Closed tie ring whose Activ starts at the inner box x1, y1, x2, y2.

    kind "p" is a substrate tie (P+ in pSD), kind "n" an NWell tie (N+, no
    pSD). The caller draws the NWell and ThickGateOx around an "n" ring.
    Returns the outer edge of the Activ.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"unknown ring kind '{kind}': use 'p' or 'n'")
    if width < tech.RULES["Cnt.a"] + 2 * tech.RULES["Cnt.c"]:
        raise ValueError(f"ring width {width} um cannot hold a contact")

    ox1, oy1, ox2, oy2 = x1 - width, y1 - width, x2 + width, y2 + width

    # Activ and Metal1, four overlapping sides
    sides = [
        (ox1, oy1, ox2, y1),
        (ox1, y2, ox2, oy2),
        (ox1, oy1, x1, oy2),
        (x2, oy1, ox2, oy2),
    ]
    for side in sides:
        box(cell, "Activ", *side)
        box(cell, "Metal1", *side)

    # contacts along the centre line, corners with the horizontal sides
    size = tech.RULES["Cnt.a"]
    margin = tech.RULES["Cnt.c"]
    half = width / 2
    cut_row(cell, "Cont", ox1, ox2, oy1 + half, size, CONT_PITCH_SPACE, margin)
    cut_row(cell, "Cont", ox1, ox2, oy2 - half, size, CONT_PITCH_SPACE, margin)
    inner_margin = width + CONT_PITCH_SPACE
    cut_column(cell, "Cont", oy1 + inner_margin, oy2 - inner_margin, ox1 + half,
               size, CONT_PITCH_SPACE, 0)
    cut_column(cell, "Cont", oy1 + inner_margin, oy2 - inner_margin, ox2 - half,
               size, CONT_PITCH_SPACE, 0)

    # implant
    if kind == "p":
        grow = inner = PSD_GROW
        box(cell, "pSD", ox1 - grow, oy1 - grow, ox2 + grow, y1 + inner)
        box(cell, "pSD", ox1 - grow, y2 - inner, ox2 + grow, oy2 + grow)
        box(cell, "pSD", ox1 - grow, oy1 - grow, x1 + inner, oy2 + grow)
        box(cell, "pSD", x2 - inner, oy1 - grow, ox2 + grow, oy2 + grow)

    if port:
        label(cell, "Metal1", port, ox1, oy1, ox2, y1)

    return ox1, oy1, ox2, oy2


@dataclass(frozen=True)
class GuardParams:
    kind: str                # "p" substrate ring, "n" n-well ring
    field_w: float
    field_h: float
    kit: str = tech.KIT


def check(params):
    tech.check_kit(params.kit)
    choice("ring kind", params.kind, ("p", "n"), "use 'p' or 'n'")
    for name, value in (("field_w", params.field_w), ("field_h", params.field_h)):
        real(name, value, "um")
        if not value > 0:
            raise ValueError(f"field sides must be positive, got {name} {value} um")
        if value > FIELD_MAX:
            raise ValueError(f"field side {name} {value} um is over the largest of "
                             f"{FIELD_MAX} um")
        if not tech.on_grid(value):
            raise ValueError(f"field side {name} {value} um is off the {tech.GRID} um grid")


def draw(layout, name, params):
    """A ring alone around an empty field, port B on the ring."""
    check(params)
    cell = layout.create_cell(name)
    outer = ring(cell, params.kind, 0, 0, params.field_w, params.field_h, port="B")
    if params.kind == "n":
        margin = tech.RULES["NW.e1"]
        box(cell, "NWell", outer[0] - margin, outer[1] - margin,
            outer[2] + margin, outer[3] + margin)
    return cell


def write(path, name, params):
    check(params)
    write_cell(path, draw, name, params)
    return path
