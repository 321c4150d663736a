# ============================================================================
# test_pair_inverter.py    matched pair and inverter generators
# ============================================================================
import klayout.db as db
import pytest

from rudrect import cells
from rudrect.layout import inverter, pair

from helpers import drawn, labels, region


def net_polygon(metal, point):
    hits = [polygon for polygon in metal.each() if polygon.inside(point)]
    assert len(hits) == 1
    return db.Region(hits[0])


# ----------------------------------------------------------------------------
# Matched pair
# ----------------------------------------------------------------------------
def centroids(params):
    """Mean gate x of A and of B, found from the Metal1 net of each finger."""
    layout, cell = drawn(pair, params)
    metal = region(layout, cell, "Metal1")
    names = labels(layout, cell, "Metal1.pin")
    nets = {device: net_polygon(metal, names[device]) for device in ("A", "B")}
    contacts = region(layout, cell, "Cont")
    active = region(layout, cell, "Activ")
    ring_free = active.bbox()
    poly = sorted(region(layout, cell, "GatPoly").each(), key=lambda p: p.bbox().left)

    # the outer fingers are dummies, with drain and source on one net
    inner = poly[1:-1]
    found = {"A": [], "B": []}
    for finger in inner:
        head = contacts & db.Region(finger)
        owners = [device for device, net in nets.items() if not (head & net).is_empty()]
        assert len(owners) == 1
        found[owners[0]].append(finger.bbox().center().x)
    assert ring_free.width() > 0
    return found, poly, nets, contacts, layout, cell


@pytest.mark.parametrize("order", ["ABBA", "BAAB"])
def test_pair_centroids_coincide(order):
    params = pair.PairParams(w=8.0, l=1.0, units=4, order=order)
    found, *_ = centroids(params)
    assert len(found["A"]) == len(found["B"]) == params.units
    mean_a = sum(found["A"]) / len(found["A"])
    mean_b = sum(found["B"]) / len(found["B"])
    assert abs(mean_a - mean_b) <= 1


def test_pair_order_is_followed():
    found, *_ = centroids(pair.PairParams(w=8.0, l=1.0, units=4, order="BAAB"))
    first = min(found["A"] + found["B"])
    assert first in found["B"]


def test_pair_dummies_are_shorted():
    params = cells.PAIRS["pair_p"]
    found, poly, nets, contacts, layout, cell = centroids(params)
    metal = region(layout, cell, "Metal1")
    active = region(layout, cell, "Activ")
    columns = contacts & active
    for dummy in (poly[0], poly[-1]):
        box = dummy.bbox()
        left = columns & db.Region(db.Box(box.left - 400, box.bottom, box.left, box.top))
        right = columns & db.Region(db.Box(box.right, box.bottom, box.right + 400, box.top))
        owners = {index for side in (left, right)
                  for index, polygon in enumerate(metal.each())
                  if not (side & db.Region(polygon)).is_empty()}
        assert len(owners) == 1


def test_pair_routes_are_equal_length_on_one_layer():
    layout, cell = drawn(pair, cells.PAIRS["pair_p"])
    names = labels(layout, cell, "Metal1.pin")
    assert {"A", "B"} <= set(names)
    metal = region(layout, cell, "Metal1")
    a = net_polygon(metal, names["A"]).bbox()
    b = net_polygon(metal, names["B"]).bbox()
    assert a.width() == b.width()
    assert a.left == b.left


PAIR_BAD = [
    (dict(units=3), "even whole number"),
    (dict(units=0), "even whole number"),
    (dict(units=102, w=30.6), "even whole number from 2 to 100"),
    (dict(units=4.0), "even whole number"),
    (dict(units=True), "even whole number"),
    (dict(order="AABB"), "order must be"),
    (dict(order=None), "order must be"),
    (dict(l=0.35), "below the kit minimum"),
    (dict(l=10.005), "over the largest"),
    (dict(l=float("nan")), "L must be finite"),
    (dict(w=-1.0), "W must be positive"),
    (dict(w=float("inf")), "W must be finite"),
    (dict(w=1e12), "over the largest"),
    (dict(w="8"), "W must be a number"),
    (dict(kit="nokit"), "unknown kit 'nokit'"),
]


@pytest.mark.parametrize("change, message", PAIR_BAD, ids=[m for _, m in PAIR_BAD])
def test_pair_bad_parameter_writes_nothing(tmp_path, change, message):
    fields = dict(w=8.0, l=1.0, units=4)
    fields.update(change)
    path = tmp_path / "bad.gds"
    with pytest.raises(ValueError, match=message):
        pair.write(path, "bad", pair.PairParams(**fields))
    assert not path.exists()


def test_largest_pair_draws(tmp_path):
    params = pair.PairParams(w=30.0, l=0.45, units=100)
    path = tmp_path / "largest.gds"
    pair.write(path, "largest", params)
    assert path.is_file()
    layout, cell = drawn(pair, params)
    channel = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    assert channel.count() == 2 * params.units + 2


# ----------------------------------------------------------------------------
# Inverter
# ----------------------------------------------------------------------------
def gate_nets(params):
    """Metal2 nets that reach a gate feed pad, one per distinct net."""
    layout, cell = drawn(inverter, params)
    metal2 = region(layout, cell, "Metal2")
    via = region(layout, cell, "Via1")
    metal1 = region(layout, cell, "Metal1")
    poly_contacts = region(layout, cell, "Cont") & region(layout, cell, "GatPoly")
    strap_polygons = [polygon for polygon in metal1.each()
                      if not (db.Region(polygon) & poly_contacts).is_empty()]
    assert len(strap_polygons) == 2
    nets = set()
    for strap in strap_polygons:
        landing = via & db.Region(strap)
        owners = [index for index, polygon in enumerate(metal2.each())
                  if not (landing & db.Region(polygon)).is_empty()]
        assert len(owners) == 1
        nets.add(owners[0])
    return nets, layout, cell


def test_common_gate_has_one_gate_net():
    nets, layout, cell = gate_nets(cells.INVERTERS["inverter"])
    assert len(nets) == 1
    assert set(labels(layout, cell, "Metal2.pin")) == {"IN", "OUT"}


def test_split_gate_has_two_gate_nets():
    nets, layout, cell = gate_nets(inverter.InverterParams(wp=3.0, wn=3.0, l=0.45, split=True))
    assert len(nets) == 2
    assert set(labels(layout, cell, "Metal2.pin")) == {"INP", "INN", "OUT"}


def test_inverter_ports():
    layout, cell = drawn(inverter, cells.INVERTERS["inverter"])
    found = set(labels(layout, cell, "Metal1.pin")) | set(labels(layout, cell, "Metal2.pin"))
    assert found == set(cells.PORTS["inverter"])


INVERTER_BAD = [
    (dict(l=0.40), "below the kit minimum of 0.45"),
    (dict(l=10.005), "over the largest"),
    (dict(l=float("inf")), "L must be finite"),
    (dict(wp=0.0), "W must be positive"),
    (dict(wp=float("inf")), "W must be finite"),
    (dict(wn=float("nan")), "W must be finite"),
    (dict(wn=10.005), "over the largest"),
    (dict(wp=1e12), "over the largest"),
    (dict(wn="3.0"), "W must be a number"),
    (dict(split="yes"), "split must be"),
    (dict(split=1), "split must be"),
    (dict(kit="nokit"), "unknown kit 'nokit'"),
]


@pytest.mark.parametrize("change, message", INVERTER_BAD, ids=[m for _, m in INVERTER_BAD])
def test_inverter_bad_parameter_writes_nothing(tmp_path, change, message):
    fields = dict(wp=3.0, wn=3.0, l=0.45)
    fields.update(change)
    path = tmp_path / "bad.gds"
    with pytest.raises(ValueError, match=message):
        inverter.write(path, "bad", inverter.InverterParams(**fields))
    assert not path.exists()


def test_largest_inverter_draws(tmp_path):
    params = inverter.InverterParams(wp=10.0, wn=10.0, l=10.0)
    path = tmp_path / "largest.gds"
    inverter.write(path, "largest", params)
    assert path.is_file()
