# ============================================================================
# active_diode.py    active diode layout, M1 to M5 with Rb2 and Rb5
# ============================================================================
from dataclasses import dataclass

from rudrect import sizing, tech
from rudrect.blocks.wiring import (CUT, CUT_OVER, CUT_SPACE, PAD, array, center, middle, put,
                                   shift, stack, union, via, wire)
from rudrect.layout import guard, resistor, switch
from rudrect.layout.common import box, label, write_cell

RING_SPACE  = 0.30   # between the tie rings of two transistors, over M1.e
WELL_GAP    = 0.35   # NMOS ring oxide to the PMOS well, NW.f1 less TGO.a
SIDE_GAP    = 0.35   # resistor implant to transistor oxide, over TGO.b and pSD.b
WIRE        = 0.30   # Metal2 and Metal3 routes
BRIDGE      = 0.50   # Metal1 between tie rings of one net
HEAD_WIRE   = 0.46   # Metal1 from a resistor head to its ring
STRAP_INSET = 0.05   # cut bar inside M1's source strap, keeps Mn.e to the drain plate

PMOS = ("M1", "M2", "M3")
NMOS = ("M4", "M5")
RESISTORS = ("Rb2", "Rb5")


@dataclass(frozen=True)
class DiodeGeometry:
    """Boxes that the rectifier uses to wire an active diode instance."""
    cell: object
    ports: dict              # port: (metal, box) of its label
    out_ring: tuple          # Metal1 ring of M1, OUT
    gnd_ring: tuple          # Metal1 ring of Rb2, GND
    gnd_left: tuple          # Metal1 ring of Rb5, GND
    terminals: dict = None   # (role, terminal): Metal1 box of a device terminal


def switch_params(size):
    return switch.SwitchParams(size["model"], size["w"], size["ng"], size["l"])


def resistor_params(size):
    return resistor.ResistorParams(size["model"], size["ohms"], size["w"])


def check(devices):
    sizing.check_devices(devices)
    for role in PMOS + NMOS:
        switch.check(switch_params(devices[role]))
    for role in RESISTORS:
        resistor.plan(resistor_params(devices[role]))


def draw(layout, name, devices=None):
    return build(layout, name, devices).cell


def switch_rects(drawn):
    return {"gate": drawn.gate, "source": drawn.source, "drain": drawn.drain,
            "ring": drawn.ring, "extent": drawn.extent}


def resistor_rects(drawn):
    return {"P": drawn.heads[0], "M": drawn.heads[1], "ring": drawn.ring,
            "extent": box_of(drawn.cell)}


def box_of(cell):
    extent = cell.dbbox()
    return (extent.left, extent.bottom, extent.right, extent.top)


def side(ring, which):
    """One side of a tie ring whose outer edge is ring."""
    x1, y1, x2, y2 = ring
    width = guard.RING_W
    return {"left": (x1, y1, x1 + width, y2), "right": (x2 - width, y1, x2, y2),
            "bottom": (x1, y1, x2, y1 + width), "top": (x1, y2 - width, x2, y2)}[which]


def column(rect, end):
    """Leftmost or rightmost Metal column of a source strap or drain plate."""
    x1, y1, x2, y2 = rect
    if end == "left":
        return (x1, y1, x1 + switch.COLUMN_W, y2)
    return (x2 - switch.COLUMN_W, y1, x2, y2)


def build(layout, name, devices=None):
    """Draw the active diode as a new cell of layout and return its geometry.

    The PMOS row (M3, M2, M1) shares one OUT well, its gate feeds on one
    Metal2 line that is G1. The NMOS row (M5, M4) sits below with M5 under
    M3, so X runs straight up from M5's source to M3's gate feed.
    """
    devices = sizing.load() if devices is None else devices
    check(devices)
    cell = layout.create_cell(name)

    mos = {role: switch.build(layout, f"{name}_{role.lower()}", switch_params(devices[role]),
                              ports=False)
           for role in PMOS + NMOS}
    res = {role: resistor.build(layout, f"{name}_{role.lower()}",
                                resistor_params(devices[role]), ports=False)
           for role in RESISTORS}

    # PMOS row, rings side by side in one well, gate feeds on one line
    m1 = put(cell, mos["M1"].cell, shift(0, 0), switch_rects(mos["M1"]))
    feed_y = center(m1["gate"])[1]
    placed = {"M1": m1}
    left = m1["ring"][0] - RING_SPACE
    for role in ("M2", "M3"):
        drawn = mos[role]
        dx = left - drawn.ring[2]
        dy = feed_y - center(drawn.gate)[1]
        placed[role] = put(cell, drawn.cell, shift(dx, dy), switch_rects(drawn))
        left = placed[role]["ring"][0] - RING_SPACE
    m2, m3 = placed["M2"], placed["M3"]
    well_bottom = min(placed[role]["extent"][1] for role in PMOS)

    # NMOS row: M5's first source column under M3's feed, M4 mirrored so that
    # its drain lies under M2's drain and its source faces Rb2
    m5_drawn, m4_drawn = mos["M5"], mos["M4"]
    n_feed = {role: center(mos[role].gate)[1] for role in NMOS}
    top_over_feed = max(mos[role].extent[3] - n_feed[role] for role in NMOS)
    n_feed_y = tech.snap(well_bottom - WELL_GAP - top_over_feed)
    m5_x = center(m3["gate"])[0] - center(column(m5_drawn.source, "left"))[0]
    m5 = put(cell, m5_drawn.cell, shift(m5_x, n_feed_y - n_feed["M5"]), switch_rects(m5_drawn))
    m2_drain_x = center(column(m2["drain"], "left"))[0]
    m4_x = max(m2_drain_x + center(column(m4_drawn.drain, "right"))[0],
               m5["ring"][2] + RING_SPACE + m4_drawn.ring[2])
    m4 = put(cell, m4_drawn.cell, shift(m4_x, n_feed_y - n_feed["M4"], "x"),
             switch_rects(m4_drawn))
    nmos_top = max(m4["extent"][3], m5["extent"][3])
    channel_y = middle(nmos_top, well_bottom)

    # one oxide over both rows, so the NMOS rings may come within TGO.e of the well
    pmos_row = union(placed[role]["extent"] for role in PMOS)
    nmos_row = union((m4["extent"], m5["extent"]))
    box(cell, "ThickGateOx", *pmos_row)
    box(cell, "ThickGateOx", *nmos_row)
    box(cell, "ThickGateOx", nmos_row[0], nmos_row[3], nmos_row[2], pmos_row[1])

    # Rb5 turned over, its P head in the channel left of M3 and M5
    rb5_drawn = res["Rb5"]
    rb5_rects = resistor_rects(rb5_drawn)
    p_y = center(rb5_drawn.heads[0])[1]
    rb5_x = min(pmos_row[0], nmos_row[0]) - SIDE_GAP + rb5_rects["extent"][0]
    rb5 = put(cell, rb5_drawn.cell, shift(rb5_x, channel_y + p_y, "xy"), rb5_rects)

    # Rb2 mirrored right of M4 and under M1, its P head level with M4's
    # source strap where the well above leaves room
    rb2_drawn = res["Rb2"]
    rb2_rects = resistor_rects(rb2_drawn)
    s4_x, s4_y = center(column(m4["source"], "right"))
    p_y = center(rb2_drawn.heads[0])[1]
    rb2_x = nmos_row[2] + SIDE_GAP - rb2_rects["extent"][0]
    rb2_y = min(s4_y + p_y, well_bottom - SIDE_GAP + rb2_rects["extent"][1])
    rb2 = put(cell, rb2_drawn.cell, shift(rb2_x, rb2_y, "y"), rb2_rects)

    # G1: gate feed line through M3's and M2's drains to M1's feed, and M4's drain
    m4_drain = column(m4["drain"], "left")
    m4_drain_x = center(m4_drain)[0]
    g1_x1 = min(center(column(m3["drain"], "left"))[0], m4_drain_x)
    g1_x2 = max(center(m1["gate"])[0], m4_drain_x)
    wire(cell, "Metal2", g1_x1, feed_y, g1_x2, feed_y, WIRE)
    for placed_mos in (m3, m2):
        x, _ = center(column(placed_mos["drain"], "left"))
        wire(cell, "Metal2", x, feed_y, x, placed_mos["drain"][1], switch.COLUMN_W)
    wire(cell, "Metal2", m4_drain_x, m4_drain[3], m4_drain_x, feed_y, switch.COLUMN_W)

    # X: M5's source up to M3's gate feed, Rb5's P head across the channel
    x_x, x_y = center(m3["gate"])
    source = column(m5["source"], "left")
    via_y = center(source)[1]
    via(cell, x_x, via_y)
    wire(cell, "Metal2", x_x, via_y, x_x, x_y, WIRE)
    head_x, head_y = center(rb5["P"])
    via(cell, head_x, head_y)
    wire(cell, "Metal2", head_x, head_y, x_x, head_y, WIRE)

    # S4: M4's source across to Rb2's P head
    via(cell, s4_x, s4_y)
    head_x, head_y = center(rb2["P"])
    via(cell, head_x, head_y)
    wire(cell, "Metal2", s4_x, s4_y, head_x, s4_y, WIRE)
    if head_y != s4_y:
        wire(cell, "Metal2", head_x, s4_y, head_x, head_y, WIRE)

    # IN: cut rows along M1's source strap, where the port sits because M1's
    # current enters there, and a Metal3 riser down to the NMOS gate line
    x1, y1, x2, y2 = m1["source"]
    source_bar = (x1, y1 + STRAP_INSET, x2, y2 - STRAP_INSET)
    stack(cell, source_bar, "Metal3")
    source_y = center(source_bar)[1]
    in_x1 = center(m5["gate"])[0]
    riser_x = middle(m4["ring"][2], rb2["ring"][0])
    wire(cell, "Metal2", in_x1, n_feed_y, riser_x, n_feed_y, WIRE)
    via(cell, riser_x, n_feed_y, "Metal2", "Metal3")
    wire(cell, "Metal3", riser_x, n_feed_y, riser_x, source_y, WIRE)
    wire(cell, "Metal3", riser_x, source_y, x1, source_y, WIRE)

    # OUT: sources of M2 and M3 to their rings, M1's drain to its ring,
    # rings joined, M5's drain up to M3's ring
    for placed_mos in (m2, m3):
        x1, _, _, y2 = placed_mos["source"]
        box(cell, "Metal1", x1, y2 - BRIDGE / 2, x1 + BRIDGE, placed_mos["ring"][3])
    drain = m1["drain"]
    ring_x, _ = center(side(m1["ring"], "right"))
    cuts = (ring_x - PAD / 2, drain[1], ring_x + PAD / 2, drain[3])
    array(cell, "Via1", cuts, CUT, CUT_SPACE, CUT_OVER)
    box(cell, "Metal2", drain[2] - WIRE, drain[1], cuts[2], drain[3])
    bridge_y2 = min(placed[role]["ring"][3] for role in PMOS) - guard.RING_W
    for west, east in ((m3, m2), (m2, m1)):
        box(cell, "Metal1", west["ring"][2] - guard.RING_W, bridge_y2 - BRIDGE,
            east["ring"][0] + guard.RING_W, bridge_y2)
    m5_drain = column(m5["drain"], "left")
    x, _ = center(m5_drain)
    ring_y = center(side(m3["ring"], "bottom"))[1]
    wire(cell, "Metal2", x, m5_drain[3], x, ring_y, WIRE)
    via(cell, x, ring_y)

    # GND: resistor M heads to their rings, rings joined along the NMOS row
    for placed_res in (rb5, rb2):
        head = placed_res["M"]
        hx, hy = center(head)
        ring = placed_res["ring"]
        toward = ring[3] if hy > center(ring)[1] else ring[1]
        box(cell, "Metal1", hx - HEAD_WIRE / 2, min(hy, toward), hx + HEAD_WIRE / 2,
            max(hy, toward))
    bridge_y1 = max(m4["ring"][1], m5["ring"][1]) + guard.RING_W
    for west, east in ((rb5, m5), (m5, m4), (m4, rb2)):
        box(cell, "Metal1", west["ring"][2] - guard.RING_W, bridge_y1,
            east["ring"][0] + guard.RING_W, bridge_y1 + BRIDGE)

    # ports
    ports = {
        "IN":  ("Metal2", source_bar),
        "OUT": ("Metal1", side(m1["ring"], "top")),
        "GND": ("Metal1", side(m4["ring"], "bottom")),
    }
    for port, (metal, rect) in ports.items():
        label(cell, metal, port, *rect)

    terminals = {("Rb2", "P"): rb2["P"], ("Rb2", "M"): rb2["M"],
                 ("Rb5", "P"): rb5["P"], ("Rb5", "M"): rb5["M"]}
    for role, drawn in (("M1", m1), ("M2", m2), ("M3", m3), ("M4", m4), ("M5", m5)):
        terminals[(role, "G")] = drawn["gate"]
        # source and drain at their first column, level with the diffusion
        source = column(drawn["source"], "left")
        drain = column(drawn["drain"], "left")
        terminals[(role, "S")] = (source[0], drain[1], source[2], drain[3])
        terminals[(role, "D")] = drain
    return DiodeGeometry(cell=cell, ports=ports, out_ring=m1["ring"], gnd_ring=rb2["ring"],
                         gnd_left=rb5["ring"], terminals=terminals)


def write(path, name, devices=None):
    devices = sizing.load() if devices is None else devices
    check(devices)
    write_cell(path, draw, name, devices)
    return path
