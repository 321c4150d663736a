# ============================================================================
# test_bench_ideal.py    references with an ideal drive on M1's gate
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from rudrect.bench import ideal, netlist, rect
from rudrect.bench.rect import BenchError

CASES  = Path(__file__).parent / "cases" / "bench"
FREQ   = 13.56e6
PERIOD = 1 / FREQ


def load(name):
    flat = netlist.flatten(netlist.parse((CASES / name).read_text()), "rectifier")
    return flat, netlist.find_roles(flat.devices)


# ----------------------------------------------------------------------------
# M1 alone
# ----------------------------------------------------------------------------
def test_m1_alone_keeps_m1_and_the_store_only():
    flat, roles = load("rectifier_extracted_rc.spice")
    alone, kept = netlist.m1_alone(flat, roles)

    assert {device.name for device in alone.devices} == {"X0", "X1", "X2", "X9"}
    assert [role for role, members in kept.devices.items() if members] == ["M1", "Cstore"]
    assert kept.nets == roles.nets


def test_m1_alone_drops_the_wiring_of_the_bias_nets():
    flat, roles = load("rectifier_extracted_rc.spice")
    alone, _ = netlist.m1_alone(flat, roles)
    names = {element.name for element in alone.wiring}

    # Rw7 to Rw10 and Cw0 lie on G1, X and S4; the rest on IN, OUT and GND
    assert names == {f"Rw{index}" for index in (0, 1, 2, 3, 4, 5, 6, 11, 12)}


def test_m1_alone_copy_has_no_bias_net_left():
    flat, roles = load("rectifier_extracted_rc.spice")
    alone, kept = netlist.m1_alone(flat, roles)
    text = netlist.probe_copy(alone, kept, gate_net=ideal.GATE)

    for net in ("x1_g1", "x1_x", "x1_s4"):
        assert net not in text.lower().split()
        assert f" {net}__" not in text.lower()


def test_m1_alone_needs_an_outside_drive():
    text = (CASES / "rectifier_schematic.spice").read_text()
    with pytest.raises(BenchError, match="driven from outside"):
        rect.Circuit(text, alone=True)


def test_m1_alone_circuit_measures_no_g1():
    text = (CASES / "rectifier_schematic.spice").read_text()
    circuit = rect.Circuit(text, gate_net=ideal.GATE, alone=True)
    signals = {signal.lower() for signal in circuit.measured_signals()}

    assert "v(x1_g1)" not in signals
    assert f"v({ideal.GATE.lower()})" in signals


# ----------------------------------------------------------------------------
# Drive lines
# ----------------------------------------------------------------------------
def test_swing_drive_goes_from_out_to_ground():
    compare = ideal.swing_lines()[0]
    expression = compare.split("V = ", 1)[1]

    def value(v_in, v_out):
        return eval(expression.replace("v(OUT)", repr(v_out)).replace("v(IN)", repr(v_in))
                    .replace("tanh", "np.tanh"))

    # high while IN is below OUT, low while above
    assert value(1.0, 1.7) == pytest.approx(1.7)
    assert value(2.0, 1.7) == pytest.approx(0.0, abs=1e-9)


def test_level_drive_keeps_the_self_driven_levels():
    compare = ideal.drive_lines(1.7, 0.95)[0]
    expression = compare.split("V = ", 1)[1].replace("tanh", "np.tanh")

    def value(v_in, v_out):
        return eval(expression.replace("v(OUT)", repr(v_out)).replace("v(IN)", repr(v_in)))

    assert value(1.0, 1.7) == pytest.approx(1.7)
    assert value(2.0, 1.7) == pytest.approx(0.95)


# ----------------------------------------------------------------------------
# Gate charge
# ----------------------------------------------------------------------------
def counted(time, current):
    """Charge into the gate since the start, as the counter node keeps it."""
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    return np.concatenate([[0.0], np.cumsum(steps)])


def waveforms(charge, delay, cycles=4, width=0.1e-9):
    """IN and OUT crossing once a cycle upwards, and the counted charge of a
    gate current pulse of -charge a delay after each crossing."""
    time = np.linspace(0, cycles * PERIOD, cycles * 40000 + 1)
    v_in = 2.0 * np.sin(2 * np.pi * FREQ * time)
    v_out = np.full_like(time, 1.7)
    current = np.zeros_like(time)
    for start in rect.crossings(time, v_in - v_out, 0.0, True):
        inside = (time >= start + delay) & (time < start + delay + width)
        current[inside] = -charge / width
    return time, counted(time, current), v_in, v_out


def test_gate_charge_of_a_known_pulse():
    time, charge, v_in, v_out = waveforms(90e-15, 0.1e-9)
    assert ideal.gate_charge(time, charge, v_in, v_out, PERIOD) == pytest.approx(90e-15,
                                                                                 rel=0.01)


def test_gate_charge_window_ends_after_the_edge_span():
    inside = waveforms(90e-15, ideal.EDGE_SPAN - 0.15e-9)
    outside = waveforms(90e-15, ideal.EDGE_SPAN + 0.05e-9)

    assert ideal.gate_charge(*inside, PERIOD) == pytest.approx(90e-15, rel=0.01)
    with pytest.raises(BenchError, match="edge is not seen"):
        ideal.gate_charge(*outside, PERIOD)


def test_gate_charge_counts_only_the_falling_edge():
    # charge put back on the gate at the other crossing does not reduce the figure
    time, _, v_in, v_out = waveforms(60e-15, 0.1e-9)
    current = np.zeros_like(time)
    for start in rect.crossings(time, v_in - v_out, 0.0, True):
        current[(time >= start + 0.1e-9) & (time < start + 0.2e-9)] = -60e-15 / 0.1e-9
    for start in rect.crossings(time, v_in - v_out, 0.0, False):
        current[(time >= start) & (time < start + 0.1e-9)] = 60e-15 / 0.1e-9
    assert ideal.gate_charge(time, counted(time, current), v_in, v_out,
                             PERIOD) == pytest.approx(60e-15, rel=0.01)


def test_gate_charge_that_flows_in_on_the_falling_edge_fails():
    time, charge, v_in, v_out = waveforms(-90e-15, 0.1e-9)
    with pytest.raises(BenchError, match="edge is not seen"):
        ideal.gate_charge(time, charge, v_in, v_out, PERIOD)


def test_gate_charge_fails_without_a_crossing():
    time = np.linspace(0, 4 * PERIOD, 16001)
    flat = np.full_like(time, 1.0)
    with pytest.raises(BenchError, match="no falling gate edge"):
        ideal.gate_charge(time, np.zeros_like(time), flat, flat + 0.5, PERIOD)


def test_counter_sums_the_gate_probes_of_every_finger():
    flat, roles = load("rectifier_extracted.spice")
    text = (CASES / "rectifier_extracted.spice").read_text()
    circuit = rect.Circuit(text, gate_net=ideal.GATE)
    lines = ideal.counter_lines(circuit)
    assert lines[0].startswith(f"Bcount 0 {ideal.COUNTER} I = i(Vp_M1_0_G) + ")
    assert lines[0].count("i(Vp_M1_") == len(roles.devices["M1"]) == 12
    assert lines[1] == f"Ccount {ideal.COUNTER} 0 {ideal.COUNTER_C}"


# ----------------------------------------------------------------------------
# Gap split and bound
# ----------------------------------------------------------------------------
FOUND = {"timing": {"pce": 79.0}, "swing": {"pce": 85.0}, "alone": {"pce": 90.0},
         "upper": {"pce": 96.0}}


def test_gaps_add_up_in_both_orders():
    gaps = ideal.gaps(77.0, FOUND)

    assert gaps["gap_total_pts"] == pytest.approx(19.0)
    assert gaps["gap_timing_pts"] == pytest.approx(2.0)
    assert (gaps["gap_swing_pts"], gaps["gap_bias_pts"]) == pytest.approx((6.0, 11.0))
    assert (gaps["gap_bias_first_pts"], gaps["gap_swing_last_pts"]) == pytest.approx((11.0, 6.0))
    for first, second in (("gap_swing_pts", "gap_bias_pts"),
                          ("gap_bias_first_pts", "gap_swing_last_pts")):
        assert gaps["gap_timing_pts"] + gaps[first] + gaps[second] == pytest.approx(
            gaps["gap_total_pts"])


def test_gaps_take_the_references_in_their_places():
    swapped = dict(FOUND, swing={"pce": 90.0}, alone={"pce": 85.0})
    gaps = ideal.gaps(77.0, swapped)
    assert (gaps["gap_swing_pts"], gaps["gap_bias_pts"]) == pytest.approx((11.0, 6.0))
    assert (gaps["gap_bias_first_pts"], gaps["gap_swing_last_pts"]) == pytest.approx((6.0, 11.0))


@pytest.mark.parametrize("upper, passes", [
    ({"pce": 77.0, "reverse_pct": 3.0}, True),
    ({"pce": 76.99, "reverse_pct": 0.0}, False),
    ({"pce": 96.0, "reverse_pct": 3.01}, False),
    ({"pce": 96.0, "reverse_pct": 0.0}, True),
], ids=["equal", "pce just below", "reverse just above", "well inside"])
def test_upper_bound_must_bound_the_self_driven_run(upper, passes):
    own = {"pce": 77.0, "reverse_pct": 3.0}
    if passes:
        ideal.bounded(own, upper)
    else:
        with pytest.raises(BenchError, match="bench is wrong"):
            ideal.bounded(own, upper)
