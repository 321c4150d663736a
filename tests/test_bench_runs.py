# ============================================================================
# test_bench_runs.py    rect, ideal and startup benches in ngspice
# ============================================================================
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from rudrect import sizing
from rudrect.bench import ideal, rect
from rudrect.study import point
from rudrect.study import w1 as w1_study

ROOT    = pathlib.Path(__file__).resolve().parent.parent
STARTUP = ROOT / "benches" / "startup.sp"
TT      = point.LOCKED["tt"]
# The record's M1 of 27.63 um turns G1 the wrong way at 108.48 MHz, so the
# point runs with M1 narrowed to 20 um, as the W1 study draws it.
NARROW  = w1_study.with_w1(sizing.load(), 20.0)


def prepare(folder, freq, condition=TT):
    """Run folder with the kit header and .spiceinit of a study point."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(point.header_text(condition, freq))
    (folder / ".spiceinit").write_text(point.SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return (folder / "header.spice").resolve()


# ----------------------------------------------------------------------------
# Runs shared by the tests
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not on PATH"
    devices = sizing.load()
    jobs = [("rect_13m56", devices, TT, 13.56e6), ("rect_108m48", NARROW, TT, 108.48e6)]
    jobs += [(f"ideal_{freq:g}", devices, TT, freq) for freq in (13.56e6, 27.12e6, 54.24e6)]
    folder = tmp_path_factory.mktemp("runs")
    found = {}
    for bench in ("rect", "ideal"):
        chosen = [job for job in jobs if job[0].startswith(bench)]
        found.update(point.run_many(chosen, folder / bench, workers=4, bench=bench))
    failed = {label: str(result) for label, result in found.items()
              if isinstance(result, Exception)}
    assert not failed, failed
    return found


# ----------------------------------------------------------------------------
# Loss split against the hand formula (R4)
# ----------------------------------------------------------------------------
@pytest.mark.xfail(strict=True, reason=(
    "measured at tt on the searched record: 5.57 uW against 4.54 uW by hand, 22.7 % "
    "over, because M1 conducts as a diode until G1 has fallen and is no fixed resistance; "
    "the review start point came within 20 %"))
def test_m1_conduction_loss_against_hand_formula(runs):
    # a switch of fixed on-resistance carries the load charge with a
    # current-weighted drop of 0.8 x (amplitude - OUT)
    result = runs["rect_13m56"]
    vout = result["vce"] / 100 * TT.vdd
    hand = rect.LOAD * 0.8 * (TT.vdd - vout) * 1e6
    assert result["loss_m1_conduction_uw"] == pytest.approx(hand, rel=0.2)


def test_conduction_is_most_of_the_m1_loss(runs):
    result = runs["rect_13m56"]
    assert 0.5 * result["loss_m1_uw"] < result["loss_m1_conduction_uw"] <= result["loss_m1_uw"]


# ----------------------------------------------------------------------------
# Settling above 50 MHz (R7)
# ----------------------------------------------------------------------------
def test_108m48_point_agrees_with_a_1000_cycle_run(runs, tmp_path):
    freq = 108.48e6
    bench_out = runs["rect_108m48"]["vce"] / 100 * TT.vdd
    header = prepare(tmp_path, freq)
    circuit = rect.Circuit(point.netlist_text(NARROW))
    text = rect.deck(header, circuit.body, [], TT.vdd, freq, 1000, rect.START * TT.vdd,
                     ["v(OUT)"], "long.txt")
    time, values = rect.simulate(tmp_path, "long", text, ["v(OUT)"])
    period = 1 / freq
    last = (time >= 980 * period) & (time <= 1000 * period)
    # each run restarts from OUT alone, which left 0.24 mV at this frequency on
    # the record of commit b8bccb6, so the point is held to 1 mV
    assert abs(float(values["out"][last].mean()) - bench_out) < 1e-3


# ----------------------------------------------------------------------------
# Reverse charge with M1's gate held low (R1)
# ----------------------------------------------------------------------------
def test_g1_tied_low_gives_reverse_above_half(tmp_path):
    freq = 13.56e6
    header = prepare(tmp_path, freq)
    text = point.netlist_text(sizing.load()).replace(
        ".subckt active_diode IN OUT GND\n", ".subckt active_diode IN OUT GND\nRtie G1 GND 1m\n")
    circuit = rect.Circuit(text)
    _, out_start = rect.settle(tmp_path, header, circuit.body, [], TT.vdd, freq)
    time, values = rect.measure(tmp_path, header, circuit.body, [], TT.vdd, freq, out_start,
                                circuit.measured_signals())
    result = rect.figures(time, values, circuit, TT.vdd, freq)
    assert result["reverse_pct"] > 50
    assert result["reverse_probe_pct"] > 50


# ----------------------------------------------------------------------------
# Ideal drive as the upper bound (R8)
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("freq", [13.56e6, 27.12e6, 54.24e6])
def test_ideal_drive_bounds_the_self_driven_run(runs, freq):
    result = runs[f"ideal_{freq:g}"]
    assert result["pce"] >= result["self_pce"]
    assert result["reverse_pct"] <= result["self_reverse_pct"]


def test_ideal_run_keeps_the_gate_levels_apart(runs):
    result = runs["ideal_1.356e+07"]
    assert result["gate_high"] - result["gate_low"] > rect.SWING
    for prefix in ("", "timing_", "swing_", "alone_"):
        assert result[f"{prefix}loss_balance_pct"] < 0.1


@pytest.mark.parametrize("freq", [13.56e6, 27.12e6, 54.24e6])
def test_references_rank_as_their_drives(runs, freq):
    # each step towards the upper bound removes a loss, so none loses PCE
    result = runs[f"ideal_{freq:g}"]
    assert result["self_pce"] <= result["timing_pce"] <= result["swing_pce"] <= result["pce"]
    assert result["timing_pce"] <= result["alone_pce"] <= result["pce"]
    for prefix in ("", "timing_", "swing_", "alone_"):
        assert result[f"{prefix}cost_pce"] < result[f"{prefix}pce"]


# ----------------------------------------------------------------------------
# References against a second simulation
# ----------------------------------------------------------------------------
def second_deck(header, devices, reference, result, cycles, measured, freq=13.56e6):
    """Flat deck of its own for one reference: M1's gate on a B source that
    switches at IN over OUT with no edge filter, and .meas averages."""
    network, full = ideal.REFERENCES[reference]
    prefix = "" if reference == "upper" else f"{reference}_"
    out = result[f"{prefix}vce"] / 100 * TT.vdd
    lines = [line for line in point.device_lines(devices)
             if network or line.startswith("XM1 ")]
    lines = [line.replace("XM1 OUT G1 IN OUT", "XM1 OUT GDRV IN OUT") for line in lines]
    if full:
        drive = "v(OUT) * (v(IN) < v(OUT))"
    else:
        drive = (f"v(IN) < v(OUT) ? {result['gate_high']} : {result['gate_low']}")
    period = 1 / freq
    start, stop = (cycles - measured) * period, cycles * period
    return "\n".join([
        f"* second simulation of the {reference} reference",
        f".include {header}",
        *lines, *point.store_lines(devices),
        f"Vin IN 0 sin(0 {TT.vdd} {freq})",
        f"Iload OUT 0 {rect.LOAD}",
        f"Bdrive GDRV 0 V = {drive}",
        f".ic v(OUT)={out}",
        ".options method=gear",
        f".tran {period / 1000} {stop} 0 {period / 1000}",
        f".meas tran pin avg par('-v(IN) * i(Vin)') from={start} to={stop}",
        f".meas tran vout avg v(OUT) from={start} to={stop}",
        ".end",
    ]) + "\n"


def measured(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    assert match, output[-2000:]
    return float(match.group(1))


@pytest.mark.parametrize("reference", ["timing", "swing", "upper"])
def test_reference_pce_against_a_second_simulation(runs, tmp_path, reference):
    result = runs["ideal_1.356e+07"]
    header = prepare(tmp_path, 13.56e6)
    (tmp_path / "second.sp").write_text(second_deck(header, sizing.load(), reference, result,
                                                    60, 20))
    run = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=900, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    pin, vout = measured(run.stdout, "pin"), measured(run.stdout, "vout")
    prefix = "" if reference == "upper" else f"{reference}_"
    # the deck's drive has no edge filter, so it ran 0.10 to 0.22 point higher
    # at tt and 13.56 MHz on the record of commit fb8571b
    assert vout * rect.LOAD / pin * 100 == pytest.approx(result[f"{prefix}pce"], abs=0.4)


def test_full_swing_gate_charge_against_a_step_of_the_gate(runs, tmp_path):
    # M1 alone with IN and OUT held at the settled OUT, gate stepped from OUT
    # to GND in 0.1 ns; the charge through the step source is the gate charge
    result = runs["ideal_1.356e+07"]
    out = result["vce"] / 100 * TT.vdd
    header = prepare(tmp_path, 13.56e6)
    m1 = next(line for line in point.device_lines(sizing.load()) if line.startswith("XM1 "))
    deck = "\n".join([
        "* gate charge of M1 for one full-swing falling edge",
        f".include {header}",
        m1.replace("XM1 OUT G1 IN OUT", "XM1 OUT GATE IN OUT"),
        f"Vout OUT 0 {out}",
        f"Vin IN 0 {out}",
        f"Vgate GATE 0 pwl(0 {out} 1n {out} 1.1n 0 20n 0)",
        ".tran 1p 20n 0 5p",
        ".meas tran charge integ i(Vgate) from=0.9n to=20n",
        ".end",
    ]) + "\n"
    (tmp_path / "step.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "step.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    # i(Vgate) flows from GATE through the source, so the charge leaving the
    # gate is positive
    charge_fc = measured(run.stdout, "charge") * 1e15
    assert charge_fc > 0
    assert result["gate_charge_fc"] == pytest.approx(charge_fc, rel=0.05)


# ----------------------------------------------------------------------------
# Study netlist against the xschem netlist
# ----------------------------------------------------------------------------
def test_study_netlist_equals_the_schematic():
    built = ROOT / "build" / "netlist" / "active_diode.spice"
    assert built.is_file(), "run make netlists first"
    lines = {line.strip() for line in built.read_text().splitlines() if line.startswith("X")}
    assert lines == set(point.device_lines(sizing.load()))


# ----------------------------------------------------------------------------
# Start-up count
# ----------------------------------------------------------------------------
def run_startup(folder, body):
    """startup.sp with a stand-in rectifier; returns exit code and figures."""
    text = STARTUP.read_text()
    title, rest = text.split("\n", 1)
    deck = "\n".join([title, ".param vdd=2.0", ".param freq=13.56e6", body, rest])
    (folder / "startup.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = {match.group(1): float(match.group(2)) for match in
               re.finditer(r"^(\w+)\s*=\s*(\S+)\s*$", run.stdout, re.MULTILINE)}
    return run.returncode, figures, run.stdout


def test_startup_count_on_an_exponential(tmp_path):
    # OUT = 1.5 (1 - exp(-n / 50)) stays within 2 % after n = 50 ln 50 = 195.6
    body = "\n".join([".subckt rectifier IN OUT GND",
                      "Bout OUT GND V = 1.5 * (1 - exp(-time * 13.56e6 / 50))",
                      ".ends"])
    code, figures, output = run_startup(tmp_path, body)
    assert code == 0, output
    assert figures["cycles"] == 196
    assert figures["vout_settled"] == pytest.approx(1.5, abs=1e-3)


def test_startup_fails_when_out_never_settles(tmp_path):
    body = "\n".join([".subckt rectifier IN OUT GND",
                      "Bout OUT GND V = 0.1 + 1e-3 * time * 13.56e6",
                      ".ends"])
    code, figures, output = run_startup(tmp_path, body)
    assert code != 0
    assert "cycles" not in figures


# ----------------------------------------------------------------------------
# Study runner against signoff
# ----------------------------------------------------------------------------
def test_study_point_equals_signoff_sim(runs, tmp_path):
    # the studies write their own kit header, so one point is held to signoff's
    assert shutil.which("signoff"), "signoff not on PATH"
    run = subprocess.run(["signoff", "sim", "signoff/rectifier.toml", "rect", "--schematic",
                          "--corner", "tt", "--at", "freq=13.56e6", "--samples", "0",
                          "--out", str(tmp_path / "sim")],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    match = re.search(r"^rect tt freq=\S+: pce=(\S+), vce=(\S+), reverse_pct=(\S+),",
                      run.stdout, re.MULTILINE)
    assert match, run.stdout
    study = runs["rect_13m56"]
    assert float(match.group(1)) == pytest.approx(study["pce"], abs=0.01)
    assert float(match.group(2)) == pytest.approx(study["vce"], abs=0.01)
    assert float(match.group(3)) == pytest.approx(study["reverse_pct"], abs=0.01)


# ----------------------------------------------------------------------------
# Settling tolerance
# ----------------------------------------------------------------------------
def test_a_run_settled_to_1_mv_agrees_with_one_settled_to_0_1_mv(tmp_path):
    # ss, 125 C, wcs at 1.8 V holds the least VCE margin of the crossings
    condition = point.Condition("ss_hot_1v8", "ss", 125, "wcs", "wcs", 1.8)
    found = {settled: point.run(sizing.load(), condition, 13.56e6, tmp_path / f"{settled:g}",
                                settled=settled) for settled in (1e-3, rect.SETTLED)}
    old, new = found[1e-3], found[rect.SETTLED]
    assert rect.SETTLED <= 1e-4
    assert new["cycles_settled"] > old["cycles_settled"]
    out_old, out_new = (result["vce"] / 100 * condition.vdd for result in (old, new))
    assert abs(out_old - out_new) < rect.SETTLED
