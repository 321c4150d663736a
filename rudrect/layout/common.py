# ============================================================================
# common.py    shape helpers shared by the layout generators
# ============================================================================
import math
import numbers

import klayout.db as db

from rudrect import tech


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def write_cell(path, draw, name, params):
    """Draw one cell into a fresh layout and write it; returns what draw returns.

    Callers check their parameters before this, so a bad one writes no file.
    """
    layout = new_layout()
    drawn = draw(layout, name, params)
    layout.write(str(path))
    return drawn


def dbu(value):
    return int(round(value / tech.DBU))


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    shape = db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
    cell.shapes(layer(layout, name)).insert(shape)
    return shape


def label(cell, metal, text, x1, y1, x2, y2):
    """Pin shape and port text on the pin purpose of a metal."""
    box(cell, f"{metal}.pin", x1, y1, x2, y2)
    layout = cell.layout()
    where = db.Trans(db.Vector(dbu((x1 + x2) / 2), dbu((y1 + y2) / 2)))
    cell.shapes(layer(layout, f"{metal}.pin")).insert(db.Text(text, where))


def count_in(length, size, space, margin):
    """How many cuts of a size fit a length at a given space and end margin."""
    room = length - 2 * margin - size
    if room < -1e-9:
        return 0
    return int(math.floor(room / (size + space) + 1e-9)) + 1


def cut_row(cell, name, x1, x2, y_center, size, space, margin):
    """Cuts centred in y, spread along x. Returns the count and their extent."""
    n = count_in(x2 - x1, size, space, margin)
    if n == 0:
        return 0, None, None
    pitch = size + space
    start = tech.snap((x1 + x2) / 2 - ((n - 1) * pitch + size) / 2)
    for index in range(n):
        x = start + index * pitch
        box(cell, name, x, y_center - size / 2, x + size, y_center + size / 2)
    return n, start, start + (n - 1) * pitch + size


def cut_column(cell, name, y1, y2, x_center, size, space, margin):
    """Cuts centred in x, spread along y. Returns the count and their extent."""
    n = count_in(y2 - y1, size, space, margin)
    if n == 0:
        return 0, None, None
    pitch = size + space
    start = tech.snap((y1 + y2) / 2 - ((n - 1) * pitch + size) / 2)
    for index in range(n):
        y = start + index * pitch
        box(cell, name, x_center - size / 2, y, x_center + size / 2, y + size)
    return n, start, start + (n - 1) * pitch + size


# ----------------------------------------------------------------------------
# Parameter checks
# ----------------------------------------------------------------------------
def real(name, value, unit):
    """Raise ValueError unless value is a finite number; bool is refused."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value} {unit}")


def whole(name, value, least, most, even=False):
    """Raise ValueError unless value is a whole number from least to most."""
    kind = "an even whole number" if even else "a whole number"
    if (isinstance(value, bool) or not isinstance(value, numbers.Integral)
            or not least <= value <= most or (even and value % 2)):
        raise ValueError(f"{name} must be {kind} from {least} to {most}, got {value!r}")


def choice(name, value, options, hint):
    """Raise ValueError unless value is one of the strings in options."""
    if not isinstance(value, str) or value not in options:
        raise ValueError(f"unknown {name} {value!r}: {hint}")
