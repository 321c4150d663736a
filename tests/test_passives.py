# ============================================================================
# test_passives.py    resistor, capacitor and guard ring generators
# ============================================================================
import klayout.db as db
import pytest

from rudrect import cells, tech
from rudrect.layout import capacitor, guard, resistor
from rudrect.layout.common import new_layout as fresh

from helpers import region


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
def test_rhigh_target_against_hand_calculation():
    # w 0.5, l 10, b 2: weff 0.46 in the bend term, 0.42 in the card (xw),
    # leff = 3 * 10 + 2 * (2 / 1.85 * 0.46 + 0.18) = 31.35459 um,
    # R = 1360 * 31.35459 / 0.42 + 2 * 80e-6 / 0.5e-6 = 101849.2 ohm,
    # which an ngspice op run of the kit model gave as 101849 ohm.
    assert resistor.model_ohms("rhigh", 0.5, 10.0, 2) == pytest.approx(101849.2, rel=1e-5)


def test_rppd_target_against_hand_calculation():
    # w 0.5, l 20, b 0: R = 260 * 20 / 0.512 + 2 * 35e-6 / 0.5e-6 = 10296.25 ohm
    assert resistor.model_ohms("rppd", 0.5, 20.0, 0) == pytest.approx(10296.25, rel=1e-6)


@pytest.mark.parametrize("name", sorted(cells.RESISTORS))
def test_plan_meets_the_target(name):
    params = cells.RESISTORS[name]
    shape = resistor.plan(params)
    assert shape.ohms == pytest.approx(params.target, rel=1e-3)
    assert shape.segment <= resistor.SEGMENT_MAX


@pytest.mark.parametrize("name", sorted(cells.RESISTORS))
def test_drawn_body_matches_the_plan(name):
    """The body's straight length and bends are what the target assumes.

    The extracted netlist carries the schematic's l and b, so the resistor
    rows cannot see a drawing that strays from the plan; this test can.
    """
    params = cells.RESISTORS[name]
    layout = fresh()
    cell, shape = resistor.draw(layout, name, params)
    body = region(layout, cell, "PolyRes")
    assert body.count() == 1
    w = shape.w
    pitch = w + resistor.SPACE

    # area of the body: straight parts, two corner squares and a gap per bend
    straight = shape.straight
    expected = w * straight + shape.bends * (2 * w * w + resistor.SPACE * w)
    assert body.area() * tech.DBU ** 2 == pytest.approx(expected, rel=1e-6)

    # one segment per bend plus one, on the pitch
    columns = {round(polygon.bbox().left * tech.DBU / pitch)
               for polygon in body.decompose_trapezoids_to_region().each()}
    assert len(columns) == shape.bends + 1


def test_rhigh_carries_both_implants_and_rppd_only_psd():
    for name, both in (("res_rhigh", True), ("res_rppd", False)):
        layout = fresh()
        cell, _ = resistor.draw(layout, name, cells.RESISTORS[name])
        body = region(layout, cell, "PolyRes")
        assert (body - region(layout, cell, "pSD")).is_empty()
        assert (body - region(layout, cell, "SalBlock")).is_empty()
        assert (body - region(layout, cell, "EXTBlock")).is_empty()
        assert (body - region(layout, cell, "nSD")).is_empty() is both


RESISTOR_BAD = [
    (dict(kind="rsil"), "unknown resistor kind"),
    (dict(w=0.45), "below the kit minimum"),
    (dict(w=0.502), "off the"),
    (dict(target=0.0), "target must be positive"),
    (dict(target=10.0), "below a 1 um"),
    (dict(kit="nokit"), "unknown kit 'nokit'"),
]


@pytest.mark.parametrize("change, message", RESISTOR_BAD, ids=[m for _, m in RESISTOR_BAD])
def test_resistor_bad_parameter_writes_nothing(tmp_path, change, message):
    fields = dict(kind="rhigh", target=100e3)
    fields.update(change)
    path = tmp_path / "bad.gds"
    with pytest.raises(ValueError, match=message):
        resistor.write(path, "bad", resistor.ResistorParams(**fields))
    assert not path.exists()


# ----------------------------------------------------------------------------
# Capacitor
# ----------------------------------------------------------------------------
def test_unit_capacitance_against_hand_calculation():
    # 70 x 70 um: 1.5 fF/um2 * 4900 + 0.04 fF/um * 280 = 7350 + 11.2 fF
    assert capacitor.unit_farads(70.0) == pytest.approx(7361.2e-15, rel=1e-9)


def test_array_plan_and_drawing():
    params = cells.CAPACITORS["cap_array"]
    array = capacitor.plan(params)
    assert array.farads == pytest.approx(params.target, rel=1e-3)
    assert array.side ** 2 <= capacitor.MIM_AREA_MAX
    layout = fresh()
    cell, _ = capacitor.draw(layout, "cap_array", params)
    mims = list(region(layout, cell, "MIM").each())
    assert len(mims) == params.units
    for mim in mims:
        assert mim.bbox().width() * tech.DBU == pytest.approx(array.side)
        assert mim.area() * tech.DBU ** 2 <= capacitor.MIM_AREA_MAX
    assert region(layout, cell, "Metal5").count() == 1
    assert region(layout, cell, "TopMetal1").count() == 1
    vias = region(layout, cell, "Vmim")
    assert (vias - region(layout, cell, "MIM")).is_empty()


CAPACITOR_BAD = [
    (dict(units=0), "units must be"),
    (dict(target=-1e-12), "target must be positive"),
    (dict(target=40e-12, units=4), "over the"),
    (dict(target=1e-15, units=1), "below a unit"),
    (dict(kit="nokit"), "unknown kit 'nokit'"),
]


@pytest.mark.parametrize("change, message", CAPACITOR_BAD, ids=[m for _, m in CAPACITOR_BAD])
def test_capacitor_bad_parameter_writes_nothing(tmp_path, change, message):
    fields = dict(target=32e-12, units=4)
    fields.update(change)
    path = tmp_path / "bad.gds"
    with pytest.raises(ValueError, match=message):
        capacitor.write(path, "bad", capacitor.CapacitorParams(**fields))
    assert not path.exists()


# ----------------------------------------------------------------------------
# Guard rings, the stand-in for their LVS
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(cells.GUARDS))
def test_guard_ring_is_one_closed_net_with_its_port(name):
    params = cells.GUARDS[name]
    layout = fresh()
    cell = guard.draw(layout, name, params)
    active = region(layout, cell, "Activ")
    metal = region(layout, cell, "Metal1")
    for ring in (active, metal):
        assert ring.count() == 1
        assert next(iter(ring.each())).holes() == 1
    hole = db.Polygon(list(next(iter(active.each())).each_point_hole(0))).bbox()
    assert hole.width() * tech.DBU == pytest.approx(params.field_w)
    assert hole.height() * tech.DBU == pytest.approx(params.field_h)

    contacts = region(layout, cell, "Cont")
    assert contacts.count() > 0
    assert (contacts - active).is_empty() and (contacts - metal).is_empty()

    # LU.d: no ring Activ farther than 6 um from a contact
    assert (active - contacts.sized(int(tech.RULES["LU.d"] / tech.DBU))).is_empty()

    texts = [shape for shape in cell.shapes(layout.layer(*tech.LAYERS["Metal1.pin"])).each()
             if shape.is_text()]
    assert [text.text_string for text in texts] == ["B"]
    where = texts[0].text.trans.disp
    assert next(iter(metal.each())).inside(db.Point(where.x, where.y))

    implant = region(layout, cell, "pSD")
    well = region(layout, cell, "NWell")
    if params.kind == "p":
        assert (active - implant).is_empty() and well.is_empty()
    else:
        assert (active & implant).is_empty() and (active - well).is_empty()


def test_gapped_ring_is_found_open():
    params = cells.GUARDS["guard_sub"]
    layout = fresh()
    cell = guard.draw(layout, "gapped", params)
    active = region(layout, cell, "Activ")
    cut = active - db.Region(db.Box(5000, -1000, 5001, 1000))
    assert all(polygon.holes() == 0 for polygon in cut.each())


GUARD_BAD = [
    (dict(kind="x"), "unknown ring kind"),
    (dict(field_w=0.0), "positive"),
    (dict(field_h=10.002), "off the"),
    (dict(kit="nokit"), "unknown kit 'nokit'"),
]


@pytest.mark.parametrize("change, message", GUARD_BAD, ids=[m for _, m in GUARD_BAD])
def test_guard_bad_parameter_writes_nothing(tmp_path, change, message):
    fields = dict(kind="p", field_w=20.0, field_h=10.0)
    fields.update(change)
    path = tmp_path / "bad.gds"
    with pytest.raises(ValueError, match=message):
        guard.write(path, "bad", guard.GuardParams(**fields))
    assert not path.exists()
