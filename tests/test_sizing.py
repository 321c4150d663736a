# ============================================================================
# test_sizing.py    budget equations and the sizing record
# ============================================================================
import dataclasses
import math

import pytest

from rudrect import schematic, sizing


def test_window_against_hand_calculation():
    # VCE 82 %: IN is above OUT for 180 - 2 * asin(0.82) = 69.8 degrees,
    # 14.30 ns of the 73.75 ns period at 13.56 MHz
    inputs = dataclasses.replace(sizing.Inputs(), vce=0.82)
    assert sizing.window(inputs) * 1e9 == pytest.approx(14.30, abs=0.01)


def test_mean_above_against_hand_calculation():
    # threshold 0: mean of the positive half of a sine over a whole cycle is A / pi
    assert sizing.mean_above(2.0, 0.0) == pytest.approx(2.0 / math.pi, rel=1e-4)


def test_record_holds_every_device_once():
    record = sizing.size()
    assert set(record.devices) == {"M1", "M2", "M3", "M4", "M5", "Rb2", "Rb5", "Cstore"}
    assert record.rb2 >= record.rb2_loss or record.turn_on_closes
    assert record.rb5_tau_ns <= sizing.Inputs().turn_off * 1e9 + 1e-9


def test_schematic_carries_the_record():
    record = sizing.size()
    text = schematic.active_diode_schematic("active_diode", record)
    for device in ("M1", "M2", "M3", "M4", "M5"):
        size = record.devices[device]
        assert f"name={device} l={size['l']:g}u w={size['w']:g}u ng={size['ng']}" in text


BAD = [
    (dict(vce=0.80), "vce"),
    (dict(vce=1.0), "vce"),
    (dict(freq=0.0), "freq must be positive"),
    (dict(vtn=1.9), "vtn"),
    (dict(res_low=1.1), "bracket"),
    (dict(w1=60.002), "fingers"),
    (dict(length=0.40), "HV NMOS minimum"),
]


@pytest.mark.parametrize("change, message", BAD, ids=[m for _, m in BAD])
def test_bad_input_raises(change, message):
    with pytest.raises(ValueError, match=message):
        sizing.size(dataclasses.replace(sizing.Inputs(), **change))
