# ============================================================================
# pair.py    matched diode-connected HV PMOS pair, common centroid
# ============================================================================
from dataclasses import dataclass

from rudrect import tech
from rudrect.layout import switch
from rudrect.layout.common import box, cut_column, label, whole, write_cell

R = tech.RULES


@dataclass(frozen=True)
class PairParams:
    w: float                 # per device
    l: float
    units: int               # fingers per device
    order: str = "ABBA"      # repeated units/2 times
    kit: str = tech.KIT

    @property
    def finger_w(self):
        return self.w / self.units

    def sequence(self):
        return self.order * (self.units // 2)


PORTS = ["A", "B", "S", "W"]


def check(params):
    tech.check_kit(params.kit)
    if not isinstance(params.order, str) or params.order not in ("ABBA", "BAAB"):
        raise ValueError(f"order must be ABBA or BAAB, got {params.order!r}")
    whole("units per device", params.units, 2, switch.FINGERS_MAX, even=True)
    switch.check(switch.SwitchParams("sg13_hv_pmos", params.w, params.units, params.l,
                                     params.kit))
    positions = {"A": [], "B": []}
    for index, device in enumerate(params.sequence()):
        positions[device].append(index)
    if sum(positions["A"]) != sum(positions["B"]):
        raise AssertionError("unit order is not common-centroid")


def draw(layout, name, params):
    """A row of 2 x units fingers with one dummy at each end, in an N+ ring.

    Drain columns of A and B alternate with shared source columns. Each
    device's gates and drains join on its own Metal1 strap, A's below the row
    and B's above, both as long as the row, so the two routes are mirror
    images. Sources are joined on a Metal2 plate over the row. The dummies
    sit on the outer drain columns with their gates on the same net, so
    they are shorted.
    """
    check(params)
    cell = layout.create_cell(name)
    l, fw = params.l, params.finger_w
    devices = params.sequence()
    fingers = ["dummy"] + list(devices) + ["dummy"]
    nf = len(fingers)
    pitch = l + switch.SD_INNER

    # diffusion and gates
    active_w = 2 * switch.SD_END + nf * l + (nf - 1) * switch.SD_INNER
    box(cell, "Activ", 0, 0, active_w, fw)
    gates = [switch.SD_END + index * pitch for index in range(nf)]
    columns = [switch.SD_END - R["Cnt.f"] - R["Cnt.a"] / 2 + index * pitch
               for index in range(nf + 1)]

    # column nets: the outer pair on the end device, sources between devices
    end = devices[0]
    nets = [end, end]
    for left, right in zip(devices, devices[1:]):
        nets.append("S" if left != right else left)
    nets += [end, end]

    # contacts and Metal1 columns
    for x in columns:
        n, lo, hi = cut_column(cell, "Cont", 0, fw, x, R["Cnt.a"], R["Cnt.b1"], R["Cnt.c"])
    column_lo = lo - R["M1.c1"]
    column_hi = hi + R["M1.c1"]

    # gate straps, A below and B above
    half_strap = switch.STRAP_W / 2
    below = column_lo - switch.M1_SPACE - half_strap
    above = column_hi + switch.M1_SPACE + half_strap
    straps = {"A": below, "B": above}
    half = switch.COLUMN_W / 2
    x1, x2 = columns[0] - half, columns[-1] + half
    for device, y in straps.items():
        box(cell, "Metal1", x1, y - half_strap, x2, y + half_strap)
        label(cell, "Metal1", device, x1, y - half_strap, x1 + 0.3, y + half_strap)

    poly_lo, poly_hi = -R["Gat.c"], fw + R["Gat.c"]
    for x, finger in zip(gates, fingers):
        device = end if finger == "dummy" else finger
        y = straps[device]
        if y < 0:
            lo, hi = y - R["Cnt.a"] / 2 - R["Cnt.d"], fw + R["Gat.c"]
        else:
            lo, hi = -R["Gat.c"], y + R["Cnt.a"] / 2 + R["Cnt.d"]
        poly_lo, poly_hi = min(poly_lo, lo), max(poly_hi, hi)
        box(cell, "GatPoly", x, lo, x + l, hi)
        cut_column(cell, "Cont", y - R["Cnt.a"] / 2, y + R["Cnt.a"] / 2, x + l / 2,
                   R["Cnt.a"], R["Cnt.b"], 0)

    # drains to their straps, sources to the Metal2 plate
    for x, net in zip(columns, nets):
        if net == "S":
            box(cell, "Metal1", x - half, column_lo, x + half, column_hi)
            cut_column(cell, "Via1", column_lo, column_hi, x, R["V1.a"], switch.VIA_SPACE,
                       R["V1.c1"])
        elif straps[net] < 0:
            box(cell, "Metal1", x - half, straps[net], x + half, column_hi)
        else:
            box(cell, "Metal1", x - half, column_lo, x + half, straps[net])
    sources = [x for x, net in zip(columns, nets) if net == "S"]
    box(cell, "Metal2", sources[0] - half, column_lo, sources[-1] + half, column_hi)
    label(cell, "Metal2", "S", sources[0] - half, column_lo, sources[0] + half, column_hi)

    metal = (x1, below - half_strap, x2, above + half_strap)
    switch.surround(cell, "p", active_w, fw, (gates[0], gates[-1] + l), metal,
                    (0, poly_lo, active_w, poly_hi), "W")
    return cell


def write(path, name, params):
    check(params)
    write_cell(path, draw, name, params)
    return path
