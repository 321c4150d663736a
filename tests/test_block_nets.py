# ============================================================================
# test_block_nets.py    connectivity of the drawn active diode
# ============================================================================
import dataclasses

import klayout.db as db
import pytest

from rudrect import sizing, tech
from rudrect.blocks import active_diode
from rudrect.blocks.wiring import center, via, wire
from rudrect.layout.common import new_layout

# terminal nets of the reference circuit
NETS = {
    "IN":  [("M1", "S"), ("M4", "G"), ("M5", "G")],
    "OUT": [("M1", "D"), ("M2", "S"), ("M3", "S"), ("M5", "D")],
    "G1":  [("M1", "G"), ("M2", "D"), ("M2", "G"), ("M3", "D"), ("M4", "D")],
    "X":   [("M3", "G"), ("M5", "S"), ("Rb5", "P")],
    "S4":  [("M4", "S"), ("Rb2", "P")],
    "GND": [("Rb2", "M"), ("Rb5", "M")],
}
LAYER = {"D": "diffusion", "G": "Metal1", "S": "diffusion", "P": "Metal1", "M": "Metal1"}

# conductors from diffusion and poly up to TopMetal1, and the MIM top plate
DRAWN = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "MIM", "Vmim"]
CONNECTIONS = [
    ("diffusion", "Cont"),    ("poly", "Cont"),       ("Cont", "Metal1"),
    ("Metal1", "Via1"),       ("Via1", "Metal2"),     ("Metal2", "Via2"),
    ("Via2", "Metal3"),       ("Metal3", "Via3"),     ("Via3", "Metal4"),
    ("Metal4", "Via4"),       ("Via4", "Metal5"),     ("Metal5", "TopVia1"),
    ("TopVia1", "TopMetal1"), ("MIM", "Vmim"),        ("Vmim", "TopMetal1"),
]

# diffusion and poly are cut from these
BASES = ["Activ", "GatPoly", "PolyRes"]

# Wells and implants are left out, so a short through a well tie is not seen
# here. Pin and text purposes only repeat the metal under them.
LEFT_OUT = {"nSD", "pSD", "NWell", "ThickGateOx", "SalBlock", "EXTBlock", "TEXT"}

LANE      = 0.30         # poly lane beyond a head end or the body side
POLY_W    = 0.20
BAR_W     = 0.50


def region(layout, cell, name):
    number, datatype = tech.LAYERS[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))


def dbox(layout, rect):
    return db.DBox(*rect).to_itype(layout.dbu)


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------
def block(devices):
    layout = new_layout()
    return layout, active_diode.build(layout, "ad", devices)


def unknown_layers(layout, cell):
    """Layers with shapes that are neither connected nor left out by name."""
    names = {}
    for name, (number, datatype) in tech.LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            names[index] = name
    unknown = []
    for index in layout.layer_indexes():
        if cell.begin_shapes_rec(index).at_end():
            continue
        name = names.get(index)
        if name is None:
            unknown.append(layout.get_info(index).to_s())
        elif name not in DRAWN + BASES and name not in LEFT_OUT and "." not in name:
            unknown.append(name)
    return unknown


def nets(layout, geometry):
    """Net of every terminal through diffusion, poly, contacts, metals and vias.

    Source and drain are probed on their diffusion, which is Activ less the
    gates. Poly under PolyRes is the resistor body and is cut out, as the
    kit's LVS does, so that only a real short joins two resistor heads.
    """
    unknown = unknown_layers(layout, geometry.cell)
    assert not unknown, "drawn layers that the net check does not know: " + ", ".join(unknown)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, geometry.cell, []))
    layers = {}
    for name in DRAWN + BASES:
        number, datatype = tech.LAYERS[name]
        layers[name] = l2n.make_layer(layout.layer(number, datatype), name)

    # derived conductors
    layers["diffusion"] = layers["Activ"] - layers["GatPoly"]
    layers["poly"] = layers["GatPoly"] - layers["PolyRes"]
    l2n.register(layers["diffusion"], "diffusion")
    l2n.register(layers["poly"], "poly")

    conductors = {name for pair in CONNECTIONS for name in pair}
    for name in conductors:
        l2n.connect(layers[name])
    for lower, upper in CONNECTIONS:
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    found = {}
    for key, rect in geometry.terminals.items():
        x1, y1, x2, y2 = rect
        net = l2n.probe_net(layers[LAYER[key[1]]], db.DPoint((x1 + x2) / 2, (y1 + y2) / 2))
        found[key] = None if net is None else net.cluster_id
    return found


def metal_nets(devices):
    return nets(*block(devices))


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def check_nets(found):
    """Messages for terminals off their net and for nets that touch."""
    problems = []
    clusters = {}
    for name, members in NETS.items():
        ids = {found[member] for member in members}
        if None in ids:
            problems.append(f"{name}: a terminal has no metal under its probe")
        if len(ids) != 1:
            problems.append(f"{name} is split: " + ", ".join(
                f"{role}.{terminal}={found[(role, terminal)]}" for role, terminal in members))
        clusters[name] = ids
    names = list(NETS)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if clusters[first] & clusters[second] - {None}:
                problems.append(f"{first} and {second} are shorted")
    return problems


def check_rb2(found):
    """Messages unless Rb2's heads lie on two different nets."""
    problems = []
    for head in ("P", "M"):
        if ("Rb2", head) not in found:
            problems.append(f"Rb2.{head} was not probed")
        elif found[("Rb2", head)] is None:
            problems.append(f"Rb2.{head} is on no net: its probe found no metal")
    if not problems and found[("Rb2", "P")] == found[("Rb2", "M")]:
        problems.append("Rb2 is shorted from S4 to GND")
    return problems


# ----------------------------------------------------------------------------
# Shorts drawn into a built block
# ----------------------------------------------------------------------------
def rb2_poly(layout, geometry):
    """Rb2's body box and the GatPoly boxes of its P and M heads, in um."""
    inside = db.Region(dbox(layout, geometry.gnd_ring))
    body = (region(layout, geometry.cell, "PolyRes") & inside).bbox()
    poly = region(layout, geometry.cell, "GatPoly")
    heads = {}
    for head in ("P", "M"):
        probe = db.Region(dbox(layout, geometry.terminals[("Rb2", head)]))
        heads[head] = poly.interacting(probe).bbox().to_dtype(layout.dbu)
    assert not body.empty() and not any(head.empty() for head in heads.values())
    return body.to_dtype(layout.dbu), heads


def outer_end(head, body):
    """Point just beyond the free end of a head, on its centre line."""
    if head.center().y > body.center().y:
        return head.center().x, head.top + LANE
    return head.center().x, head.bottom - LANE


def poly_loop(layout, geometry):
    """GatPoly from Rb2's P head round the body side to its M head."""
    body, heads = rb2_poly(layout, geometry)
    p_x, p_y = outer_end(heads["P"], body)
    m_x, m_y = outer_end(heads["M"], body)
    side_x = body.right + LANE
    points = [(heads["P"].center().x, heads["P"].center().y), (p_x, p_y), (side_x, p_y),
              (side_x, m_y), (m_x, m_y), (heads["M"].center().x, heads["M"].center().y)]
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wire(geometry.cell, "GatPoly", x1, y1, x2, y2, POLY_W)


def poly_on_body(layout, geometry, grow):
    """GatPoly over Rb2's body, as the kit cell draws it, grown by grow um."""
    inside = db.Region(dbox(layout, geometry.gnd_ring))
    body = (region(layout, geometry.cell, "PolyRes") & inside).sized(round(grow / layout.dbu))
    geometry.cell.shapes(layout.layer(*tech.LAYERS["GatPoly"])).insert(body)


def metal4_stacks(geometry):
    """Stacks from Metal1 up to Metal4 on Rb2's P head and on its ring."""
    head_x, head_y = center(geometry.terminals[("Rb2", "P")])
    ring_x, _ = center(active_diode.side(geometry.gnd_ring, "right"))
    for x in (head_x, ring_x):
        via(geometry.cell, x, head_y, "Metal1", "Metal4")
    return head_x, ring_x, head_y


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def test_routing_of_the_record_matches_the_reference_circuit():
    assert check_nets(metal_nets(sizing.load())) == []


def test_rb2_heads_on_different_nets():
    problems = check_rb2(metal_nets(sizing.load()))
    assert not problems, "; ".join(problems)


# a single-contact drain column held no Via1 before the column grew, so the
# drain plate floated (signoff extract: 7 nets in the layout against 6)
def test_routing_of_a_narrow_long_m4_matches():
    devices = sizing.change(sizing.load(), ["M4.w=0.3", "M4.l=2"])
    assert check_nets(metal_nets(devices)) == []


def test_routing_of_a_long_m4_matches():
    devices = sizing.change(sizing.load(), ["M4.l=10"])
    assert check_nets(metal_nets(devices)) == []


# ----------------------------------------------------------------------------
# Check on made-up results
# ----------------------------------------------------------------------------
def reference_found():
    found = {}
    for index, members in enumerate(NETS.values()):
        for member in members:
            found[member] = index
    return found


def test_a_short_is_reported():
    found = reference_found()
    found[("Rb2", "P")] = found[("Rb2", "M")]
    problems = check_nets(found)
    assert any("S4 is split" in problem for problem in problems)
    assert any("S4 and GND are shorted" in problem for problem in problems)
    assert check_rb2(found) == ["Rb2 is shorted from S4 to GND"]


def test_a_head_on_no_net_is_reported():
    found = reference_found()
    found[("Rb2", "P")] = None
    assert check_rb2(found) == ["Rb2.P is on no net: its probe found no metal"]
    found[("Rb2", "M")] = None
    assert len(check_rb2(found)) == 2


def test_a_head_left_unprobed_is_reported():
    assert check_rb2({}) == ["Rb2.P was not probed", "Rb2.M was not probed"]


# ----------------------------------------------------------------------------
# Check on drawn layouts
# ----------------------------------------------------------------------------
def test_a_probe_off_the_metal_is_reported():
    layout, geometry = block(sizing.load())
    x1, y1, x2, y2 = geometry.terminals[("Rb2", "P")]
    away = geometry.cell.dbbox().right + 10.0
    terminals = dict(geometry.terminals)
    terminals[("Rb2", "P")] = (away, y1, away + (x2 - x1), y2)
    found = nets(layout, dataclasses.replace(geometry, terminals=terminals))
    assert check_rb2(found) == ["Rb2.P is on no net: its probe found no metal"]
    assert "S4: a terminal has no metal under its probe" in check_nets(found)


def test_poly_on_the_rb2_body_joins_nothing():
    layout, geometry = block(sizing.load())
    poly_on_body(layout, geometry, 0.0)
    found = nets(layout, geometry)
    assert check_rb2(found) == []
    assert check_nets(found) == []


def test_poly_one_step_past_the_rb2_body_is_a_short():
    layout, geometry = block(sizing.load())
    poly_on_body(layout, geometry, tech.GRID)
    found = nets(layout, geometry)
    assert check_rb2(found) == ["Rb2 is shorted from S4 to GND"]


def test_a_poly_loop_across_rb2_is_a_short():
    layout, geometry = block(sizing.load())
    poly_loop(layout, geometry)
    found = nets(layout, geometry)
    assert check_rb2(found) == ["Rb2 is shorted from S4 to GND"]
    assert "S4 and GND are shorted" in check_nets(found)


def test_metal4_stacks_alone_join_nothing():
    layout, geometry = block(sizing.load())
    metal4_stacks(geometry)
    found = nets(layout, geometry)
    assert check_rb2(found) == []
    assert check_nets(found) == []


def test_a_metal4_bar_from_s4_to_gnd_is_a_short():
    layout, geometry = block(sizing.load())
    head_x, ring_x, y = metal4_stacks(geometry)
    wire(geometry.cell, "Metal4", head_x, y, ring_x, y, BAR_W)
    found = nets(layout, geometry)
    assert check_rb2(found) == ["Rb2 is shorted from S4 to GND"]
    assert "S4 and GND are shorted" in check_nets(found)


def test_a_layer_the_check_does_not_know_stops_it():
    layout, geometry = block(sizing.load())
    geometry.cell.shapes(layout.layer(200, 0)).insert(db.Box(0, 0, 1000, 1000))
    with pytest.raises(AssertionError, match="200/0"):
        nets(layout, geometry)
