# ============================================================================
# test_switch.py    geometry and parameter checks of the switch generator
# ============================================================================
import klayout.db as db
import pytest

from rudrect import cells, tech
from rudrect.layout import switch

import helpers
from helpers import labels, region


def drawn(params, name="dut"):
    return helpers.drawn(switch, params, name)


def gates(layout, cell):
    return (region(layout, cell, "GatPoly") & region(layout, cell, "Activ")).merged()


SWITCH_P = cells.SWITCHES["switch_p"]
SWITCH_N = switch.SwitchParams(device="sg13_hv_nmos", w=20.0, fingers=4, l=0.45)


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("params", [SWITCH_P, SWITCH_N], ids=["pmos", "nmos"])
def test_finger_count_and_total_width(params):
    layout, cell = drawn(params)
    channel = list(gates(layout, cell).each())
    assert len(channel) == params.fingers

    total_w = sum(polygon.bbox().height() for polygon in channel) * tech.DBU
    assert total_w == pytest.approx(params.w, abs=1e-6)
    for polygon in channel:
        assert polygon.bbox().width() * tech.DBU == pytest.approx(params.l, abs=1e-6)


@pytest.mark.parametrize("params", [SWITCH_P, SWITCH_N], ids=["pmos", "nmos"])
def test_gate_strap_is_one_shape_reaching_every_finger(params):
    layout, cell = drawn(params)
    metal = region(layout, cell, "Metal1")
    feed = labels(layout, cell, "Metal1.pin")["G"]
    strap = [polygon for polygon in metal.each() if polygon.inside(feed)]
    assert len(strap) == 1
    strap = db.Region(strap[0])

    contacts = region(layout, cell, "Cont")
    poly = region(layout, cell, "GatPoly")
    fingers = list(poly.each())
    assert len(fingers) == params.fingers
    for finger in fingers:
        joined = contacts & db.Region(finger) & strap
        assert not joined.is_empty(), f"finger at {finger.bbox()} is not on the strap"


def test_cut_strap_leaves_a_finger_open():
    layout, cell = drawn(SWITCH_P)
    metal = region(layout, cell, "Metal1")
    feed = labels(layout, cell, "Metal1.pin")["G"]
    feed_point = feed
    strap = [polygon for polygon in metal.each() if polygon.inside(feed_point)][0]
    poly = sorted(region(layout, cell, "GatPoly").each(), key=lambda p: p.bbox().left)
    contacts = region(layout, cell, "Cont")

    # cut the strap between the last two fingers
    gap = db.Box(poly[-2].bbox().right + 20, strap.bbox().bottom - 10,
                 poly[-1].bbox().left - 20, strap.bbox().top + 10)
    cut = db.Region(strap) - db.Region(gap)
    fed = [piece for piece in cut.each() if piece.inside(feed_point)][0]
    assert not (contacts & db.Region(poly[-2]) & db.Region(fed)).is_empty()
    assert (contacts & db.Region(poly[-1]) & db.Region(fed)).is_empty()


def test_pmos_has_well_ring_and_thick_oxide():
    layout, cell = drawn(SWITCH_P)
    well = region(layout, cell, "NWell")
    oxide = region(layout, cell, "ThickGateOx")
    active = region(layout, cell, "Activ")
    assert well.count() == 1
    assert (active - well).is_empty()
    assert (active - oxide).is_empty()
    ring = active - region(layout, cell, "pSD")
    assert ring.count() == 1
    assert next(iter(ring.each())).holes() == 1


def test_nmos_has_substrate_ring_and_no_well():
    layout, cell = drawn(SWITCH_N)
    assert region(layout, cell, "NWell").is_empty()
    ring = region(layout, cell, "Activ") & region(layout, cell, "pSD")
    assert any(polygon.holes() == 1 for polygon in ring.each())
    channel = gates(layout, cell)
    assert (channel & region(layout, cell, "pSD")).is_empty()


def test_ports_are_labelled():
    layout, cell = drawn(SWITCH_P)
    found = set(labels(layout, cell, "Metal1.pin")) | set(labels(layout, cell, "Metal2.pin"))
    assert found == {"D", "G", "S", "B"}


def test_drawing_is_on_grid():
    layout, cell = drawn(SWITCH_P)
    step = int(round(tech.GRID / tech.DBU))
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            box = shape.bbox()
            for value in (box.left, box.bottom, box.right, box.top):
                assert value % step == 0, f"{layout.get_info(index)} {box}"


# ----------------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------------
BAD = [
    (dict(w=0.0), "W must be positive"),
    (dict(w=-6.0), "W must be positive"),
    (dict(w=float("inf")), "W must be finite"),
    (dict(w=float("nan")), "W must be finite"),
    (dict(w=1e12, fingers=1), "over the largest"),
    (dict(w="6.0"), "W must be a number"),
    (dict(w=None), "W must be a number"),
    (dict(fingers=0), "fingers"),
    (dict(fingers=2.5), "fingers"),
    (dict(fingers=True), "fingers"),
    (dict(fingers="2"), "fingers"),
    (dict(fingers=101, w=30.3), "fingers must be a whole number from 1 to 100"),
    (dict(w=0.29, fingers=1), "below the kit minimum"),
    (dict(w=10.005, fingers=1), "finger width 10.005 um is over the largest of 10.0 um"),
    (dict(w=5.002, fingers=1), "off the"),
    (dict(l=0.395), "below the kit minimum of 0.4"),
    (dict(l=10.005), "L 10.005 um is over the largest of 10.0 um"),
    (dict(l=0.452), "off the"),
    (dict(l=float("inf")), "L must be finite"),
    (dict(l="0.45"), "L must be a number"),
    (dict(device="sg13_lv_pmos"), "unknown device type"),
    (dict(device=["sg13_hv_pmos"]), "unknown device type"),
    (dict(device=None), "unknown device type"),
    (dict(kit="nokit"), "unknown kit 'nokit'"),
]


@pytest.mark.parametrize("change, message", BAD, ids=[m for _, m in BAD])
def test_bad_parameter_raises_and_writes_nothing(tmp_path, change, message):
    fields = dict(device="sg13_hv_pmos", w=6.0, fingers=2, l=0.45)
    fields.update(change)
    params = switch.SwitchParams(**fields)
    path = tmp_path / "bad.gds"
    with pytest.raises(ValueError, match=message):
        switch.write(path, "bad", params)
    assert not path.exists()


def test_nmos_length_minimum_is_its_own():
    params = switch.SwitchParams(device="sg13_hv_nmos", w=6.0, fingers=2, l=0.40)
    with pytest.raises(ValueError, match="below the kit minimum of 0.45 um for sg13_hv_nmos"):
        switch.check(params)
    switch.check(switch.SwitchParams(device="sg13_hv_pmos", w=6.0, fingers=2, l=0.40))


def test_smallest_legal_finger_draws():
    params = switch.SwitchParams(device="sg13_hv_pmos", w=tech.FINGER_W_MIN, fingers=1, l=0.40)
    layout, cell = drawn(params)
    assert gates(layout, cell).count() == 1


@pytest.mark.parametrize("change", [dict(w=10.0, fingers=1), dict(w=30.0, fingers=100),
                                    dict(l=10.0)],
                         ids=["finger_w_10", "fingers_100", "l_10"])
def test_largest_switch_draws(tmp_path, change):
    fields = dict(device="sg13_hv_nmos", w=6.0, fingers=2, l=0.45)
    fields.update(change)
    params = switch.SwitchParams(**fields)
    path = tmp_path / "largest.gds"
    switch.write(path, "largest", params)
    assert path.is_file()
    layout, cell = drawn(params)
    assert gates(layout, cell).count() == params.fingers


@pytest.mark.parametrize("finger", [0.3, 0.5, 0.63, 0.64, 5.0])
def test_every_drain_column_holds_a_via(finger):
    layout = db.Layout()
    layout.dbu = tech.DBU
    params = switch.SwitchParams("sg13_hv_nmos", finger * 2, 2, 0.45)
    drawn = switch.build(layout, "narrow", params, ports=False)
    number, datatype = tech.LAYERS["Via1"]
    vias = db.Region(drawn.cell.begin_shapes_rec(layout.layer(number, datatype)))
    x1, y1, x2, y2 = (round(value / tech.DBU) for value in drawn.drain)
    assert (vias & db.Region(db.Box(x1, y1, x2, y2))).count() >= 1
