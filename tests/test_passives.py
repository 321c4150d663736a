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
    (dict(kind=None), "unknown resistor kind"),
    (dict(kind=["rhigh"]), "unknown resistor kind"),
    (dict(w=0.45), "below the kit minimum"),
    (dict(w=0.502), "off the"),
    (dict(w=10.005), "width 10.005 um is over the largest of 10.0 um"),
    (dict(w=float("inf")), "width must be finite"),
    (dict(w="0.5"), "width must be a number"),
    (dict(target=0.0), "target must be positive"),
    (dict(target=10.0), "below a 1 um"),
    (dict(target=float("inf")), "target must be finite"),
    (dict(target=float("nan")), "target must be finite"),
    (dict(target=1e12), "over the"),
    (dict(target="100e3"), "target must be a number"),
    (dict(target=True), "target must be a number"),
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


@pytest.mark.parametrize("kind", ["rhigh", "rppd"])
def test_resistor_target_just_past_the_largest(tmp_path, kind):
    largest = resistor.largest_ohms(kind, resistor.W_MIN)
    path = tmp_path / "past.gds"
    with pytest.raises(ValueError, match=f"over the .* ohm of {resistor.BENDS_MAX} bends"):
        resistor.write(path, "past", resistor.ResistorParams(kind=kind, target=largest * 1.0001))
    assert not path.exists()


@pytest.mark.parametrize("kind", ["rhigh", "rppd"])
def test_resistor_largest_target_draws(tmp_path, kind):
    target = resistor.largest_ohms(kind, resistor.W_MIN) * 0.9999
    path = tmp_path / "largest.gds"
    shape = resistor.write(path, "largest", resistor.ResistorParams(kind=kind, target=target))
    assert path.is_file()
    assert shape.bends == resistor.BENDS_MAX
    assert shape.ohms == pytest.approx(target, rel=1e-3)
    layout = fresh()
    cell, _ = resistor.draw(layout, "largest", resistor.ResistorParams(kind=kind, target=target))
    body = region(layout, cell, "PolyRes").bbox()
    assert body.width() * tech.DBU < 70.0 and body.height() * tech.DBU < 22.0


def test_resistor_widest_body_draws(tmp_path):
    params = resistor.ResistorParams(kind="rhigh", target=100e3, w=resistor.W_MAX)
    path = tmp_path / "widest.gds"
    shape = resistor.write(path, "widest", params)
    assert path.is_file()
    assert shape.w == resistor.W_MAX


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
    (dict(units=101, target=101e-12), "units must be a whole number from 1 to 100"),
    (dict(units=4.0), "units must be"),
    (dict(units=True), "units must be"),
    (dict(units=None), "units must be"),
    (dict(target=-1e-12), "target must be positive"),
    (dict(target=float("inf")), "target must be finite"),
    (dict(target=float("nan")), "target must be finite"),
    (dict(target=1e12), "over the"),
    (dict(target="32p"), "target must be a number"),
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


def test_largest_array_draws(tmp_path):
    params = capacitor.CapacitorParams(target=100e-12, units=capacitor.UNITS_MAX)
    path = tmp_path / "largest.gds"
    array = capacitor.write(path, "largest", params)
    assert path.is_file()
    assert array.units == capacitor.UNITS_MAX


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
    (dict(kind=None), "unknown ring kind"),
    (dict(field_w=0.0), "positive"),
    (dict(field_h=10.002), "off the"),
    (dict(field_w=1000.005), "field side field_w 1000.005 um is over the largest of 1000.0 um"),
    (dict(field_h=1000.005), "field side field_h 1000.005 um is over the largest"),
    (dict(field_w=float("inf")), "field_w must be finite"),
    (dict(field_h=float("nan")), "field_h must be finite"),
    (dict(field_w="20"), "field_w must be a number"),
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


def test_largest_field_draws(tmp_path):
    params = guard.GuardParams(kind="p", field_w=guard.FIELD_MAX, field_h=guard.FIELD_MAX)
    path = tmp_path / "largest.gds"
    guard.write(path, "largest", params)
    assert path.is_file()
