# ============================================================================
# helpers.py    layer regions and labels of a drawn cell
# ============================================================================
import klayout.db as db

from rudrect import tech
from rudrect.layout.common import new_layout


def drawn(module, params, name="dut"):
    layout = new_layout()
    cell = module.draw(layout, name, params)
    return layout, cell


def region(layout, cell, name):
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, name):
    """Text of a layer in the top cell, by string, at its position."""
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    found = {}
    if index is None:
        return found
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found[shape.text_string] = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
    return found
