# ============================================================================
# test_bench_stress.py    stress check and wrdata reader
# ============================================================================
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from rudrect.bench import stress
from rudrect.bench.stress import StressError

PMOS = "sg13_hv_pmos"
NMOS = "sg13_hv_nmos"


def mos(name, drain, gate, source, bulk="OUT", kind=PMOS):
    return (name, kind, {"D": drain, "G": gate, "S": source, "B": bulk})


def pulse(time, height, at, width):
    """Zero with one rectangular step of height from at to at + width."""
    return np.where((time >= at) & (time <= at + width), height, 0.0)


# ----------------------------------------------------------------------------
# Rating bar
# ----------------------------------------------------------------------------
def test_bar_at_3v3_splits_3v29_from_3v31():
    time = np.linspace(0.0, 100e-9, 1001)
    voltages = {
        "OUT":   np.full_like(time, 1.6),
        "LOW":   1.6 - pulse(time, 3.29, 40e-9, 10e-9),
        "HIGH":  1.6 - pulse(time, 3.31, 40e-9, 10e-9),
    }
    devices = [mos("MLOW", "OUT", "LOW", "OUT"), mos("MHIGH", "OUT", "HIGH", "OUT")]

    result = stress.device_stress(time, voltages, devices, 0.0, 100e-9)

    assert result.devices["MLOW"].vgs == pytest.approx(3.29, abs=1e-9)
    assert result.devices["MHIGH"].vgs == pytest.approx(3.31, abs=1e-9)
    assert stress.over(result) == ["MHIGH"]
    assert stress.over(result, bar=3.28) == ["MLOW", "MHIGH"]


# ----------------------------------------------------------------------------
# Worst device and figure
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("MA", "MB"), ("MB", "MA")])
def test_vgate_max_follows_the_larger_device(order):
    time = np.linspace(0.0, 1e-6, 501)
    voltages = {
        "S":  np.zeros_like(time),
        "GA": pulse(time, 2.5, 0.2e-6, 0.1e-6),
        "GB": pulse(time, -3.4, 0.6e-6, 0.1e-6),
    }
    table = {"MA": mos("MA", "S", "GA", "S", kind=NMOS), "MB": mos("MB", "S", "GB", "S")}

    result = stress.device_stress(time, voltages, [table[name] for name in order], 0.0, 1e-6)

    assert result.vgate_max == pytest.approx(3.4)
    assert result.vgate_device == "MB"
    assert list(result.devices) == list(order)


@pytest.mark.parametrize("larger", ["vgs", "vgd"])
def test_vgate_figure_follows_the_larger_terminal(larger):
    time = np.linspace(0.0, 1e-6, 501)
    near, far = np.full_like(time, 1.0), np.full_like(time, -1.5)
    voltages = {"G": np.full_like(time, 2.0)}
    if larger == "vgs":
        voltages.update({"S": far, "D": near})
    else:
        voltages.update({"S": near, "D": far})

    result = stress.device_stress(time, voltages, [mos("M1", "D", "G", "S")], 0.0, 1e-6)

    assert result.vgate_max == pytest.approx(3.5)
    assert result.vgate_figure == larger
    assert result.devices["M1"].vds == pytest.approx(2.5)


# ----------------------------------------------------------------------------
# Measurement window
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("at, counted", [(0.1e-6, False), (0.5e-6, True), (0.9e-6, False)])
def test_spike_counts_only_inside_the_window(at, counted):
    time = np.linspace(0.0, 1e-6, 1001)
    voltages = {"G": 1.0 + pulse(time, 3.0, at, 5e-9), "S": np.zeros_like(time)}

    result = stress.device_stress(time, voltages, [mos("M1", "S", "G", "S")], 0.3e-6, 0.7e-6)

    assert result.vgate_max == pytest.approx(4.0 if counted else 1.0)


def test_window_edges_are_inclusive():
    time = np.linspace(0.0, 1e-6, 11)
    voltages = {"G": np.where(np.isclose(time, 0.3e-6), 5.0, 1.0), "S": np.zeros_like(time)}

    result = stress.device_stress(time, voltages, [mos("M1", "S", "G", "S")], time[3], time[7])

    assert result.vgate_max == 5.0


# ----------------------------------------------------------------------------
# Reverse-phase peak by hand
# ----------------------------------------------------------------------------
def test_reverse_peak_against_hand_calculation():
    # IN = 2 sin(wt) on the gate, source at OUT = 1.6 V. At the negative
    # peak |VGS| = 1.6 + 2.0 = 3.6 V. The 7919-point grid does not land on
    # 3T/4 exactly, so the sampled peak sits just below 3.6 V.
    freq = 13.56e6
    period = 1.0 / freq
    time = np.linspace(0.0, period, 7919)
    voltages = {"IN": 2.0 * np.sin(2 * math.pi * freq * time), "OUT": np.full_like(time, 1.6)}
    devices = [mos("M1", "OUT", "IN", "OUT")]

    result = stress.device_stress(time, voltages, devices, 0.0, period)

    assert result.devices["M1"].vgs == pytest.approx(3.6, abs=1e-3)
    assert result.vgate_max == pytest.approx(3.6, abs=1e-3)
    assert result.vgate_time == pytest.approx(0.75 * period, abs=period / 1000)
    assert stress.over(result) == ["M1"]


# ----------------------------------------------------------------------------
# Ground, passives and bad inputs
# ----------------------------------------------------------------------------
def test_ground_names_read_as_zero_and_passives_are_passed_over():
    time = np.linspace(0.0, 1e-6, 11)
    voltages = {"in": np.full_like(time, -2.0), "x": np.full_like(time, 0.5)}
    devices = [
        mos("M5", "GND", "IN", "X", bulk="0", kind=NMOS),
        ("Rb5", "rhigh", {"P": "X", "M": "GND", "B": "GND"}),
    ]

    result = stress.device_stress(time, voltages, devices, 0.0, 1e-6)

    assert list(result.devices) == ["M5"]
    assert result.devices["M5"].vgs == pytest.approx(2.5)
    assert result.devices["M5"].vgd == pytest.approx(2.0)
    assert result.devices["M5"].vds == pytest.approx(0.5)


def flat(time, **levels):
    return {net: np.full_like(time, level) for net, level in levels.items()}


def test_empty_window_fails():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(StressError, match="no samples"):
        stress.device_stress(time, flat(time, G=1.0, S=0.0), [mos("M1", "S", "G", "S")],
                             2e-6, 3e-6)


def test_missing_net_fails():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(StressError, match="G1"):
        stress.device_stress(time, flat(time, OUT=1.6), [mos("M1", "OUT", "G1", "OUT")],
                             0.0, 1e-6)


def test_nan_fails():
    time = np.linspace(0.0, 1e-6, 11)
    voltages = flat(time, G=1.0, S=0.0)
    voltages["G"][4] = math.nan
    with pytest.raises(StressError, match="NaN"):
        stress.device_stress(time, voltages, [mos("M1", "S", "G", "S")], 0.0, 1e-6)


def test_unknown_kind_fails():
    time = np.linspace(0.0, 1e-6, 11)
    devices = [("M1", "sg13_hv_pmso", {"D": "S", "G": "G", "S": "S", "B": "S"})]
    with pytest.raises(StressError, match="unknown kind"):
        stress.device_stress(time, flat(time, G=1.0, S=0.0), devices, 0.0, 1e-6)


def test_no_mos_fails():
    time = np.linspace(0.0, 1e-6, 11)
    devices = [("Rb5", "rhigh", {"P": "X", "M": "GND", "B": "GND"})]
    with pytest.raises(StressError, match="no MOS"):
        stress.device_stress(time, flat(time, X=1.0), devices, 0.0, 1e-6)


# ----------------------------------------------------------------------------
# Report lines
# ----------------------------------------------------------------------------
def test_report_lines():
    time = np.linspace(0.0, 1e-6, 11)
    voltages = flat(time, OUT=1.6, IN=-2.012, G1=1.6)
    devices = [mos("M1", "OUT", "G1", "IN"), mos("M4", "G1", "IN", "GND", bulk="GND", kind=NMOS)]

    text = stress.report(stress.device_stress(time, voltages, devices, 0.0, 1e-6))

    assert text.splitlines() == [
        "stress_M1_vgs = 3.612",
        "stress_M1_vgd = 0.000",
        "stress_M1_vds = 3.612",
        "stress_M4_vgs = 2.012",
        "stress_M4_vgd = 3.612",
        "stress_M4_vds = 1.600",
        "vgate_max = 3.612",
    ]


# ----------------------------------------------------------------------------
# wrdata tables from ngspice
# ----------------------------------------------------------------------------
DECK = """\
* wrdata reader check, two sources through a resistor
Va a 0 sin(0 1 1meg)
Vb b 0 dc 0.5
R1 a b 1k

.control
set num_threads=1
tran 10n 2u
wrdata table.txt v(a) v(b)
.endc

.end
"""


def test_wrdata_written_by_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / "table.sp").write_text(DECK)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    run = subprocess.run([ngspice, "-b", "table.sp"], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    time, voltages = stress.read_wrdata(tmp_path / "table.txt", ["a", "b"])

    assert sorted(voltages) == ["a", "b"]
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(2e-6)
    assert len(time) > 200
    assert np.all(np.diff(time) > 0)
    assert voltages["a"] == pytest.approx(np.sin(2 * math.pi * 1e6 * time), abs=1e-6)
    assert voltages["b"] == pytest.approx(np.full_like(time, 0.5), abs=1e-9)


TABLE = """\
 0.00000000e+00  0.00000000e+00  0.00000000e+00  5.00000000e-01
 1.00000000e-08  6.27905195e-02  1.00000000e-08  5.00000000e-01
 2.00000000e-08  1.25333234e-01  2.00000000e-08  5.00000000e-01
"""


def test_wrdata_small_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(TABLE)

    time, voltages = stress.read_wrdata(path, ["a", "b"])

    assert list(time) == [0.0, 1e-8, 2e-8]
    assert list(voltages["a"]) == [0.0, 6.27905195e-02, 1.25333234e-01]
    assert list(voltages["b"]) == [0.5, 0.5, 0.5]


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(StressError, match="no such file"):
        stress.read_wrdata(tmp_path / "absent.txt", ["a", "b"])


def test_wrdata_empty_file_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("")
    with pytest.raises(StressError, match="empty"):
        stress.read_wrdata(path, ["a", "b"])


@pytest.mark.parametrize("old, new, message", [
    ("6.27905195e-02", "6.279O5195e-02",                  "does not parse"),
    ("6.27905195e-02", "6.27905195e-02  7.0e-01",         "5 columns"),
    ("  5.00000000e-01\n 2.00000000e-08", "\n 2.00000000e-08", "3 columns"),
    (" 1.00000000e-08  5.00000000e-01", " 1.10000000e-08  5.00000000e-01",
     "disagrees"),
], ids=["garbled value", "extra column", "short line", "time disagrees"])
def test_wrdata_bad_table_fails(tmp_path, old, new, message):
    path = tmp_path / "table.txt"
    assert TABLE.count(old) == 1
    path.write_text(TABLE.replace(old, new))
    with pytest.raises(StressError, match=message):
        stress.read_wrdata(path, ["a", "b"])


def test_wrdata_names_must_match_the_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(TABLE)
    with pytest.raises(StressError, match="expected 6"):
        stress.read_wrdata(path, ["a", "b", "c"])
