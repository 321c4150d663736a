# ============================================================================
# test_por_sizing.py    power-on reset design equations and record
# ============================================================================
import copy
import json
import math

import pytest

from rudrect import por_sizing, schematic, sizing
from rudrect.blocks import por


# ----------------------------------------------------------------------------
# Design equations against hand figures
# ----------------------------------------------------------------------------
def test_reference_against_hand_calculation():
    # I = 76.86 nA / 10 = 7.686 nA; R1 = 1.073 x 25.85 mV x ln 8 / I = 7.505 MOhm
    design = por_sizing.size()
    assert design.reference_a * 1e9 == pytest.approx(7.686, abs=0.001)
    assert design.r1 / 1e6 == pytest.approx(7.505, rel=1e-3)


def test_trips_against_hand_calculation():
    # rising: 0.748 + 5.5 I R2 x 0.963 = 1.190 V; falling: 0.748 + 4 I R2 x
    # 0.963 = 0.748 + 0.442 x 4 / 5.5 = 1.069 V
    design = por_sizing.size()
    rise, fall = por_sizing.trips(design, 0.748)
    assert rise == pytest.approx(1.190, abs=1e-3)
    assert fall == pytest.approx(1.069, abs=1e-3)
    assert design.hysteresis == pytest.approx(rise - fall, abs=1e-6)


def test_hold_cap_against_hand_calculation():
    # C = 4 x 7.686 nA x 10.6 us / 1.13 V = 288 fF, a 13.87 um square
    design = por_sizing.size()
    assert design.hold_f * 1e15 == pytest.approx(288.4, abs=0.5)
    assert design.devices["CH"]["w"] == pytest.approx(math.sqrt(288.4 / 1.5), abs=0.01)


def test_resistors_split_below_the_unit_limit():
    design = por_sizing.size()
    for role in ("R1", "R2", "RM"):
        size = design.devices[role]
        assert size["ohms"] / size["units"] <= por_sizing.UNIT_MAX
        assert size["ohms"] / (size["units"] - 1 or 1) > por_sizing.UNIT_MAX or size["units"] == 1


def test_sizes_pass_the_record_checks():
    assert sizing.check_por(por_sizing.size().devices)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def test_committed_record_holds_the_por_part():
    assert set(sizing.load_por()) == set(por.NETS)


def test_committed_por_part_is_what_the_equations_give():
    assert sizing.load_por() == por_sizing.size().devices


def bad(change):
    devices = copy.deepcopy(por_sizing.size().devices)
    change(devices)
    return devices


BAD = [
    (lambda d: d.pop("MDIS"), "roles missing"),
    (lambda d: d.update(MX={"model": "sg13_hv_nmos", "w": 1.0, "l": 1.0, "ng": 1}), "unknown"),
    (lambda d: d["MDET"].update(model="nokit_pmos"), "not one of"),
    (lambda d: d["MDET"].update(l=0.395), "below the minimum"),
    (lambda d: d["ML"].update(l=0.445), "below the minimum"),
    (lambda d: d["MDET"].update(w=1.003), "off the"),
    (lambda d: d["R2"].update(units=1), "over the"),
    (lambda d: d["R2"].update(ohms=-1.0), "positive"),
    (lambda d: d["CH"].update(w=15.052), "off the grid"),
    (lambda d: d["CH"].pop("l"), "exactly the keys"),
    (lambda d: d["MK"].update(ng=1.5), "whole number"),
    (lambda d: d["R1"].update(ohms=float("nan")), "finite"),
]


@pytest.mark.parametrize("change, message", BAD, ids=[m for _, m in BAD])
def test_bad_por_devices_fail(change, message):
    with pytest.raises(sizing.RecordError, match=message):
        sizing.check_por(bad(change))


def test_resistor_unit_just_inside_the_limit_passes():
    devices = bad(lambda d: d["R2"].update(units=2, ohms=2 * 6.7e6))
    assert sizing.check_por(devices)


def test_record_without_por_part_fails(tmp_path):
    path = tmp_path / "record.json"
    path.write_text(json.dumps({"devices": sizing.load()}))
    with pytest.raises(sizing.RecordError, match="no por devices"):
        sizing.load_por(path)


@pytest.mark.parametrize("text", ["", "{not json", "[1, 2]"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.json"
    path.write_text(text)
    with pytest.raises(sizing.RecordError):
        sizing.load_por(path)


def test_writing_the_por_part_keeps_the_rectifier(tmp_path):
    path = tmp_path / "record.json"
    path.write_text(sizing.RECORD.read_text())
    assert sizing.main(["--por", "--record", str(path)]) == 0
    record = json.loads(path.read_text())
    assert record["devices"] == sizing.load()
    assert record["por"]["devices"] == por_sizing.size().devices


def test_rewriting_the_rectifier_keeps_the_por_part(tmp_path):
    path = tmp_path / "record.json"
    path.write_text(sizing.RECORD.read_text())
    assert sizing.main(["--record", str(path), "--set", "M4.w=2"]) == 0
    assert json.loads(path.read_text())["por"]["devices"] == sizing.load_por()


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
def test_schematic_splits_each_resistor_into_its_units():
    text = schematic.por_schematic("por")
    devices = sizing.load_por()
    for role in ("R1", "R2", "RM"):
        names = [f"name={role}_{k + 1} " for k in range(devices[role]["units"])]
        assert all(name in text for name in names)
        assert f"name={role}_{devices[role]['units'] + 1} " not in text


def test_schematic_carries_every_role():
    text = schematic.por_schematic("por")
    for role in por.NETS:
        assert f"name={role} " in text or f"name={role}_1 " in text
