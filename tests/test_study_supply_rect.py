# ============================================================================
# test_study_supply_rect.py    tag_supply against the rectifier, without ngspice
# ============================================================================
import pathlib

import pytest

from rudrect.study import point, supply_rect
from rudrect.study.supply_rect import StudyError

ROOT    = pathlib.Path(__file__).resolve().parents[1]
RESULTS = ROOT / "doc" / "tag_supply_rect.csv"

ALONE  = {"pce": 77.9, "vce": 86.1, "reverse_pct": 3.28, "loss_balance_pct": 0.002,
          "pin_uw": 44.19, "pout_uw": 34.43}
SUPPLY = {**ALONE, "pce": 77.7, "vce": 86.0, "pin_uw": 44.29, "loss_por_pct": 0.93,
          "loss_por_uw": 0.0916}
IQ_TABLE = """row,where,value,unit,netlist
trip_rise,tt ramp=0.01,1.184031,V,layout
iq,tt vdd=1.7,52.0,nA,layout
iq,tt vdd=2.0,53.5,nA,layout
iq,ss_hot vdd=1.7,70.0,nA,layout
iq,ss_hot vdd=2.0,70.5,nA,layout
iq,ff_cold vdd=1.7,46.4,nA,layout
iq,ff_cold vdd=2.0,46.6,nA,layout
"""


def printout(figures):
    return {**figures, "cycles_settled": 100.0}


def stand_in(failing=()):
    """A point.run that gives ALONE or SUPPLY, and fails at the (cell,
    corner) pairs in failing."""

    def run(devices, condition, freq, folder, netlist=None, extra=None, **rest):
        cell = extra["RECT_TOP"]
        if (cell, condition.name) in failing:
            raise point.PointError(f"rect at {condition.name}: OUT did not settle")
        return printout(SUPPLY if cell == "tag_supply" else ALONE)
    return run


@pytest.fixture
def study(tmp_path, monkeypatch):
    rectifier = tmp_path / "rectifier.spice"
    rectifier.write_text(".subckt rectifier IN OUT GND\n.ends\n")
    supply = tmp_path / "tag_supply.spice"
    supply.write_text(".subckt tag_supply IN OUT RST_N GND\n.ends\n")
    iq = tmp_path / "values.csv"
    iq.write_text(IQ_TABLE)

    def start(run=None, **changes):
        monkeypatch.setattr(point, "run", run or stand_in())
        options = {"--rectifier": rectifier, "--supply": supply, "--workers": 2,
                   "--folder": tmp_path / "runs", "--out": tmp_path / "figures.csv",
                   "--rst": tmp_path / "report.rst", "--iq": iq}
        options.update(changes)
        argv = [str(word) for name, value in options.items() if value is not None
                for word in (name, value)]
        return supply_rect.main(argv)
    return start


# ----------------------------------------------------------------------------
# Runs and report
# ----------------------------------------------------------------------------
def test_good_runs_report_every_corner(study, tmp_path):
    assert study() == 0
    text = (tmp_path / "report.rst").read_text()

    assert "``python3 -m rudrect.study.supply_rect --rectifier" in text
    for name in ("tt", "ss_hot", "ff_cold"):
        assert f"{name} (" in text
    assert text.count("     - -0.20") == 3          # PCE, tag_supply minus alone
    assert "failed" not in text


def test_a_failed_run_is_listed_as_failed(study, tmp_path, capsys):
    code = study(stand_in(failing={("tag_supply", "ss_hot")}))
    text = (tmp_path / "report.rst").read_text()

    assert code == 1
    section = text[text.index("ss_hot (ss"):text.index("ff_cold (ff")]
    assert section.count("     - failed") == 2 * len(supply_rect.ROWS) - 2
    assert "tag_supply at ss_hot: rect at ss_hot: OUT did not settle" in text
    assert "failed: tag_supply at ss_hot" in capsys.readouterr().err
    assert "tag_supply,ss_hot,pce,failed" in (tmp_path / "figures.csv").read_text()


def test_a_run_without_the_por_loss_fails(study, tmp_path):
    def run(devices, condition, freq, folder, netlist=None, extra=None, **rest):
        return printout(ALONE)

    assert study(run) == 1
    assert "no loss_por_pct, loss_por_uw in the output" in (tmp_path / "report.rst").read_text()


def test_a_por_loss_off_the_rail_times_iq_fails(study, capsys):
    def run(devices, condition, freq, folder, netlist=None, extra=None, **rest):
        if extra["RECT_TOP"] == "rectifier":
            return printout(ALONE)
        return printout({**SUPPLY, "loss_por_uw": 2 * SUPPLY["loss_por_uw"]})

    assert study(run) == 1
    assert "off the rail times iq" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("option, text, message", [
    ("--rectifier", None,                               "no netlist"),
    ("--rectifier", ".subckt nokit IN OUT GND\n.ends\n", "no subcircuit rectifier"),
    ("--supply",    ".subckt rectifier IN OUT GND\n.ends\n", "no subcircuit tag_supply"),
    ("--iq",        None,                               "no values table"),
    ("--iq",        "row,where,value,unit\niq,tt vdd=low,52,nA\n", "unreadable iq line"),
    ("--iq",        "row,where,value,unit\ntrip_rise,tt,1.2,V\n",  "no iq row"),
    ("--iq",        "row,where,value,unit\niq,tt vdd=1.7,nan,nA\n", "not a finite value"),
], ids=["netlist missing", "wrong rectifier cell", "rectifier for tag_supply",
        "iq missing", "garbled iq rail", "no iq row", "iq nan"])
def test_bad_input_fails(study, tmp_path, capsys, option, text, message):
    path = tmp_path / "bad.txt"
    if text is not None:
        path.write_text(text)

    assert study(**{option: path}) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "report.rst").exists()


def test_no_workers_fails(study, capsys):
    assert study(**{"--workers": 0}) == 1
    assert "at least one" in capsys.readouterr().err


def test_a_written_csv_reads_back(study, tmp_path):
    assert study() == 0
    corners = supply_rect.load_corners()
    results = supply_rect.read_csv(tmp_path / "figures.csv", corners)

    assert results[("tag_supply", "tt")]["loss_por_uw"] == SUPPLY["loss_por_uw"]
    assert results[("rectifier", "ff_cold")]["pce"] == ALONE["pce"]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:],                                   "first line"),
    (lambda lines: lines[:-3],                                  "no "),
    (lambda lines: lines + ["tag_supply,nokit,pce,77.0"],       "unreadable line"),
    (lambda lines: lines + ["tag_supply,tt,pce,high"],          "is not a number"),
    (lambda lines: lines + ["tag_supply,tt,pce,inf"],           "pce of tag_supply at tt"),
    (lambda lines: [line for line in lines if ",tt,pce," not in line], "no pce"),
], ids=["no generator line", "short", "unknown corner", "garbled value", "infinite value",
        "missing figure"])
def test_a_short_or_garbled_csv_fails(study, tmp_path, change, message):
    assert study() == 0
    path = tmp_path / "figures.csv"
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")

    with pytest.raises(StudyError, match=message):
        supply_rect.read_csv(path, supply_rect.load_corners())


def test_iq_on_the_line_through_both_rails():
    points = [(1.7, 52.0), (2.0, 53.5)]
    assert supply_rect.iq_at(points, 1.7) == pytest.approx(52.0)
    assert supply_rect.iq_at(points, 1.8) == pytest.approx(52.5)
    with pytest.raises(StudyError, match="two rails"):
        supply_rect.iq_at(points[:1], 1.8)


@pytest.mark.parametrize("share, good", [(0.69, False), (0.71, True), (1.29, True), (1.31, False)])
def test_por_loss_just_inside_and_past_the_agreement(study, tmp_path, capsys, share, good):
    # the loss is set at every corner to share times the rail times iq, one
    # hundredth on either side of the 30 % agreement
    assert supply_rect.AGREE == 0.3
    iq = supply_rect.read_iq(tmp_path / "values.csv")

    def run(devices, condition, freq, folder, netlist=None, extra=None, **rest):
        if extra["RECT_TOP"] == "rectifier":
            return printout(ALONE)
        vout = SUPPLY["vce"] / 100 * condition.vdd
        loss = share * vout * supply_rect.iq_at(iq[condition.name], vout) * 1e-3
        return printout({**SUPPLY, "loss_por_uw": loss})

    assert (study(run) == 0) == good
    assert ("off the rail times iq" in capsys.readouterr().err) != good


# ----------------------------------------------------------------------------
# Hand check of the committed figures
# ----------------------------------------------------------------------------
def test_committed_por_loss_matches_rail_times_iq():
    """The POR loss of the committed study figures against the settled rail
    times the POR's iq at the same corner, within 30 %, so a factor of 2 in
    the probed loss is caught. The figures are read from the study's CSV in
    doc/, because the study's six rect runs on the extracted netlists take
    minutes each. The end-to-end check is the study itself, which fails on
    the same comparison and is not run in CI."""
    corners = supply_rect.load_corners()
    results = supply_rect.read_csv(RESULTS, corners)

    for name in corners:
        found = results[("tag_supply", name)]
        expected = found["vout"] * found["iq_na"] * 1e-3
        assert found["vout"] == pytest.approx(found["vce"] / 100 * corners[name].vdd)
        assert 0 < found["iq_na"] <= 200
        assert found["loss_por_uw"] == pytest.approx(expected, rel=supply_rect.AGREE)
