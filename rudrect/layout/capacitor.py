# ============================================================================
# capacitor.py    cap_cmim array of equal square units
# ============================================================================
import math
from dataclasses import dataclass

from rudrect import tech
from rudrect.layout.common import box, label, real, whole, write_cell

# kit model at typical (capacitors_mod.lib, cornerCAP.lib), per um2 and per um
AREA_F      = 1.5e-15
PERIMETER_F = 40e-18

MIM_AREA_MAX = 5625.0    # MIM.g
MIM_W_MIN    = 1.14      # MIM.a
MIM_SPACE    = 1.00      # over MIM.b
M5_OVER      = 0.60      # MIM.c
TM1_OVER     = 0.04      # TopMetal1 over MIM, keeps TV1.d to the outer vias
VIA          = 0.42      # TV1.a
VIA_SPACE    = 0.84      # over TV1.b
VIA_IN       = 0.38      # over MIM.d
UNITS_MAX    = 100       # a 10 x 10 array


@dataclass(frozen=True)
class CapacitorParams:
    target: float            # farad, whole array
    units: int
    kit: str = tech.KIT


@dataclass(frozen=True)
class Array:
    units: int
    columns: int
    side: float              # um, square unit
    farads: float            # stated target, kit model at typical


@dataclass(frozen=True)
class CapacitorGeometry:
    """Plates that a block uses to wire an array instance."""
    cell: object
    array: Array
    top: tuple               # TopMetal1 plate, PLUS
    bottom: tuple            # Metal5 plate, MINUS


def unit_farads(side):
    return AREA_F * side * side + PERIMETER_F * 4 * side


def check(params):
    tech.check_kit(params.kit)
    whole("units", params.units, 1, UNITS_MAX)
    real("target", params.target, "F")
    if not params.target > 0:
        raise ValueError(f"target must be positive, got {params.target} F")
    largest = unit_farads(math.sqrt(MIM_AREA_MAX))
    if params.target / params.units > largest * (1 + 1e-9):
        raise ValueError(f"{params.target / params.units:.4g} F per unit is over the "
                         f"{largest:.4g} F of a unit at the MIM.g area limit")
    if params.target / params.units < unit_farads(MIM_W_MIN):
        raise ValueError(f"{params.target / params.units:.4g} F per unit is below a unit "
                         f"of the least MIM width")


def plan(params):
    check(params)
    each = params.target / params.units
    side = (-PERIMETER_F * 4 + math.sqrt((PERIMETER_F * 4) ** 2 + 4 * AREA_F * each)) / (2 * AREA_F)
    side = tech.snap(side)
    if side * side > MIM_AREA_MAX:
        side = tech.snap(math.floor(math.sqrt(MIM_AREA_MAX) / tech.GRID) * tech.GRID)
    columns = math.ceil(math.sqrt(params.units))
    return Array(params.units, columns, side, params.units * unit_farads(side))


def draw(layout, name, params):
    """Units in rows under one Metal5 bottom plate and one TopMetal1 top plate.

    Ports PLUS on TopMetal1 and MINUS on Metal5.
    """
    drawn = build(layout, name, params)
    return drawn.cell, drawn.array


def build(layout, name, params, ports=True):
    """Draw the array as a new cell of layout and return its plates.

    The ports are labelled unless ports is false (a subcell of a block).
    """
    array = plan(params)
    cell = layout.create_cell(name)
    s = array.side
    pitch = s + MIM_SPACE
    rows = math.ceil(array.units / array.columns)

    for index in range(array.units):
        x = (index % array.columns) * pitch
        y = (index // array.columns) * pitch
        box(cell, "MIM", x, y, x + s, y + s)
        count = int(math.floor((s - 2 * VIA_IN - VIA) / (VIA + VIA_SPACE) + 1e-9)) + 1
        span = (count - 1) * (VIA + VIA_SPACE) + VIA
        start = tech.snap((s - span) / 2)
        for column in range(count):
            for row in range(count):
                vx = x + start + column * (VIA + VIA_SPACE)
                vy = y + start + row * (VIA + VIA_SPACE)
                box(cell, "Vmim", vx, vy, vx + VIA, vy + VIA)

    width = (array.columns - 1) * pitch + s
    height = (rows - 1) * pitch + s
    bottom = (-M5_OVER, -M5_OVER, width + M5_OVER, height + M5_OVER)
    top = (-TM1_OVER, -TM1_OVER, width + TM1_OVER, height + TM1_OVER)
    box(cell, "Metal5", *bottom)
    box(cell, "TopMetal1", *top)
    if ports:
        label(cell, "TopMetal1", "PLUS", 0, 0, 2.0, 2.0)
        label(cell, "Metal5", "MINUS", -M5_OVER, -M5_OVER, -M5_OVER + 0.5, height + M5_OVER)
    return CapacitorGeometry(cell, array, top, bottom)


def write(path, name, params):
    plan(params)
    return write_cell(path, draw, name, params)[1]
