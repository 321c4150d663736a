# ============================================================================
# layouts.py    GDS cases for the own layout checks
# ============================================================================
import pathlib

import klayout.db as db

from rudrect import checks, tech

OUT = pathlib.Path(__file__).resolve().parent / "out"


class Sketch:
    """One top cell drawn in um on the kit's layers."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)

    def box(self, name, x1, y1, x2, y2):
        """Box on a named layer, or on a (number, datatype) pair."""
        number, datatype = name if isinstance(name, tuple) else checks.layer_number(name)
        index = self.layout.layer(number, datatype)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2),
                                               max(x1, x2), max(y1, y2)))

    def write(self, folder):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


# ----------------------------------------------------------------------------
# Devices and ties
# ----------------------------------------------------------------------------
CONT = tech.RULES["Cnt.a"]
PSD_OVER = 0.20                  # pSD beyond a P+ Activ


def contact(sketch, x, y):
    sketch.box("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


def substrate_tie(sketch, x1, y1, x2, y2, cont=True):
    sketch.box("Activ", x1, y1, x2, y2)
    sketch.box("pSD", x1 - PSD_OVER, y1 - PSD_OVER, x2 + PSD_OVER, y2 + PSD_OVER)
    if cont:
        contact(sketch, (x1 + x2) / 2, (y1 + y2) / 2)


def nmos(sketch, x, y, gatpoly="GatPoly"):
    """Two-terminal NMOS of 1 um by 0.45 um, lower left Activ corner at x, y."""
    sketch.box("Activ", x, y, x + 1.5, y + 1.0)
    sketch.box(gatpoly, x + 0.525, y - 0.18, x + 0.975, y + 1.18)
    sketch.box("ThickGateOx", x - 0.5, y - 0.5, x + 2.0, y + 1.5)


def pmos(sketch, x, y, gatpoly="GatPoly", psd=True):
    """Two-terminal PMOS of 1 um by 0.45 um, lower left Activ corner at x, y."""
    nmos(sketch, x, y, gatpoly=gatpoly)
    if psd:
        sketch.box("pSD", x - 0.4, y - 0.4, x + 1.9, y + 1.4)


def ring(sketch, kind, x1, y1, x2, y2, width=0.36, gap=0.0):
    """Tie ring whose Activ starts at the inner box; gap (um) opens the top side.

    kind "p" is a substrate ring (P+), kind "n" a well ring (N+). The gap is
    cut in the Activ only, and the pSD of a "p" ring stays closed over it."""
    ox1, oy1, ox2, oy2 = x1 - width, y1 - width, x2 + width, y2 + width
    middle = (x1 + x2) / 2
    sketch.box("Activ", ox1, oy1, ox2, y1)
    sketch.box("Activ", ox1, oy1, x1, oy2)
    sketch.box("Activ", x2, oy1, ox2, oy2)
    if gap > 0:
        sketch.box("Activ", ox1, y2, middle, oy2)
        sketch.box("Activ", middle + gap, y2, ox2, oy2)
    else:
        sketch.box("Activ", ox1, y2, ox2, oy2)
    if kind == "p":
        grow = PSD_OVER
        sketch.box("pSD", ox1 - grow, oy1 - grow, ox2 + grow, y1 + grow)
        sketch.box("pSD", ox1 - grow, y2 - grow, ox2 + grow, oy2 + grow)
        sketch.box("pSD", ox1 - grow, oy1 - grow, x1 + grow, oy2 + grow)
        sketch.box("pSD", x2 - grow, oy1 - grow, ox2 + grow, oy2 + grow)
    contact(sketch, (ox1 + x1) / 2, (oy1 + oy2) / 2)


def guarded_nmos(sketch, x, y, gap=0.0, gatpoly="GatPoly"):
    nmos(sketch, x, y, gatpoly=gatpoly)
    ring(sketch, "p", x - 1.0, y - 1.0, x + 2.5, y + 2.0, gap=gap)


def guarded_pmos(sketch, x, y, well_ring=True, gap=0.0, gatpoly="GatPoly", psd=True,
                 nwell="NWell"):
    pmos(sketch, x, y, gatpoly=gatpoly, psd=psd)
    if well_ring:
        ring(sketch, "n", x - 1.0, y - 1.0, x + 2.5, y + 2.0, gap=gap)
    sketch.box(nwell, x - 2.0, y - 2.0, x + 3.5, y + 3.0)


# ----------------------------------------------------------------------------
# Guard ring cases
# ----------------------------------------------------------------------------
def nmos_in_ring(folder, gap=0.0, name="nmos_in_ring"):
    sketch = Sketch(name)
    guarded_nmos(sketch, 0, 0, gap=gap)
    return sketch.write(folder)


def nmos_without_ring(folder):
    sketch = Sketch("nmos_without_ring")
    nmos(sketch, 0, 0)
    substrate_tie(sketch, -2.0, 0, -1.0, 1.0)
    return sketch.write(folder)


def nmos_in_well_ring(folder):
    """NMOS inside an N+ ring, which is not a substrate ring."""
    sketch = Sketch("nmos_in_well_ring")
    nmos(sketch, 0, 0)
    ring(sketch, "n", -1.0, -1.0, 2.5, 2.0)
    return sketch.write(folder)


def pmos_in_ring(folder, gap=0.0, name="pmos_in_ring"):
    sketch = Sketch(name)
    guarded_pmos(sketch, 0, 0, gap=gap)
    return sketch.write(folder)


def pmos_without_ring(folder):
    sketch = Sketch("pmos_without_ring")
    guarded_pmos(sketch, 0, 0, well_ring=False)
    return sketch.write(folder)


def pmos_ring_outside_well(folder):
    """N+ ring drawn around the well instead of inside it."""
    sketch = Sketch("pmos_ring_outside_well")
    guarded_pmos(sketch, 0, 0, well_ring=False)
    ring(sketch, "n", -2.5, -2.5, 4.0, 3.5)
    return sketch.write(folder)


def two_ring_gaps(folder, gaps, name):
    """Two guarded NMOS side by side, the rings opened by gaps (left, right)."""
    sketch = Sketch(name)
    guarded_nmos(sketch, 0, 0, gap=gaps[0])
    guarded_nmos(sketch, 8.0, 0, gap=gaps[1])
    return sketch.write(folder)


# ----------------------------------------------------------------------------
# Front ends that no check recognises
# ----------------------------------------------------------------------------
# 255/0 is no layer of the kit, and stands for a layer that was mapped wrongly.
UNKNOWN = (255, 0)


def unknown_layers_only(folder):
    sketch = Sketch("unknown_layers_only")
    sketch.box(UNKNOWN, 0, 0, 2.0, 2.0)
    return sketch.write(folder)


def nmos_gatpoly_unknown(folder):
    """Guarded NMOS whose GatPoly lies on an unknown layer."""
    sketch = Sketch("nmos_gatpoly_unknown")
    guarded_nmos(sketch, 0, 0, gatpoly=UNKNOWN)
    return sketch.write(folder)


def pmos_nwell_unknown(folder):
    """Guarded PMOS whose NWell lies on an unknown layer."""
    sketch = Sketch("pmos_nwell_unknown")
    guarded_pmos(sketch, 0, 0, nwell=UNKNOWN)
    return sketch.write(folder)


def pmos_without_psd(folder):
    sketch = Sketch("pmos_without_psd")
    guarded_pmos(sketch, 0, 0, psd=False)
    return sketch.write(folder)


def pmos_gatpoly_unknown(folder):
    """Guarded PMOS in its well whose GatPoly lies on an unknown layer."""
    sketch = Sketch("pmos_gatpoly_unknown")
    guarded_pmos(sketch, 0, 0, gatpoly=UNKNOWN)
    return sketch.write(folder)


def nmos_in_nwell(folder):
    """Guarded NMOS with an NWell drawn over it."""
    sketch = Sketch("nmos_in_nwell")
    guarded_nmos(sketch, 0, 0)
    sketch.box("NWell", -2.5, -2.5, 4.0, 3.5)
    return sketch.write(folder)


def gatpoly_only(folder):
    sketch = Sketch("gatpoly_only")
    sketch.box("GatPoly", 0, 0, 0.45, 2.0)
    return sketch.write(folder)


# ----------------------------------------------------------------------------
# Latch-up cases
# ----------------------------------------------------------------------------
# The tie spans y 0 to 2 and every N+ island y 0.5 to 1.5, so that the
# distance of an island's far edge is horizontal.
TIE = (0.0, 0.0, 1.0, 2.0)
ISLAND = 0.5                     # N+ island length along x


def island(sketch, near, far):
    """N+ island whose edges lie near and far um right of the tie (left if negative)."""
    if near < 0:
        left, right = TIE[0] + far, TIE[0] + near
    else:
        left, right = TIE[2] + near, TIE[2] + far
    sketch.box("Activ", left, 0.5, right, 1.5)


def nplus_at(folder, worst, name):
    """One N+ island whose farthest point is worst um from the tie."""
    sketch = Sketch(name)
    substrate_tie(sketch, *TIE)
    island(sketch, worst - ISLAND, worst)
    return sketch.write(folder)


def nplus_beyond(folder, near, name):
    """One N+ island whose nearest point is already near um from the tie."""
    sketch = Sketch(name)
    substrate_tie(sketch, *TIE)
    island(sketch, near, near + ISLAND)
    return sketch.write(folder)


def nplus_two(folder, worsts, name):
    """Two N+ islands, one left and one right of the tie, in drawing order."""
    sketch = Sketch(name)
    substrate_tie(sketch, *TIE)
    island(sketch, -(worsts[0] - ISLAND), -worsts[0])
    island(sketch, worsts[1] - ISLAND, worsts[1])
    return sketch.write(folder)


def nplus_two_reversed(folder, worsts, name):
    """As nplus_two, with the right island drawn first."""
    sketch = Sketch(name)
    island(sketch, worsts[1] - ISLAND, worsts[1])
    substrate_tie(sketch, *TIE)
    island(sketch, -(worsts[0] - ISLAND), -worsts[0])
    return sketch.write(folder)


def tie_without_cont(folder):
    sketch = Sketch("tie_without_cont")
    substrate_tie(sketch, *TIE, cont=False)
    island(sketch, 2.0, 2.5)
    return sketch.write(folder)


def nplus_in_nwell(folder):
    """N+ well tie 30 um from the substrate tie, inside its NWell."""
    sketch = Sketch("nplus_in_nwell")
    substrate_tie(sketch, *TIE)
    island(sketch, 29.5, 30.0)
    sketch.box("NWell", 29.0, -1.0, 32.0, 3.0)
    return sketch.write(folder)


# ----------------------------------------------------------------------------
# Wide metal cases
# ----------------------------------------------------------------------------
def neighbour_width(layer, width):
    """Width of the narrow line beside a wide line of width."""
    if layer == "TopMetal2":
        return 2.0               # TM2.a
    return 0.50 if width >= 10 else 0.20


def line_pair(folder, layer, width, run, space, name):
    """Wide line of width and run, a narrow line of the same run at space."""
    sketch = Sketch(name)
    sketch.box(layer, 0, 0, width, run)
    sketch.box(layer, width + space, 0, width + space + neighbour_width(layer, width), run)
    return sketch.write(folder)


def line_pair_in_ind(folder, width, run, space, name):
    sketch = Sketch(name)
    sketch.box("TopMetal2", 0, 0, width, run)
    sketch.box("TopMetal2", width + space, 0,
               width + space + neighbour_width("TopMetal2", width), run)
    sketch.box("IND", -5.0, -5.0, 2 * width + space + 7.0, run + 5.0)
    return sketch.write(folder)


def two_neighbours(folder, layer, width, run, spaces, name, reverse=False):
    """Wide line with a narrow line on each side, spaces (left, right)."""
    sketch = Sketch(name)
    narrow = neighbour_width(layer, width)
    lines = [(-spaces[0] - narrow, -spaces[0]),
             (0, width),
             (width + spaces[1], width + spaces[1] + narrow)]
    for x1, x2 in reversed(lines) if reverse else lines:
        sketch.box(layer, x1, 0, x2, run)
    return sketch.write(folder)


def jogged_pair(folder, widths, runs, space, name, layer="Metal1"):
    """Wide line of two stacked parts, widths and runs from the bottom, beside a narrow line.

    The narrow line runs the whole height at space from the wider part, so
    the narrower part sees space plus the difference of the widths."""
    sketch = Sketch(name)
    sketch.box(layer, 0, 0, widths[0], runs[0])
    sketch.box(layer, 0, runs[0], widths[1], runs[0] + runs[1])
    x = max(widths) + space
    sketch.box(layer, x, 0, x + neighbour_width(layer, max(widths)), runs[0] + runs[1])
    return sketch.write(folder)


def notched_pair(folder, width, run, space, close, stretch, name, layer="Metal1"):
    """Line pair at space over run, closer (at close) over a stretch in the middle."""
    sketch = Sketch(name)
    sketch.box(layer, 0, 0, width, run)
    narrow = neighbour_width(layer, width)
    sketch.box(layer, width + space, 0, width + space + narrow, run)
    middle = run / 2
    sketch.box(layer, width + close, middle - stretch / 2, width + space,
               middle + stretch / 2)
    return sketch.write(folder)


# ----------------------------------------------------------------------------
# Files that cannot be checked
# ----------------------------------------------------------------------------
def garbled(folder):
    """GDS header record followed by noise."""
    path = pathlib.Path(folder) / "garbled.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 250)) * 4)
    return path


def text_file(folder):
    path = pathlib.Path(folder) / "text.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("not a layout\n")
    return path


def empty_file(folder):
    path = pathlib.Path(folder) / "empty.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(b"")
    return path


def no_cells(folder):
    layout = db.Layout()
    layout.dbu = tech.DBU
    path = pathlib.Path(folder) / "no_cells.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def no_shapes(folder):
    sketch = Sketch("no_shapes")
    return sketch.write(folder)
