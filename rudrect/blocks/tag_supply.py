# ============================================================================
# tag_supply.py    rectifier with the power-on reset on its rail
# ============================================================================
from rudrect import sizing, tech
from rudrect.blocks import por, rectifier
from rudrect.blocks.wiring import CUT, TOP_W, center, put, shift, top_via, wire
from rudrect.layout.common import box, label, write_cell

PORTS   = ["IN", "OUT", "RST_N", "GND"]
GAP     = 3.00   # rectifier ring to the power-on reset
STRAP   = 0.50   # Metal1 from the rectifier ring to an rhigh ring


def check(devices, por_devices):
    rectifier.check(devices)
    por.check_layout(por_devices)


def draw(layout, name, records=None):
    """The rectifier with por to its right, bottoms level, on one GND and one OUT.

    OUT runs on TopMetal1 from the Cstore top plate over the gap and lands on
    the VDD track of por, extended into the gap. The por rhigh rings take
    GND from the rectifier's substrate ring on Metal1.
    """
    devices, por_devices = records if records else (sizing.load(), sizing.load_por())
    check(devices, por_devices)
    cell = layout.create_cell(name)
    rect = rectifier.build(layout, "rectifier", devices)
    reset = por.build(layout, "por", por_devices, ports=False)

    put(cell, rect.cell, shift(0, 0), {})
    extent = reset.cell.dbbox()
    dx = tech.snap(rect.ring[2] + GAP - extent.left)
    dy = tech.snap(rect.ring[1] + GAP - extent.bottom)
    rects = {"vdd": reset.vdd_track, "rst": reset.ports["RST_N"][1]}
    rects.update({f"gnd{index}": ring for index, ring in enumerate(reset.gnd_rings)})
    placed = put(cell, reset.cell, shift(dx, dy), rects)

    # GND straps, the por bottom a gap above the rectifier's
    for index in range(len(reset.gnd_rings)):
        ring = placed[f"gnd{index}"]
        y = center(ring)[1]
        if not rect.ring[1] < y < rect.ring[3]:
            raise AssertionError("a GND strap misses the rectifier ring")
        box(cell, "Metal1", rect.ring[2] - STRAP, y - STRAP / 2, ring[0] + STRAP, y + STRAP / 2)

    # OUT: VDD track extended into the gap, TopMetal1 from the top plate
    x1, y1, x2, y2 = placed["vdd"]
    land_x = tech.snap((rect.ring[2] + dx + extent.left) / 2)
    land_y = tech.snap((y1 + y2) / 2)
    if not rect.top_plate[1] + TOP_W < land_y < rect.top_plate[3] - TOP_W:
        raise AssertionError("the por VDD track misses the Cstore top plate")
    box(cell, "Metal4", land_x - por.ISLAND / 2, y1, x1 + 0.3, y2)
    for offset in (-0.21, 0.21):
        box(cell, "Via4", land_x + offset - CUT / 2, land_y - CUT / 2,
            land_x + offset + CUT / 2, land_y + CUT / 2)
    top_via(cell, land_x, land_y, por.ISLAND)
    wire(cell, "TopMetal1", rect.top_plate[2] - TOP_W, land_y, land_x, land_y, TOP_W)

    # ports on the top cell
    for port in ("IN", "OUT", "GND"):
        metal, rect_box = rect.ports[port]
        label(cell, metal, port, *rect_box)
    label(cell, "Metal4", "RST_N", *placed["rst"])
    return cell


def write(path, name, records=None):
    records = records or (sizing.load(), sizing.load_por())
    check(*records)
    write_cell(path, draw, name, records)
    return path
