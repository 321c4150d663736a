# ============================================================================
# test_bench_rect.py    G1 delays, charges and input checks of the rect bench
# ============================================================================
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rudrect.bench import rect
from rudrect.bench.rect import BenchError

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "bench"

FREQ    = 13.56e6
PERIOD  = 1 / FREQ
CYCLES  = 6
PEAK    = 2.0        # V, IN amplitude
LEVEL   = 1.4        # V, OUT
HIGH    = 1.4        # V, G1 off
LOW     = 0.6        # V, G1 on
EDGE    = 0.2e-9     # s, G1 edge length
NS      = 1e-9

# IN passes OUT where sin(wt) = 0.7
UP      = math.asin(LEVEL / PEAK) / (2 * math.pi * FREQ)
DOWN    = (math.pi - math.asin(LEVEL / PEAK)) / (2 * math.pi * FREQ)
ABOVE   = DOWN - UP     # 18.67 ns with IN above OUT


def record(first=0):
    """Time, IN and OUT over CYCLES periods at the bench's step."""
    time = first * PERIOD + np.arange(CYCLES * rect.STEPS) * PERIOD / rect.STEPS
    v_in = PEAK * np.sin(2 * math.pi * FREQ * time)
    return time, v_in, np.full_like(time, LEVEL)


def gate(time, falls, rises, high=HIGH, low=LOW):
    """G1 with a linear edge of EDGE centred on every fall and rise time."""
    edges = sorted([(at, high, low) for at in falls] + [(at, low, high) for at in rises])
    points, levels = [], []
    for at, before, after in edges:
        points += [at - EDGE / 2, at + EDGE / 2]
        levels += [before, after]
    return np.interp(time, points, levels)


def passes(first=0):
    """Times at which IN rises above and falls below OUT, per period."""
    ups = UP + (first + np.arange(CYCLES)) * PERIOD
    return ups, ups + ABOVE


# ----------------------------------------------------------------------------
# G1 delays
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("turn_on, turn_off", [
    (1.0, 2.0),
    (-2.0, 1.5),
    (1.0, 3.0),
    (3.0, 1.0),
], ids=["normal", "early", "on 1 off 3", "on 3 off 1"])
def test_delays_read_as_set(turn_on, turn_off):
    time, v_in, v_out = record()
    ups, downs = passes()
    v_g1 = gate(time, ups + turn_on * NS, downs + turn_off * NS)

    result = rect.delays(time, v_in, v_out, v_g1, PERIOD)

    assert result["g1_turn_on_ns"] == pytest.approx(turn_on, abs=0.05)
    assert result["g1_turn_off_ns"] == pytest.approx(turn_off, abs=0.05)


def test_delays_with_the_record_after_the_lead_cycles():
    time, v_in, v_out = record(rect.LEAD)
    ups, downs = passes(rect.LEAD)
    v_g1 = gate(time, ups + 1.0 * NS, downs + 2.0 * NS)

    result = rect.delays(time, v_in, v_out, v_g1, PERIOD)

    assert result["g1_turn_on_ns"] == pytest.approx(1.0, abs=0.05)
    assert result["g1_turn_off_ns"] == pytest.approx(2.0, abs=0.05)


def test_late_gate_past_the_window():
    # G1 is low from 20 ns to 25 ns after IN rises above OUT, so both of its
    # edges come after IN has fallen below OUT again
    time, v_in, v_out = record()
    ups, _ = passes()
    v_g1 = gate(time, ups + 20 * NS, ups + 25 * NS)

    result = rect.delays(time, v_in, v_out, v_g1, PERIOD)

    assert ABOVE / NS == pytest.approx(18.67, abs=0.01)
    assert result["g1_turn_on_ns"] == pytest.approx(20.0, abs=0.05)
    assert result["g1_turn_off_ns"] == pytest.approx(25.0 - ABOVE / NS, abs=0.05)
    assert result["g1_turn_on_ns"] != 0.0
    assert result["g1_turn_off_ns"] != 0.0


def test_swapped_polarity_fails():
    time, v_in, v_out = record()
    ups, downs = passes()
    v_g1 = gate(time, falls=downs, rises=ups)

    with pytest.raises(BenchError, match="wrong way"):
        rect.delays(time, v_in, v_out, v_g1, PERIOD)


@pytest.mark.parametrize("cycle", [1, 3, 5])
def test_missing_fall_fails(cycle):
    time, v_in, v_out = record()
    ups, downs = passes()
    keep = np.arange(CYCLES) != cycle
    v_g1 = gate(time, ups[keep] + 1.0 * NS, downs[keep] + 2.0 * NS)

    with pytest.raises(BenchError, match="misses an edge"):
        rect.delays(time, v_in, v_out, v_g1, PERIOD)


def test_flat_gate_fails():
    time, v_in, v_out = record()

    with pytest.raises(BenchError, match="does not switch"):
        rect.delays(time, v_in, v_out, np.full_like(time, HIGH), PERIOD)


@pytest.mark.parametrize("swing, switches", [(rect.SWING - 0.01, False),
                                             (rect.SWING + 0.01, True)])
def test_least_swing(swing, switches):
    time, v_in, v_out = record()
    ups, downs = passes()
    v_g1 = gate(time, ups + 1.0 * NS, downs + 2.0 * NS, high=LOW + swing)

    if switches:
        result = rect.delays(time, v_in, v_out, v_g1, PERIOD)
        assert result["g1_turn_on_ns"] == pytest.approx(1.0, abs=0.05)
    else:
        with pytest.raises(BenchError, match="does not switch"):
            rect.delays(time, v_in, v_out, v_g1, PERIOD)


# ----------------------------------------------------------------------------
# Forward and reverse charge
# ----------------------------------------------------------------------------
def sine_current(positive, negative, cycles=CYCLES):
    time = np.linspace(0.0, cycles * PERIOD, cycles * rect.STEPS + 1)
    wave = np.sin(2 * math.pi * FREQ * time)
    return time, np.where(wave > 0, positive * wave, negative * wave)


def test_sine_charges_by_hand():
    # each lobe of A sin(wt) carries A T / pi
    amplitude = 50e-6
    time, current = sine_current(amplitude, amplitude)

    forward, reverse = rect.charges(time, current)

    assert forward == pytest.approx(CYCLES * amplitude * PERIOD / math.pi, rel=1e-4)
    assert reverse == pytest.approx(CYCLES * amplitude * PERIOD / math.pi, rel=1e-4)


@pytest.mark.parametrize("positive, negative", [(30e-6, 10e-6), (10e-6, 30e-6)])
def test_unequal_lobes(positive, negative):
    time, current = sine_current(positive, negative)

    forward, reverse = rect.charges(time, current)

    assert forward == pytest.approx(CYCLES * positive * PERIOD / math.pi, rel=1e-4)
    assert reverse == pytest.approx(CYCLES * negative * PERIOD / math.pi, rel=1e-4)


# ----------------------------------------------------------------------------
# Bench inputs
# ----------------------------------------------------------------------------
@pytest.fixture
def signoff(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* dummy model header for the rect bench input checks\n")
    (tmp_path / "run").mkdir()
    (tmp_path / "binary.spice").write_bytes(b"\x00\xff\xfe\x01\x80\x9f binary \x00\xc3")
    return {
        "SIGNOFF_NETLIST": str(CASES / "rectifier_schematic.spice"),
        "SIGNOFF_HEADER":  str(header),
        "SIGNOFF_DIR":     str(tmp_path / "run"),
        "SIGNOFF_VDD":     "2",
        "SIGNOFF_FREQ":    "13.56e6",
    }


def test_good_inputs_pass_the_checks(signoff, monkeypatch):
    for name, value in signoff.items():
        monkeypatch.setenv(name, value)

    env = rect.environment()
    circuit = rect.Circuit(rect.read_netlist(env["netlist"]))

    assert env["vdd"] == 2.0 and env["freq"] == 13.56e6
    assert env["settled"] == rect.SETTLED
    assert (env["load"], env["rsource"]) == (rect.LOAD, 0.0)
    assert circuit.roles.nets["G1"] == "x1_G1"


def test_load_and_source_resistance_are_read(signoff, monkeypatch):
    for name, value in signoff.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_LOAD", "5e-06")
    monkeypatch.setenv("SIGNOFF_RSOURCE", "0")

    env = rect.environment()

    assert (env["load"], env["rsource"]) == (5e-6, 0.0)


def test_tag_supply_is_read_where_asked(signoff, monkeypatch):
    for name, value in signoff.items():
        monkeypatch.setenv(name, value)
    assert rect.environment()["top"] == "rectifier"
    monkeypatch.setenv("RECT_TOP", "tag_supply")

    env = rect.environment()
    circuit = rect.Circuit((CASES / "tag_supply_schematic.spice").read_text(), top=env["top"])

    assert env["top"] == "tag_supply"
    assert circuit.load == "POR" and circuit.extra == ("Cload RST_N 0 50f",)
    assert len(circuit.roles.devices["POR"]) == 7
    assert "i(Vp_POR_6_P)" in circuit.measured_signals()
    assert "POR_1" in {name for name, _, _ in circuit.mos()}


def test_rectifier_is_not_taken_for_tag_supply():
    with pytest.raises(rect.netlist.NetlistError, match="no subcircuit 'tag_supply'"):
        rect.Circuit((CASES / "rectifier_schematic.spice").read_text(), top="tag_supply")
    with pytest.raises(rect.BenchError, match="'nokit' is not one of"):
        rect.Circuit((CASES / "rectifier_schematic.spice").read_text(), top="nokit")


def test_source_resistance_keeps_the_sense_of_the_input_current():
    plain = rect.source_lines(2.0, FREQ, 0.0)
    series = rect.source_lines(2.0, FREQ, 50.0)

    # i(Vin) flows from IN into the source in both, so Pin = -v(IN) i(Vin)
    assert plain == [f"Vin IN 0 sin(0 2.0 {FREQ})"]
    assert series[-1] == "Vin IN VSERIES 0"
    assert "Rsource VSOURCE VSERIES 50.0" in series


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_NETLIST", "{tmp}/absent.spice",                 "is missing"),
    ("SIGNOFF_NETLIST", str(CASES / "empty.spice"),           "no subcircuit"),
    ("SIGNOFF_NETLIST", str(CASES / "garbled_text.spice"),    "outside any .subckt"),
    ("SIGNOFF_NETLIST", "{tmp}/binary.spice",                 "not text"),
    ("SIGNOFF_FREQ",    "abc",                                "SIGNOFF_FREQ is 'abc'"),
    ("SIGNOFF_FREQ",    "0",                                  "SIGNOFF_FREQ is 0"),
    ("SIGNOFF_VDD",     "two",                                "SIGNOFF_VDD is 'two'"),
    ("SIGNOFF_VDD",     "-2",                                 "SIGNOFF_VDD is -2"),
    ("SIGNOFF_DIR",     None,                                 "not set: SIGNOFF_DIR"),
    ("SIGNOFF_DIR",     "{tmp}/absent",                       "is not a folder"),
    ("RECT_SETTLED",    "tight",                              "RECT_SETTLED is 'tight'"),
    ("RECT_SETTLED",    "0",                                  "RECT_SETTLED is 0"),
    ("SIGNOFF_LOAD",    "20u",                                "SIGNOFF_LOAD is '20u'"),
    ("SIGNOFF_LOAD",    "0",                                  "SIGNOFF_LOAD is 0"),
    ("SIGNOFF_RSOURCE", "-1e-9",                              "SIGNOFF_RSOURCE is -1e-9"),
    ("SIGNOFF_RSOURCE", "nan",                                "SIGNOFF_RSOURCE is nan"),
    ("RECT_TOP",        "nokit",                              "RECT_TOP is 'nokit'"),
], ids=["netlist missing", "netlist empty", "garbled text", "binary netlist",
        "freq abc", "freq 0", "vdd two", "vdd -2", "dir unset", "dir absent",
        "settled tight", "settled 0", "load with suffix", "load 0", "rsource just below 0",
        "rsource nan", "top nokit"])
def test_bad_input_fails_in_one_line(signoff, tmp_path, name, value, message):
    environment = {key: text for key, text in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(signoff)
    if value is None:
        del environment[name]
    else:
        environment[name] = value.format(tmp=tmp_path)

    run = subprocess.run([sys.executable, "-m", "rudrect.bench.rect"], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=60)

    assert run.returncode != 0
    assert "Traceback" not in run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith("rect: ")
    assert message in lines[0]
    assert run.stdout == ""


@pytest.mark.parametrize("text, good", [
    ("0", False), ("-0", False), ("1e-30", True), ("nan", False), ("inf", False),
    ("", False), ("3.3", True),
])
def test_number_limits(text, good):
    if good:
        assert rect.number("SIGNOFF_VDD", text) == float(text)
    else:
        with pytest.raises(BenchError, match="SIGNOFF_VDD"):
            rect.number("SIGNOFF_VDD", text)


# ----------------------------------------------------------------------------
# Settling extrapolation
# ----------------------------------------------------------------------------
def test_remaining_of_a_geometric_decay_by_hand():
    # windows 1.0, 0.5, 0.25 halve each time, so 0.25 is still to come
    assert rect.remaining([1.0, 0.5, 0.25]) == pytest.approx(-0.25)


def test_remaining_of_a_rise_has_the_other_sign():
    assert rect.remaining([0.0, 0.5, 0.75]) == pytest.approx(0.25)


@pytest.mark.parametrize("means", [[1.0, 0.9, 0.801], [1.0, 1.0, 0.9]])
def test_remaining_unknown_for_slow_or_new_movement(means):
    assert rect.remaining(means) is None


@pytest.mark.parametrize("means", [[1.0, 1.001, 1.0], [1.0, 0.9, 0.9]])
def test_remaining_nothing_for_alternating_or_still_windows(means):
    assert rect.remaining(means) == 0.0


# ----------------------------------------------------------------------------
# Settling with a stand-in simulator
# ----------------------------------------------------------------------------
def chunk_simulator(monkeypatch, shape, held=True):
    """rect.simulate stand-in: OUT over a chunk is shape(out_start, time),
    and its first sample is the start, as .ic holds it, unless held is False."""
    starts = []

    def simulate(folder, name, text, signals):
        start = float(re.search(r"\.ic v\(OUT\)=(\S+)", text).group(1))
        starts.append(start)
        period = 1 / 13.56e6
        time = np.linspace(0, rect.CHUNK * period, rect.CHUNK * 40)
        out = np.array(shape(start, time / period), dtype=float)
        if held:
            out[0] = start
        return time, {"out": out}
    monkeypatch.setattr(rect, "simulate", simulate)
    return starts


def test_restart_that_repeats_ends_the_settling(monkeypatch, tmp_path):
    # every chunk jumps above its start and is still decaying by 0.3 mV at
    # its end, as the restart does at 108 MHz, so the extrapolated rest never
    # falls below 0.1 mV while the start stops moving
    def shape(start, cycles):
        return 1.5 + 1e-3 * np.exp(-cycles / 40)
    starts = chunk_simulator(monkeypatch, shape)
    cycles, out_start = rect.settle(tmp_path, tmp_path / "h", "", [], 2.0, 13.56e6,
                                    settled=1e-4)
    assert cycles <= 3 * rect.CHUNK
    assert abs(starts[-1] - out_start) < 1e-4


def test_start_that_keeps_moving_never_settles(monkeypatch, tmp_path):
    # the start creeps by about 40 uV a chunk, more than a tenth of 0.1 mV
    def shape(start, cycles):
        return start + 5e-5 + 1e-3 * np.exp(-cycles / 40)
    chunk_simulator(monkeypatch, shape)
    with pytest.raises(rect.BenchError, match="did not settle"):
        rect.settle(tmp_path, tmp_path / "h", "", [], 2.0, 13.56e6, settled=1e-4, most=600)


def test_settled_decay_ends_without_a_repeat(monkeypatch, tmp_path):
    def shape(start, cycles):
        return 1.5 + 1e-3 * np.exp(-cycles / 5)
    starts = chunk_simulator(monkeypatch, shape)
    cycles, _ = rect.settle(tmp_path, tmp_path / "h", "", [], 2.0, 13.56e6, settled=1e-4)
    assert cycles == rect.CHUNK and len(starts) == 1


# ----------------------------------------------------------------------------
# Start of OUT held by the operating point
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first", [1.7, 1.7 + 0.9e-3, 1.7 - 0.9e-3])
def test_start_within_a_millivolt_is_held(first):
    rect.check_start({"out": np.array([first, 1.69])}, 1.7, "chunk_0")


@pytest.mark.parametrize("first", [1.7 + 1.1e-3, 1.7 - 1.1e-3, -0.606])
def test_start_past_a_millivolt_fails(first):
    with pytest.raises(rect.BenchError, match="operating point failed"):
        rect.check_start({"out": np.array([first, 1.7])}, 1.7, "chunk_0")


@pytest.mark.parametrize("values", [{}, {"out": np.array([])}, {"out": np.array([np.nan])}])
def test_start_missing_or_garbled_fails(values):
    with pytest.raises(rect.BenchError):
        rect.check_start(values, 1.7, "chunk_0")


def test_chunk_that_drops_its_start_stops_the_settling(monkeypatch, tmp_path):
    # ss_hot, 27.12 MHz, ideal timing before the counter had its own .ic: the
    # fallback operating point put OUT at -0.61 V instead of 1.71 V
    def shape(start, cycles):
        return -0.606 + 0.04 * cycles
    chunk_simulator(monkeypatch, shape, held=False)
    with pytest.raises(rect.BenchError, match="operating point failed"):
        rect.settle(tmp_path, tmp_path / "h", "", [], 2.0, 27.12e6, out_start=1.7136,
                    settled=1e-4)


def test_counter_starts_at_zero():
    from rudrect.bench import ideal

    class Listed:
        listing = {"M1": [(None, {"G": "Vp_M1_0_G"})]}
    lines = ideal.counter_lines(Listed())
    assert f".ic v({ideal.COUNTER})=0" in lines
