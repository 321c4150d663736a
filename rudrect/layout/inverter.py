# ============================================================================
# inverter.py    thick-oxide inverter, common or split gate
# ============================================================================
from dataclasses import dataclass

import klayout.db as db

from rudrect import tech
from rudrect.layout import switch
from rudrect.layout.common import box, dbu, label, write_cell

STACK_GAP  = 1.00      # between the NMOS oxide and the PMOS well, over TGO.e and NW.f1
TRUNK_W    = 0.30
TRUNK_GAP  = 0.60      # gate trunk left of the rings
PIN_LEN    = 0.60


@dataclass(frozen=True)
class InverterParams:
    wp: float
    wn: float
    l: float
    split: bool = False
    kit: str = tech.KIT

    def pmos(self):
        return switch.SwitchParams("sg13_hv_pmos", self.wp, 1, self.l, self.kit)

    def nmos(self):
        return switch.SwitchParams("sg13_hv_nmos", self.wn, 1, self.l, self.kit)

    @property
    def ports(self):
        gates = ["INP", "INN"] if self.split else ["IN"]
        return gates + ["OUT", "VDD", "VSS"]


def check(params):
    if not isinstance(params.split, bool):
        raise ValueError(f"split must be true or false, got {params.split!r}")
    switch.check(params.pmos())
    switch.check(params.nmos())


def draw(layout, name, params):
    """PMOS in its N+ well ring stacked over the NMOS in its P+ ring."""
    check(params)
    cell = layout.create_cell(name)
    nmos = switch.build(layout, f"{name}_mn", params.nmos(), ports=False)
    pmos = switch.build(layout, f"{name}_mp", params.pmos(), ports=False)

    # stack, drains in one column
    dx = nmos.drain[0] - pmos.drain[0]
    dy = nmos.extent[3] + STACK_GAP - pmos.extent[1]
    cell.insert(db.CellInstArray(nmos.cell.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(pmos.cell.cell_index(), db.Trans(db.Vector(dbu(dx), dbu(dy)))))
    p = {key: shift(getattr(pmos, key), dx, dy) for key in ("gate", "source", "drain", "ring")}
    n = {key: getattr(nmos, key) for key in ("gate", "source", "drain", "ring")}

    # sources to their rings
    for side in (p, n):
        x1, _, _, y2 = side["source"]
        box(cell, "Metal1", x1, y2 - 0.1, x1 + 0.5, side["ring"][3])

    # output
    x1, _, x2, _ = n["drain"]
    box(cell, "Metal2", x1, n["drain"][3] - 0.1, x2, p["drain"][1] + 0.1)
    label(cell, "Metal2", "OUT", x1, n["drain"][3], x2, n["drain"][3] + 0.4)

    # gates
    trunk_x2 = min(p["ring"][0], n["ring"][0]) - TRUNK_GAP
    trunk_x1 = trunk_x2 - TRUNK_W
    for side in (p, n):
        gx1, gy1, gx2, gy2 = side["gate"]
        box(cell, "Metal2", trunk_x1, gy1, gx2, gy2)
    if params.split:
        for side, port in ((p, "INP"), (n, "INN")):
            gy1, gy2 = side["gate"][1], side["gate"][3]
            label(cell, "Metal2", port, trunk_x1, gy1, trunk_x1 + PIN_LEN, gy2)
    else:
        box(cell, "Metal2", trunk_x1, n["gate"][1], trunk_x2, p["gate"][3])
        label(cell, "Metal2", "IN", trunk_x1, n["gate"][1], trunk_x2, n["gate"][3])

    # supplies on the rings
    for side, port in ((p, "VDD"), (n, "VSS")):
        rx1, ry1, rx2, _ = side["ring"]
        label(cell, "Metal1", port, rx1 + 0.5, ry1, rx1 + 1.0, ry1 + 0.36)
    return cell


def shift(rect, dx, dy):
    x1, y1, x2, y2 = rect
    return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)


def write(path, name, params):
    check(params)
    write_cell(path, draw, name, params)
    return path
