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


def test_rb5_first_guess_against_hand_calculation():
    # tau = 28 ns x (Rb5 x 1.46 / 1 MOhm)^2 <= 1 ns gives Rb5 <= 129.4 kOhm,
    # rounded down to the 10 kOhm step
    record = sizing.size()
    assert record.rb5 == pytest.approx(120e3)
    assert record.rb5_tau_ns == pytest.approx(28 * (0.12 * 1.46) ** 2, rel=1e-9)


def test_committed_record_loads():
    devices = sizing.load()
    assert set(devices) == {"M1", "M2", "M3", "M4", "M5", "Rb2", "Rb5", "Cstore"}


def test_schematic_carries_the_record():
    devices = sizing.load()
    text = schematic.active_diode_schematic("active_diode", devices)
    for device in ("M1", "M2", "M3", "M4", "M5"):
        size = devices[device]
        assert f"name={device} l={size['l']:g}u w={size['w']:g}u ng={size['ng']}" in text
    for device in ("Rb2", "Rb5"):
        assert f"model={devices[device]['model']}" in text.split(f"name={device} ")[1].split("}")[0]


BAD_SETTINGS = [
    ("M1.ng=2.5", "whole number"),
    ("Cstore.units=0", "positive"),
    ("Rb2.w=0", "positive"),
    ("Rb5.w=0.45", "under 0.5"),
    ("Rb2.ohms=inf", "finite"),
    ("Rb2.ohms=nan", "finite"),
    ("M4.l=0.40", "minimum"),
    ("M1.w=20.002", "grid"),
    ("Rb2.model=rsil", "model"),
    ("M4.model=sg13_hv_pmos", "model"),
    ("M6.w=1", "names no device key"),
    ("M1.w=wide", "no number"),
]


@pytest.mark.parametrize("setting, message", BAD_SETTINGS, ids=[s for s, _ in BAD_SETTINGS])
def test_bad_setting_raises(setting, message):
    with pytest.raises(sizing.RecordError, match=message):
        sizing.change(sizing.load(), [setting])


def test_setting_just_inside_the_limits_passes():
    devices = sizing.change(sizing.load(), ["M4.l=0.45", "Rb5.w=0.5", "M1.w=20", "M1.ng=4"])
    assert devices["M4"]["l"] == 0.45


@pytest.mark.parametrize("text, message", [
    ("", "does not parse"),
    ("{not json", "does not parse"),
    ('{"devices": {"M1": {}}}', "roles missing"),
    ('{"other": 1}', "no devices"),
])
def test_bad_record_file_fails(tmp_path, text, message):
    path = tmp_path / "record.json"
    path.write_text(text)
    with pytest.raises(sizing.RecordError, match=message):
        sizing.load(path)


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(sizing.RecordError, match="no sizing record"):
        sizing.load(tmp_path / "none.json")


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
