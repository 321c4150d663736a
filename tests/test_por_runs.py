# ============================================================================
# test_por_runs.py    power-on reset benches in ngspice
# ============================================================================
import pathlib
import re

import pytest

from rudrect import por_sizing
from rudrect.study import point, por_crossings

ROOT    = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "por.spice"
TT      = point.Condition("tt", vdd=1.7)


def run_bench(folder, bench, params=(), netlist=None, drop=()):
    """A bench deck on the por schematic at tt, through the crossings study's
    own runner; returns exit code, figures and output.

    netlist replaces the cell's text, drop leaves out instances by role."""
    if netlist is None:
        assert NETLIST.is_file(), "run make netlists first"
        netlist = NETLIST.read_text()
    lines = [line for line in netlist.splitlines()
             if not any(re.match(rf"X{role}(_\d+)?\s", line) for role in drop)]
    code, output = por_crossings.simulate(folder / "run", TT, bench, params,
                                          "\n".join(lines) + "\n")
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", output, re.MULTILINE)
               if re.match(r"^[-+0-9.eE]+$", value)}
    return code, figures, output


@pytest.fixture(scope="module")
def slow_ramp(tmp_path_factory):
    code, figures, output = run_bench(tmp_path_factory.mktemp("ramp"), "por_ramp.sp")
    assert code == 0, output[-2000:]
    return figures


# ----------------------------------------------------------------------------
# Figures against hand figures at tt
# ----------------------------------------------------------------------------
def test_trips_against_the_detector_equation(slow_ramp):
    # trip = VSG(MDET) + Ig R2, with Ig 5.5 I before release and 4 I after
    rise, fall = por_sizing.trips(por_sizing.size(), por_sizing.Inputs().vsg_det)
    assert slow_ramp["trip_rise"] == pytest.approx(rise, abs=0.03)
    assert slow_ramp["trip_fall"] == pytest.approx(fall, abs=0.03)
    assert slow_ramp["trip_rise"] > slow_ramp["trip_fall"]


def test_width_against_the_hold_time(tmp_path):
    # 100 us ramp to 1.7 V: VDD takes (trip - 1.0 V) / 17 mV per us to reach
    # the trip, and CH then charges from 4 I to the output trigger
    inputs = por_sizing.Inputs()
    design = por_sizing.size()
    rise, _ = por_sizing.trips(design, inputs.vsg_det)
    hold = design.hold_f * inputs.trigger / (por_sizing.BIAS_HOLD * design.reference_a
                                             * inputs.gate_gain)
    hand_us = (rise - 1.0) / 1.7e4 * 1e6 + hold * 1e6
    code, figures, output = run_bench(tmp_path, "por_ramp.sp", [("ramp", 1e-4)])
    assert code == 0, output[-2000:]
    assert figures["width_us"] == pytest.approx(hand_us, rel=0.3)


def test_iq_against_the_branch_currents(tmp_path):
    # after release MPD and MPA (I each), ML and MG1 (4 I each) draw, 10 I in all
    inputs = por_sizing.Inputs()
    design = por_sizing.size()
    branches = 2 + por_sizing.BIAS_GATE + por_sizing.BIAS_SINK
    code, figures, output = run_bench(tmp_path, "por_iq.sp")
    assert code == 0, output[-2000:]
    assert branches == 10
    assert figures["iq_na"] == pytest.approx(branches * design.reference_a * 1e9, rel=0.15)
    assert figures["iq_na"] == pytest.approx(inputs.iq_na, rel=0.15)


# ----------------------------------------------------------------------------
# A crossing that is not found voids the run
# ----------------------------------------------------------------------------
STUCK_LOW = """.subckt por VDD RST_N GND
Rhold RST_N GND 1k
.ends
"""
STUCK_HIGH = """.subckt por VDD RST_N GND
Rhold RST_N VDD 1k
.ends
"""


@pytest.mark.parametrize("netlist, why", [
    (STUCK_LOW, "never rose"),
    (STUCK_HIGH, "never"),
])
def test_ramp_without_a_crossing_fails(tmp_path, netlist, why):
    code, figures, output = run_bench(tmp_path, "por_ramp.sp", [("ramp", 1e-4)],
                                      netlist=netlist)
    assert code != 0
    assert "trip_rise" not in figures or "trip_fall" not in figures
    assert why in output


def pulled_down_from(start_us):
    """A stand-in cell that follows VDD, released at 20 us, and pulls RST_N
    down from start_us until 330 us."""
    return (".subckt por VDD RST_N GND\n"
            f"Bout RST_N GND V = (time > 20u && (time < {start_us}u || time > 330u)) ? v(VDD) : 0\n"
            ".ends\n")


@pytest.mark.parametrize("start_us, asserted", [(305.5, True), (306.5, False)])
def test_brownout_low_reads_the_dip_only(tmp_path, start_us, asserted):
    # the dip sits at vdip from 301 to 306 us, and the return edge ends at 307 us
    code, figures, output = run_bench(tmp_path, "por_brownout.sp", netlist=pulled_down_from(start_us))
    assert code == 0, output[-2000:]
    assert (figures["low_min"] <= 0.2) == asserted
    assert figures["width_us"] > 20


@pytest.mark.parametrize("bench", ["por_brownout.sp", "por_cycle.sp", "por_iq.sp"])
def test_bench_without_a_release_fails(tmp_path, bench):
    code, figures, _ = run_bench(tmp_path, bench, netlist=STUCK_LOW)
    assert code != 0
    assert not {"width_us", "iq_na", "low_min"} & set(figures)


# ----------------------------------------------------------------------------
# Review findings P1, P3 and P4
# ----------------------------------------------------------------------------
def test_no_discharge_is_caught_by_the_falling_trip(slow_ramp, tmp_path):
    # P1: without MDIS the hold node is never emptied on a 10 ms fall, so
    # RST_N follows VDD down and the falling trip is not found
    code, _, output = run_bench(tmp_path, "por_ramp.sp", drop=["MDIS"])
    assert code != 0
    assert "never fell" in output


@pytest.mark.xfail(strict=True, reason=(
    "with MDIS removed, MFH and MFR clear the hold node and RST_N during the "
    "1 us edges, so the brown-out row holds and does not catch the no_discharge "
    "fault (design review, D3)"))
def test_no_discharge_fails_the_brownout_row(tmp_path):
    code, figures, output = run_bench(tmp_path, "por_brownout.sp", drop=["MDIS"])
    assert code != 0 or figures["low_min"] > 0.2 or figures["width_us"] < 1


def test_dip_just_below_the_falling_trip_asserts_reset(slow_ramp, tmp_path):
    # P3: gd is pulled down through its capacitance to VDD on a 1 us edge and
    # recovers through R2 over about 12 us, so the detector alone leaves
    # RST_N released; since MFN is 0.5/10 um the fast-fall path asserts it
    # on this 0.75 V drop from 1.7 V, where with MFN at 0.5/4 um low_min
    # read 0.948 V
    vdip = slow_ramp["trip_fall"] - 0.1
    code, figures, output = run_bench(tmp_path, "por_brownout.sp", [("vdip", vdip)])
    assert code == 0, output[-2000:]
    assert figures["low_min"] <= 0.2


def test_hold_cap_empties_without_gate_drive(tmp_path):
    # P4: with MDIS and MFH gone only the drain diode of MCL and the backward
    # path through MHG, MHC and MHX empty CH while VDD sits at 0 V for 10 us
    code, figures, output = run_bench(tmp_path, "por_cycle.sp", drop=["MDIS", "MFH"])
    assert code == 0, output[-2000:]
    assert figures["width_us"] >= 1


# ----------------------------------------------------------------------------
# Start-up kick and the hold source
# ----------------------------------------------------------------------------
def test_kick_cannot_charge_the_hold_node(tmp_path):
    # With MBAD left out d reports a good rail from about 0.5 V, as MBAD
    # losing to MDET does at sf, -40 C, and MHX must keep the kick of p off CH
    code, figures, output = run_bench(tmp_path, "por_ramp.sp", [("ramp", 1e-2)], drop=["MBAD"])
    assert code == 0, output[-2000:]
    assert figures["trip_rise"] >= 1.0
    assert figures["low_max"] <= 0.2


def test_kick_charges_the_hold_node_without_mhx(tmp_path):
    # the same run with MHX left out and MHC's source back on VDD releases
    # RST_N near 0.5 V, so the case above depends on MHX
    assert NETLIST.is_file(), "run make netlists first"
    netlist = NETLIST.read_text()
    assert netlist.count("XMHC hc p hx VDD ") == 1
    netlist = netlist.replace("XMHC hc p hx VDD ", "XMHC hc p VDD VDD ")
    code, figures, output = run_bench(tmp_path, "por_ramp.sp", [("ramp", 1e-2)],
                                      netlist=netlist, drop=["MHX", "MBAD"])
    assert code == 0, output[-2000:]
    assert figures["trip_rise"] < 0.8


# ----------------------------------------------------------------------------
# Rail bench on tag_supply
# ----------------------------------------------------------------------------
TAG_NETLIST = ROOT / "build" / "netlist" / "tag_supply.spice"


def rail_bench(folder, params, drop=()):
    assert TAG_NETLIST.is_file(), "run make netlists first"
    return run_bench(folder, "por_rail.sp", params, netlist=TAG_NETLIST.read_text(), drop=drop)


def test_release_cycles_against_the_reset_width(tmp_path):
    # at 2.0 V input the empty store passes 1.0 V within a few cycles, so
    # release comes about one reset width of the 1 us ramp after the start
    code, ramp, output = run_bench(tmp_path / "ramp", "por_ramp.sp", [("ramp", 1e-6)])
    assert code == 0, output[-2000:]
    code, rail, output = rail_bench(tmp_path / "rail", [("amp", 2.0)])
    assert code == 0, output[-2000:]
    hand = ramp["width_us"] * 1e-6 * 13.56e6
    assert rail["release_cycles"] == pytest.approx(hand, rel=0.1)


def test_rail_without_a_release_fails(tmp_path):
    code, _, output = rail_bench(tmp_path, [("amp", 2.0)], drop=("P24",))
    assert code != 0
    assert "never rose through OUT/2" in output


def test_a_release_in_the_hold_run_reads_high(tmp_path):
    # a 2.0 V input taken as a hold run lifts the rail past the trip
    code, rail, output = rail_bench(tmp_path, [("amp", 2.0), ("below", 3.0)])
    assert code == 0, output[-2000:]
    assert rail["hold_max"] > 0.5
