# ============================================================================
# test_blocks.py    active diode and rectifier layouts
# ============================================================================
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from rudrect import sizing, tech
from rudrect.blocks import active_diode, rectifier
from rudrect.checks import guard_rings, latchup, wide_metal
from rudrect.layout import capacitor, resistor
from rudrect.layout.common import new_layout

from helpers import region

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHANGED_RECORD = ROOT / "tests" / "cases" / "blocks" / "sizing_record.json"

RECORDS = {"committed": sizing.load(), "changed": sizing.load(CHANGED_RECORD)}
MOS = ("M1", "M2", "M3", "M4", "M5")
PINS = {"Metal1": "Metal1.pin", "Metal2": "Metal2.pin", "TopMetal1": "TopMetal1.pin"}


def drawn(module, devices, name):
    layout = new_layout()
    cell = module.draw(layout, name, devices)
    return layout, cell


def part(layout, role):
    return layout.cell(f"active_diode_{role.lower()}")


# ----------------------------------------------------------------------------
# Sizes from the record
# ----------------------------------------------------------------------------
def test_changed_record_differs_in_every_size():
    committed, changed = RECORDS["committed"], RECORDS["changed"]
    for role in MOS:
        assert (committed[role]["w"], committed[role]["ng"], committed[role]["l"]) != \
               (changed[role]["w"], changed[role]["ng"], changed[role]["l"]), role
    for role in ("Rb2", "Rb5"):
        assert committed[role]["ohms"] != changed[role]["ohms"]
        assert committed[role]["model"] != changed[role]["model"]


@pytest.mark.parametrize("record", sorted(RECORDS))
def test_transistors_are_drawn_at_the_record_sizes(record):
    devices = RECORDS[record]
    layout, _ = drawn(active_diode, devices, "active_diode")
    for role in MOS:
        size = devices[role]
        cell = part(layout, role)
        gates = list((region(layout, cell, "GatPoly") & region(layout, cell, "Activ")).each())
        assert len(gates) == size["ng"], role
        width = sum(gate.bbox().height() for gate in gates) * tech.DBU
        assert width == pytest.approx(size["w"], abs=1e-6), role
        for gate in gates:
            assert gate.bbox().width() * tech.DBU == pytest.approx(size["l"], abs=1e-6), role
        in_well = not region(layout, cell, "NWell").is_empty()
        assert in_well is (size["model"] == "sg13_hv_pmos"), role


@pytest.mark.parametrize("record", sorted(RECORDS))
def test_resistors_are_the_record_serpentines(record):
    devices = RECORDS[record]
    layout, _ = drawn(active_diode, devices, "active_diode")
    for role in ("Rb2", "Rb5"):
        size = devices[role]
        alone = new_layout()
        reference, _ = resistor.draw(alone, "reference",
                                     resistor.ResistorParams(size["model"], size["ohms"], size["w"]))
        cell = part(layout, role)
        body = region(layout, cell, "PolyRes")
        assert body.area() == region(alone, reference, "PolyRes").area(), role
        has_nsd = not region(layout, cell, "nSD").is_empty()
        assert has_nsd is (size["model"] == "rhigh"), role


def test_default_record_is_the_committed_one():
    layout, cell = drawn(active_diode, None, "active_diode")
    reference, reference_cell = drawn(active_diode, RECORDS["committed"], "active_diode")
    for name in ("Activ", "GatPoly", "PolyRes", "Metal1", "Metal2"):
        assert (region(layout, cell, name) ^ region(reference, reference_cell, name)).is_empty()


# ----------------------------------------------------------------------------
# Own layout checks
# ----------------------------------------------------------------------------
# devices and rings of guard_rings, N+ islands and ties of latchup
COUNTS = {"active_diode": (5, 7, 2, 4), "rectifier": (5, 8, 2, 5)}


@pytest.mark.parametrize("record", sorted(RECORDS))
@pytest.mark.parametrize("module", [active_diode, rectifier], ids=["active_diode", "rectifier"])
def test_rings_latchup_and_wide_metal_pass(tmp_path, module, record):
    name = module.__name__.rsplit(".", 1)[-1]
    path = module.write(tmp_path / f"{name}.gds", name, RECORDS[record])
    rings, latch, metal = (check.check(path) for check in (guard_rings, latchup, wide_metal))
    for result in (rings, latch, metal):
        assert result.passed, result.line() + "\n" + "\n".join(result.details())
    devices, closed, islands, ties = COUNTS[name]
    assert rings.fields["devices"] == devices
    assert rings.fields["rings"] == closed
    assert latch.fields["nplus"] == islands
    assert latch.fields["ties"] == ties
    assert latch.worst <= tech.RULES["LU.b"]


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
def port_labels(layout, cell):
    """Port texts of the top cell, each with its metal and position."""
    found = []
    for metal, pin in PINS.items():
        index = layout.find_layer(*tech.LAYERS[pin])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, metal, shape.text.trans.disp))
    return found


@pytest.mark.parametrize("module", [active_diode, rectifier], ids=["active_diode", "rectifier"])
def test_ports_are_labelled_on_metal(module):
    name = module.__name__.rsplit(".", 1)[-1]
    layout, cell = drawn(module, None, name)
    found = port_labels(layout, cell)
    assert sorted(text for text, _, _ in found) == ["GND", "IN", "OUT"]
    for text, metal, point in found:
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert (spot - region(layout, cell, metal)).is_empty(), f"{text} is off its {metal}"


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1"]


class Nets:
    """Drawn connectivity from diffusion and poly up to TopMetal1, flattened
    so that every net of a subcell is a net of the top."""

    def __init__(self, layout, cell):
        cell.flatten(True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        layer = {name: self.l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)
                 for name in ["Activ", "pSD", "NWell", "GatPoly", "Cont"] + STACK}
        diffusion = layer["Activ"] - layer["GatPoly"]
        self.n_sd = (diffusion - layer["pSD"]) - layer["NWell"]
        self.other_sd = diffusion - self.n_sd
        self.gates = layer["GatPoly"] & layer["Activ"]
        self.n_gates = self.gates - layer["pSD"] - layer["NWell"]
        self.p_sd_well = (diffusion & layer["pSD"]) & layer["NWell"]
        for name, derived in (("n_sd", self.n_sd), ("other_sd", self.other_sd)):
            self.l2n.register(derived, name)
        self.poly = layer["GatPoly"]
        for conductor in [self.n_sd, self.other_sd, self.poly] + [layer[name] for name in STACK]:
            self.l2n.connect(conductor)
        for lower in (self.n_sd, self.other_sd, self.poly):
            self.l2n.connect(lower, layer["Cont"])
        self.l2n.connect(layer["Cont"], layer["Metal1"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(layer[lower], layer[upper])
        self.layer = layer
        self.l2n.extract_netlist()

    def at(self, metal, point):
        net = self.l2n.probe_net(self.layer[metal], point)
        assert net is not None, f"no {metal} net at {point}"
        return net

    def touches(self, net, connected, within=None):
        shapes = self.l2n.shapes_of_net(net, connected, True)
        if within is not None:
            shapes &= within
        return not shapes.is_empty()


@pytest.mark.parametrize("record", sorted(RECORDS))
@pytest.mark.parametrize("module", [active_diode, rectifier], ids=["active_diode", "rectifier"])
def test_no_nmos_diffusion_on_in(module, record):
    name = module.__name__.rsplit(".", 1)[-1]
    layout, cell = drawn(module, RECORDS[record], name)
    nets = Nets(layout, cell)
    ports = {text: nets.at(metal, point) for text, metal, point in port_labels(layout, cell)}
    net_in = ports["IN"]

    assert not nets.touches(net_in, nets.n_sd)
    assert nets.touches(net_in, nets.other_sd, nets.p_sd_well)
    assert nets.touches(net_in, nets.poly, nets.n_gates)

    # the check sees NMOS diffusion where it is: M5's drain on OUT
    assert nets.touches(ports["OUT"], nets.n_sd)


# ----------------------------------------------------------------------------
# Storage capacitor
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("record", sorted(RECORDS))
def test_rectifier_holds_the_record_units(record):
    devices = RECORDS[record]
    layout, cell = drawn(rectifier, devices, "rectifier")
    units = list(region(layout, cell, "MIM").each())
    assert len(units) == devices["Cstore"]["units"]
    for unit in units:
        box = unit.bbox()
        assert box.width() * tech.DBU <= 75.0 and box.height() * tech.DBU <= 75.0
        assert unit.area() * tech.DBU ** 2 <= capacitor.MIM_AREA_MAX
    assert len(units) * capacitor.unit_farads(units[0].bbox().width() * tech.DBU) == \
        pytest.approx(devices["Cstore"]["farads"], rel=0.01)


def test_committed_record_gives_twelve_units():
    layout, cell = drawn(rectifier, None, "rectifier")
    assert region(layout, cell, "MIM").count() == 12


# ----------------------------------------------------------------------------
# Build command
# ----------------------------------------------------------------------------
def test_build_writes_both_blocks(tmp_path):
    finished = subprocess.run([sys.executable, "-m", "rudrect.build", "--out", str(tmp_path),
                               "active_diode", "rectifier"],
                              cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert finished.returncode == 0, finished.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["active_diode.gds",
                                                                "rectifier.gds"]
