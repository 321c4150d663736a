# ============================================================================
# test_block_nets.py    metal connectivity of the active diode routing
# ============================================================================
import klayout.db as db
import pytest

from rudrect import sizing, tech
from rudrect.blocks import active_diode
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
METALS = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]


def region(layout, cell, name):
    number, datatype = tech.LAYERS[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))


def metal_nets(devices):
    """Net of every terminal, through metal, vias, contacts and diffusion.

    Source and drain are probed on their diffusion, which is Activ less the
    gates. Poly is left out, because a poly resistor body would join the two
    heads that the metal keeps apart.
    """
    layout = new_layout()
    geometry = active_diode.build(layout, "ad", devices)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, geometry.cell, []))
    layers = {}
    for name in METALS:
        number, datatype = tech.LAYERS[name]
        layers[name] = l2n.make_layer(layout.layer(number, datatype), name)
    diffusion = region(layout, geometry.cell, "Activ") - region(layout, geometry.cell, "GatPoly")
    layers["diffusion"] = l2n.make_layer("diffusion")
    l2n.layer_by_name("diffusion").insert(diffusion)
    for name in layers:
        l2n.connect(layers[name])
    for lower, via, upper in (("diffusion", "Cont", "Metal1"), ("Metal1", "Via1", "Metal2"),
                              ("Metal2", "Via2", "Metal3")):
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    l2n.extract_netlist()

    found = {}
    for key, rect in geometry.terminals.items():
        x1, y1, x2, y2 = rect
        net = l2n.probe_net(layers[LAYER[key[1]]], db.DPoint((x1 + x2) / 2, (y1 + y2) / 2))
        found[key] = None if net is None else net.cluster_id
    return found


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


def test_routing_of_the_record_matches_the_reference_circuit():
    assert check_nets(metal_nets(sizing.load())) == []


def test_rb2_heads_on_different_nets():
    found = metal_nets(sizing.load())
    assert found[("Rb2", "P")] != found[("Rb2", "M")], "Rb2 is shorted from S4 to GND"


def test_a_short_is_reported():
    found = {key: index for index, key in enumerate(
        member for members in NETS.values() for member in members)}
    for members in NETS.values():
        first = found[members[0]]
        for member in members:
            found[member] = first
    found[("Rb2", "P")] = found[("Rb2", "M")]
    problems = check_nets(found)
    assert any("S4 is split" in problem for problem in problems)
    assert any("S4 and GND are shorted" in problem for problem in problems)


# a single-contact drain column held no Via1 before the column grew, so the
# drain plate floated (signoff extract: 7 nets in the layout against 6)
def test_routing_of_a_narrow_long_m4_matches():
    devices = sizing.change(sizing.load(), ["M4.w=0.3", "M4.l=2"])
    assert check_nets(metal_nets(devices)) == []


def test_routing_of_a_long_m4_matches():
    devices = sizing.change(sizing.load(), ["M4.l=10"])
    assert check_nets(metal_nets(devices)) == []
