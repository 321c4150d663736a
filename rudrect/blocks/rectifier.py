# ============================================================================
# rectifier.py    rectifier top, active diode and storage capacitor
# ============================================================================
from dataclasses import dataclass

from rudrect import sizing, tech
from rudrect.blocks import active_diode
from rudrect.blocks.wiring import TOP_W, center, grow, put, shift, stack, union
from rudrect.layout import capacitor, guard
from rudrect.layout.common import box, label, write_cell

STACK_GAP = 1.50     # diode to the via stacks
CAP_GAP   = 3.00     # via stacks to the capacitor's bottom plate
RING_GAP  = 1.00     # anything to the substrate ring
STRAP     = 0.50     # Metal1 from a tie ring to a via stack


def capacitor_params(devices):
    store = devices["Cstore"]
    return capacitor.CapacitorParams(store["farads"], store["units"])


def check(devices):
    active_diode.check(devices)
    capacitor.plan(capacitor_params(devices))


@dataclass(frozen=True)
class RectifierGeometry:
    """Boxes that a top cell uses to wire a rectifier instance."""
    cell: object
    ports: dict              # port: (metal, box) of its label
    ring: tuple              # outer edge of the substrate ring, GND
    top_plate: tuple         # TopMetal1 top plate of Cstore, OUT


def draw(layout, name, devices=None):
    return build(layout, name, devices).cell


def build(layout, name, devices=None):
    """Active diode left of the Cstore array, both inside one substrate ring.

    OUT climbs from M1's ring to the top plate on TopMetal1, GND from Rb2's
    ring to the bottom plate on Metal5.
    """
    devices = sizing.load() if devices is None else devices
    check(devices)
    cell = layout.create_cell(name)
    diode = active_diode.build(layout, "active_diode", devices)
    store = capacitor.build(layout, f"{name}_cstore", capacitor_params(devices), ports=False)

    # diode where it was drawn, stacks to its right
    put(cell, diode.cell, shift(0, 0), {})
    extent = diode.cell.dbbox()
    stack_x1 = tech.snap(extent.right + STACK_GAP)
    stack_x2 = stack_x1 + TOP_W
    out_y = center(diode.out_ring)[1]
    gnd_y = center(diode.gnd_ring)[1]
    out_stack = (stack_x1, out_y - TOP_W / 2, stack_x2, out_y + TOP_W / 2)
    gnd_stack = (stack_x1, gnd_y - TOP_W / 2, stack_x2, gnd_y + TOP_W / 2)
    stack(cell, out_stack, "TopMetal1")
    stack(cell, gnd_stack, "Metal5")

    # straps from the diode's rings to the stacks
    ring_w = guard.RING_W
    box(cell, "Metal1", diode.out_ring[2] - ring_w, out_y - STRAP / 2, stack_x1, out_y + STRAP / 2)
    box(cell, "Metal1", diode.gnd_ring[2] - ring_w, gnd_y - STRAP / 2, stack_x1, gnd_y + STRAP / 2)

    # storage capacitor, bottom plate level with the diode's bottom
    bottom = store.bottom
    cap_x = stack_x2 + CAP_GAP - bottom[0]
    cap_y = extent.bottom - bottom[1]
    plates = put(cell, store.cell, shift(cap_x, cap_y), {"top": store.top, "bottom": store.bottom})
    box(cell, "TopMetal1", stack_x1, out_stack[1], plates["top"][0] + TOP_W, out_stack[3])
    box(cell, "Metal5", stack_x1, gnd_stack[1], plates["bottom"][0] + TOP_W, gnd_stack[3])

    # substrate ring around both, joined to Rb5's ring
    inner = tuple(tech.snap(value) for value in
                  grow(union([(extent.left, extent.bottom, extent.right, extent.top),
                              plates["bottom"], out_stack, gnd_stack]), RING_GAP))
    outer = guard.ring(cell, "p", *inner)
    left_y = center(diode.gnd_left)[1]
    box(cell, "Metal1", outer[0], left_y - STRAP / 2, diode.gnd_left[0] + ring_w,
        left_y + STRAP / 2)

    # ports
    ports = {
        "IN":  diode.ports["IN"],
        "OUT": ("TopMetal1", (stack_x1, out_stack[1], stack_x2, out_stack[3])),
        "GND": ("Metal1", (outer[0], outer[1], outer[2], outer[1] + ring_w)),
    }
    for port, (metal, rect) in ports.items():
        label(cell, metal, port, *rect)
    return RectifierGeometry(cell, ports, outer, plates["top"])


def write(path, name, devices=None):
    devices = sizing.load() if devices is None else devices
    check(devices)
    write_cell(path, draw, name, devices)
    return path
