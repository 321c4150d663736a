# ============================================================================
# test_study_curves.py    curves study of the rectifier
# ============================================================================
import csv
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree

import numpy as np
import pytest

from rudrect import sizing
from rudrect.bench import rect
from rudrect.study import curves, point

Point = curves.Point
NOMINAL = Point("tt")


def figures(pce=77.0, vce=86.0, chosen=NOMINAL, **more):
    found = {"pce": pce, "vce": vce, "reverse_pct": 2.5, "pin_uw": 44.0,
             "pout_uw": chosen.load * vce / 100 * chosen.vdd * 1e6, "loss_m1_pct": 57.0,
             "loss_rb2_pct": 13.6, "g1_turn_on_ns": 0.8, "g1_turn_off_ns": 2.9}
    found.update(more)
    return found


def tiny():
    """Three corners of a short frequency curve and one load point."""
    planned, results = [], {}
    for corner, base in (("tt", 77.9), ("ss_hot", 76.4), ("ff_cold", 78.3)):
        for freq, drop in ((13.56e6, 0.0), (27.12e6, 4.0)):
            chosen = Point(corner, freq=freq)
            planned.append(("frequency", chosen))
            results[chosen] = figures(base - drop, 86.0 - drop / 4, chosen)
    chosen = Point("tt", load=5e-6)
    planned.append(("load", chosen))
    results[chosen] = figures(73.1, 88.0, chosen)
    return planned, results


# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------
def test_grids():
    assert curves.FREQUENCIES == (13.56e6, 20e6, 27.12e6, 40e6, 54.24e6)
    assert curves.AMPLITUDES == (1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2)
    assert curves.LOADS == (5e-6, 10e-6, 15e-6, 20e-6, 30e-6, 40e-6)
    for grid in (curves.FREQUENCIES, curves.AMPLITUDES, curves.LOADS):
        assert list(grid) == sorted(grid)


def test_every_curve_passes_through_the_binding_point():
    for curve in curves.CURVES.values():
        assert NOMINAL in [curves.point_of(curve, "tt", value) for value in curve.values]
    assert Point("tt", freq=27.12e6) in [
        curves.point_of(curves.CURVES["frequency"], "tt", value)
        for value in curves.FREQUENCIES]


def test_plan_runs_the_shared_point_once_per_corner():
    planned = curves.plan()

    assert len(planned) == 3 * (5 + 7 + 6)
    assert len(set(chosen for _, chosen in planned)) == 3 * (5 + 7 + 6 - 2)
    assert all(chosen.rsource == 0 for _, chosen in planned)
    assert {chosen.corner for _, chosen in planned} == set(point.LOCKED)


def test_source_resistance_reaches_every_point():
    planned = curves.plan(("amplitude",), ("tt",), 2000.0)

    assert [chosen.vdd for _, chosen in planned] == list(curves.AMPLITUDES)
    assert {chosen.rsource for _, chosen in planned} == {2000.0}


@pytest.mark.parametrize("curve_names, corners, rsource, message", [
    (("frequency",), ("typical",), 0.0, "corner 'typical'"),
    (("phase",), ("tt",), 0.0, "curve 'phase'"),
    (("load",), ("tt",), -1.0, "source resistance -1.0"),
    (("load",), ("tt",), float("nan"), "source resistance nan"),
])
def test_plan_refuses_a_bad_choice(curve_names, corners, rsource, message):
    with pytest.raises(curves.CurveError, match=re.escape(message)):
        curves.plan(curve_names, corners, rsource)


# ----------------------------------------------------------------------------
# Figures of the runs
# ----------------------------------------------------------------------------
def test_table_keeps_every_planned_point():
    planned, results = tiny()

    rows = curves.table(planned, results)

    assert [(name, chosen) for name, chosen, _ in rows] == planned


@pytest.mark.parametrize("change, message", [
    (lambda found: point.PointError("rect at tt 1.356e+07 Hz: OUT did not settle"),
     "the run failed: rect at tt"),
    (lambda found: {**found, "pce": float("nan")}, "pce is nan, not a finite number"),
    (lambda found: {key: value for key, value in found.items() if key != "vce"},
     "no figure vce"),
    (lambda found: {**found, "pout_uw": found["pout_uw"] * 2}, "is not the load current"),
    (lambda found: None, "no run"),
], ids=["failed run", "nan figure", "missing figure", "pout twice the load", "no run"])
def test_garbled_point_fails_naming_it(change, message):
    planned, results = tiny()
    chosen = Point("ss_hot", freq=27.12e6)
    results[chosen] = change(results[chosen])
    if results[chosen] is None:
        del results[chosen]

    with pytest.raises(curves.CurveError) as caught:
        curves.table(planned, results)

    assert message in str(caught.value)
    assert "ss_hot, 27.12 MHz, 2 V, 20 uA" in str(caught.value)


def test_pout_just_inside_and_past_the_agreement():
    chosen = Point("tt", load=10e-6)
    found = figures(chosen=chosen)
    expected = found["pout_uw"]

    curves.check_pout({**found, "pout_uw": expected * (1 + 0.99e-3)}, chosen)
    with pytest.raises(curves.CurveError, match="not the load current"):
        curves.check_pout({**found, "pout_uw": expected * (1 + 1.01e-3)}, chosen)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("figure, value, row, past", [
    ("pce", 74.99, "pce_13m56", True),
    ("pce", 75.00, "pce_13m56", False),
    ("vce", 81.99, "vce_13m56", True),
    ("vce", 82.00, "vce_13m56", False),
    ("reverse_pct", 5.01, "reverse_13m56", True),
    ("reverse_pct", 5.00, "reverse_13m56", False),
])
def test_binding_point_just_past_and_at_a_limit(figure, value, row, past):
    found = curves.findings([("frequency", NOMINAL, figures(**{figure: value}))])

    assert [(finding.row, finding.binding) for finding in found] == (
        [(row, True)] if past else [])


@pytest.mark.parametrize("value, past", [(64.99, True), (65.00, False)])
def test_pce_at_27m12_just_past_and_at_its_limit(value, past):
    chosen = Point("tt", freq=27.12e6)

    found = curves.findings([("frequency", chosen, figures(value, chosen=chosen))])

    # 64.99 and 65.00 are below pce_13m56 too, which does not bind here
    assert [(finding.row, finding.binding) for finding in found] == (
        [("pce_13m56", False), ("pce_27m12", True)] if past else [("pce_13m56", False)])


def test_off_the_binding_point_a_limit_is_information():
    chosen = Point("tt", load=5e-6)

    found = curves.findings([("load", chosen, figures(74.99, 81.99, chosen))])

    assert [(finding.row, finding.binding) for finding in found] == [
        ("pce_13m56", False), ("vce_13m56", False)]
    assert "below the 75 % of the pce_13m56 row (information)" in found[0].text()


def test_source_resistance_makes_every_limit_information():
    chosen = Point("tt", rsource=2000.0)

    found = curves.findings([("amplitude", chosen, figures(74.99, chosen=chosen))])

    assert [(finding.row, finding.binding) for finding in found] == [("pce_13m56", False)]


def test_pce_27m12_belongs_to_the_frequency_curve_only():
    assert curves.on_curve("pce_27m12", "frequency")
    assert not curves.on_curve("pce_27m12", "load")
    assert not curves.on_curve("pce_27m12", "amplitude")
    chosen = Point("tt", load=40e-6)

    found = curves.findings([("load", chosen, figures(64.0, chosen=chosen))])

    assert [finding.row for finding in found] == ["pce_13m56"]


@pytest.mark.parametrize("first, second", [(76.4, 75.9), (75.9, 76.4)])
def test_least_margin_of_a_row_in_both_orders(first, second):
    rows = [("frequency", Point("tt"), figures(first)),
            ("frequency", Point("ss_hot"), figures(second))]

    by_row, least = curves.binding_margins(rows)

    corner = "tt" if first < second else "ss_hot"
    assert least["pce_13m56"] == (pytest.approx(min(first, second) - 75.0), corner)
    assert len(by_row["pce_13m56"]) == 2


def test_shared_point_counts_once_in_the_margins():
    rows = [(name, NOMINAL, figures()) for name in curves.CURVES]

    by_row, least = curves.binding_margins(rows)

    assert [corner for corner, _, _ in by_row["pce_13m56"]] == ["tt"]
    assert "pce_27m12" not in by_row


# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------
def test_csv_holds_every_point_and_the_failed_one(tmp_path):
    planned, results = tiny()
    results[Point("ff_cold", freq=27.12e6)] = point.PointError("rect at ff_cold: exit 1")

    curves.write_csv(tmp_path / "curves.csv", planned, results)

    with open(tmp_path / "curves.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == len(planned)
    assert rows[0]["curve"] == "frequency" and rows[0]["pce"] == "77.9"
    failed = [row for row in rows if row["failed"]]
    assert [(row["corner"], row["freq_hz"]) for row in failed] == [("ff_cold", "2.712e+07")]
    assert "exit 1" in failed[0]["failed"] and failed[0]["pce"] == ""


def test_rst_says_it_is_generated_and_by_what():
    planned, results = tiny()
    rows = curves.table(planned, results)

    text = curves.rst(rows, "python3 -m rudrect.study.curves --rst x.rst", "abc1234",
                      "the schematic written from the sizing record")

    lines = text.splitlines()
    assert lines[1].startswith(".. active_diode_curves_table.rst")
    assert lines[3] == (".. generated by python3 -m rudrect.study.curves --rst; "
                        "rerun it, never edit")
    assert "commit abc1234" in text and "``python3 -m rudrect.study.curves --rst x.rst``" in text
    assert "the schematic written from the sizing record" in text
    assert "     - 73.10 %" in text
    assert "below the 75 % of pce_13m56" in text and "     - information" in text
    assert "missed" not in text


def test_rst_without_a_point_past_a_limit_says_so():
    rows = [("frequency", NOMINAL, figures())]

    text = curves.rst(rows, "command", "abc1234", "the schematic")

    assert "No figure lies past the limit of a binding row." in text
    assert "listed below. A row binds" not in text


def test_rst_banner_names_its_own_file():
    rows = [("load", Point("tt", rsource=2000.0), figures())]

    text = curves.rst(rows, "command", "abc1234", "the schematic", "curves_2000ohm.rst")

    assert text.splitlines()[1].startswith(".. curves_2000ohm.rst    ")


def test_rst_marks_a_missed_binding_row():
    rows = [("frequency", NOMINAL, figures(74.99))]

    text = curves.rst(rows, "command", "abc1234", "the schematic")

    assert "     - missed" in text and "     - -0.01" in text


def test_svg_is_the_same_twice_parses_and_holds_no_date(tmp_path):
    planned, results = tiny()
    rows = curves.table(planned, results)

    curves.plot("frequency", rows, tmp_path / "first.svg", "abc1234", "the schematic")
    curves.plot("frequency", rows, tmp_path / "second.svg", "abc1234", "the schematic")

    first = (tmp_path / "first.svg").read_bytes()
    assert first == (tmp_path / "second.svg").read_bytes()
    root = ElementTree.fromstring(first)
    assert root.tag.endswith("svg")
    text = first.decode()
    assert "<dc:date>" not in text and not re.search(r"\b20\d\d-\d\d-\d\d", text)
    assert "rerun it, never edit" in text and "commit abc1234" in text
    assert "pce_13m56 75 %" in text and "pce_27m12 65 %" in text
    assert len(first) < 60000


def test_plot_of_a_curve_without_points_fails(tmp_path):
    planned, results = tiny()
    rows = curves.table(planned, results)

    with pytest.raises(curves.CurveError, match="no point of the amplitude curve"):
        curves.plot("amplitude", rows, tmp_path / "amplitude.svg", "abc1234", "x")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def fake_run(values):
    """point.run stand-in that returns figures from values(condition, freq, load)."""
    def run(devices, condition, freq, folder, netlist=None, extra=None, **ignored):
        chosen = Point(condition.name, freq, condition.vdd, extra["SIGNOFF_LOAD"],
                       extra["SIGNOFF_RSOURCE"])
        found = values(chosen)
        if isinstance(found, Exception):
            raise found
        return found
    return run


def test_command_writes_every_output(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(point, "run", fake_run(lambda chosen: figures(chosen=chosen)))
    monkeypatch.setattr(point, "commit", lambda: "abc1234")

    code = curves.main(["--corners", "tt", "--folder", str(tmp_path / "runs"),
                        "--out", str(tmp_path / "curves.csv"), "--rst",
                        str(tmp_path / "table.rst"), "--svg-folder", str(tmp_path)])

    assert code == 0
    assert sorted(path.name for path in tmp_path.glob("curves_*.svg")) == [
        "curves_amplitude.svg", "curves_frequency.svg", "curves_load.svg"]
    assert "the schematic written from the sizing record" in (tmp_path / "table.rst").read_text()
    assert "16 runs on the schematic" in capsys.readouterr().out


def test_source_resistance_is_named_in_every_output(monkeypatch, tmp_path):
    monkeypatch.setattr(point, "run", fake_run(lambda chosen: figures(74.0, chosen=chosen)))

    code = curves.main(["--rsource", "2000", "--corners", "tt", "--curves", "load",
                        "--folder", str(tmp_path / "runs"), "--out",
                        str(tmp_path / "curves.csv"), "--rst", str(tmp_path / "table.rst"),
                        "--svg-folder", str(tmp_path)])

    # nothing binds behind a source resistance, so 74 % is information
    assert code == 0
    assert [path.name for path in tmp_path.glob("*.svg")] == ["curves_load_2000ohm.svg"]
    assert "2000 Ohm in series, and no row binds" in (tmp_path / "table.rst").read_text()
    assert {row["rsource_ohm"] for row in csv.DictReader(open(tmp_path / "curves.csv"))} == {
        "2000"}


def test_command_fails_on_a_missed_binding_row(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(point, "run", fake_run(
        lambda chosen: figures(74.5 if chosen == NOMINAL else 77.0, chosen=chosen)))

    code = curves.main(["--corners", "tt", "--curves", "load", "--folder",
                        str(tmp_path / "runs"), "--out", str(tmp_path / "curves.csv")])

    assert code == 1
    assert "pce 74.50 % below the 75 % of the pce_13m56 row (missed)" in capsys.readouterr().out


def test_command_fails_on_a_failed_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(point, "run", fake_run(
        lambda chosen: point.PointError("rect at tt: G1 moves the wrong way")
        if chosen.freq == 54.24e6 else figures(chosen=chosen)))

    code = curves.main(["--corners", "tt", "--curves", "frequency", "--folder",
                        str(tmp_path / "runs"), "--out", str(tmp_path / "curves.csv"),
                        "--svg-folder", str(tmp_path)])

    assert code == 1
    error = capsys.readouterr().err
    assert "tt, 54.24 MHz, 2 V, 20 uA: the run failed: rect at tt: G1 moves" in error
    assert not list(tmp_path.glob("*.svg"))
    assert "G1 moves" in (tmp_path / "curves.csv").read_text()


def test_missing_netlist_fails_before_any_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(point, "run", lambda *args, **kwargs: pytest.fail("ran"))

    code = curves.main(["--netlist", str(tmp_path / "absent.spice")])

    assert code == 1
    assert "absent.spice: no extracted netlist" in capsys.readouterr().err


def test_given_netlist_is_named_and_run(monkeypatch, tmp_path):
    (tmp_path / "rectifier.spice").write_text("* extracted\n")
    seen = []

    def run(devices, condition, freq, folder, netlist=None, extra=None, **ignored):
        seen.append(netlist)
        return figures(chosen=Point(condition.name, freq, condition.vdd,
                                    extra["SIGNOFF_LOAD"]))

    monkeypatch.setattr(point, "run", run)
    code = curves.main(["--netlist", str(tmp_path / "rectifier.spice"), "--corners", "tt",
                        "--curves", "load", "--folder", str(tmp_path / "runs"), "--out",
                        str(tmp_path / "curves.csv"), "--rst", str(tmp_path / "table.rst")])

    assert code == 0
    assert set(seen) == {"* extracted\n"} and len(seen) == len(curves.LOADS)
    assert (f"the extracted netlist of the rectifier read from {tmp_path}/rectifier.spice"
            in (tmp_path / "table.rst").read_text())


# ----------------------------------------------------------------------------
# Bench runs on the schematic
# ----------------------------------------------------------------------------
RSOURCE = 2000.0


def own_deck(folder, chosen, out_start):
    """The rectifier as a plain subcircuit behind the source resistor, over
    the bench's measured span, with the source's power and the resistor's
    loss taken from the source current."""
    period = 1 / chosen.freq
    step = period / rect.STEPS
    return "\n".join([
        "* power into IN behind a source resistor, against the rect bench",
        f".include {folder / 'header.spice'}",
        f".include {folder / 'netlist.spice'}",
        "Xdut IN OUT 0 rectifier",
        f"Vsource SOURCE 0 sin(0 {chosen.vdd} {chosen.freq})",
        f"Rsource SOURCE IN {chosen.rsource}",
        f"Iload OUT 0 {chosen.load}",
        f".ic v(OUT)={out_start}",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "save v(SOURCE) v(IN) v(OUT) i(Vsource)",
        f"tran {step} {(rect.LEAD + rect.MEASURE) * period} 0 {step}",
        "linearize",
        "wrdata own.txt v(SOURCE) v(IN) v(OUT) i(Vsource)",
        ".endc",
        ".end",
        ""])


def bench_point(tmp_path, chosen):
    assert shutil.which("ngspice"), "ngspice not on PATH"
    found = curves.run_points([chosen], sizing.load(), tmp_path, workers=1)[chosen]
    assert isinstance(found, dict), f"bench run failed: {found}"
    return found, tmp_path / chosen.folder_name()


def test_power_into_in_behind_a_source_resistor(tmp_path):
    chosen = Point("tt", rsource=RSOURCE)
    found, folder = bench_point(tmp_path, chosen)

    # start where the bench's measured run started
    starts = re.findall(r"^\.ic v\(OUT\)=(\S+)$", (folder / "measure.sp").read_text(),
                        re.MULTILINE)
    assert len(starts) == 1, "no .ic of OUT in the bench's measured deck"
    (folder / "own.sp").write_text(own_deck(folder, chosen, float(starts[0])))
    result = subprocess.run(["ngspice", "-b", "own.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder),
                                                OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    data = np.loadtxt(folder / "own.txt")
    time, source, v_in, v_out, current = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    mask = time >= rect.LEAD / chosen.freq - 1e-15
    assert mask.sum() >= rect.MEASURE * rect.STEPS
    delivered = np.mean(-source[mask] * current[mask]) * 1e6
    resistor = np.mean(current[mask] ** 2) * RSOURCE * 1e6
    assert delivered == pytest.approx(found["pin_uw"] + resistor, rel=0.01)
    assert np.mean(-v_in[mask] * current[mask]) * 1e6 == pytest.approx(found["pin_uw"],
                                                                       rel=0.01)
    assert np.mean(v_out[mask]) * chosen.load * 1e6 == pytest.approx(found["pout_uw"],
                                                                     rel=0.01)
    # the resistor must matter, or the check proves nothing
    assert resistor > 0.05 * found["pin_uw"]


def test_pout_of_a_load_point_is_the_load_times_mean_out(tmp_path):
    chosen = Point("tt", load=10e-6)
    found, folder = bench_point(tmp_path, chosen)

    assert "Iload OUT 0 1e-05" in (folder / "measure.sp").read_text().splitlines()
    assert found["pout_uw"] == pytest.approx(
        chosen.load * found["vce"] / 100 * chosen.vdd * 1e6, rel=1e-3)
    curves.check_pout(found, chosen)
