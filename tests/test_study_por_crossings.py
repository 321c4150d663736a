# ============================================================================
# test_study_por_crossings.py    power-on reset crossings without ngspice
# ============================================================================
import csv
import itertools

import pytest

from rudrect.study import por_crossings

GOOD = {
    ("ramp", 0.01):  {"trip_rise": 1.20, "trip_fall": 1.05, "hysteresis": 0.15,
                      "low_max": 1e-7},
    ("ramp", 1e-06): {"width_us": 11.0, "low_max": 0.02},
    ("ramp", 1e-04): {"width_us": 30.0, "low_max": 1e-5},
    ("brownout",):   {"low_min": -4e-4, "width_us": 12.0},
    ("iq", 1.7):     {"iq_na": 120.0},
    ("iq", 2.0):     {"iq_na": 121.0},
}


def key(run):
    return (run.bench,) + tuple(value for _, value in run.setting)


def printout(figures):
    return "".join(f"{name} = {value!r}\n" for name, value in figures.items())


def stand_in(changes=None, code_at=None):
    """A simulate that prints GOOD, with changes[(crossing, key)] printed in
    place of the figures there, and a non-zero exit at code_at."""
    changes = changes or {}

    benches = {deck: bench for bench, deck in por_crossings.DECKS.items()}

    def simulate(folder, condition, deck, params, netlist):
        bench = benches[deck]
        run_key = (bench,) + tuple(value for _, value in params)
        if bench == "iq":
            run_key = ("iq", condition.vdd)
        if (condition.name, run_key) == code_at:
            return 1, "por_ramp: RST_N never rose through VDD/2\n"
        text = changes.get((condition.name, run_key), printout(GOOD[run_key]))
        return 0, text
    return simulate


@pytest.fixture
def study(tmp_path, monkeypatch):
    netlist = tmp_path / "por.spice"
    netlist.write_text(".subckt por VDD RST_N GND\n.ends\n")

    def start(simulate, rst=False):
        monkeypatch.setattr(por_crossings, "simulate", simulate)
        argv = ["--netlist", str(netlist), "--workers", "2", "--folder", str(tmp_path / "runs"),
                "--out", str(tmp_path / "figures.csv")]
        if rst:
            argv += ["--rst", str(tmp_path / "report.rst")]
        return por_crossings.main(argv), argv
    return start


def results_with(changes):
    """Results of every crossing and run at GOOD, some figures replaced."""
    found = {}
    for condition in por_crossings.crossings():
        for run in por_crossings.plan(por_crossings.load_rows()):
            figures = dict(GOOD[key(run)])
            figures.update(changes.get((condition.name, key(run)), {}))
            found[(condition.name, run)] = figures
    return found


def least(row_name, changes):
    rows = {row.name: row for row in por_crossings.load_rows()}
    runs = por_crossings.plan(list(rows.values()))
    return por_crossings.least_margin(rows[row_name], results_with(changes), runs,
                                      por_crossings.crossings())


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def test_sixteen_distinct_crossings():
    conditions = por_crossings.crossings()
    assert len(conditions) == 16
    assert len(set(conditions)) == 16
    assert len({condition.name for condition in conditions}) == 16
    assert {(condition.process, condition.temp, condition.res) for condition in conditions} \
        == set(itertools.product(("ss", "ff", "sf", "fs"), (-40, 125), ("bcs", "wcs")))
    for condition in conditions:
        condition.check()
        assert condition.res == condition.cap
        assert condition.vdd == 1.7


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [("ss_hot_wcs", "ff_cold_bcs"),
                                           ("ff_cold_bcs", "ss_hot_wcs")])
def test_least_margin_of_a_min_row(first, second):
    entry = least("brownout_width", {(first, ("brownout",)): {"width_us": 3.0},
                                     (second, ("brownout",)): {"width_us": 2.0}})
    assert entry.margin == pytest.approx(1.0)
    assert entry.crossing == second


@pytest.mark.parametrize("first, second", [("sf_cold_bcs", "fs_hot_wcs"),
                                           ("fs_hot_wcs", "sf_cold_bcs")])
def test_least_margin_of_a_max_row(first, second):
    entry = least("iq", {(first, ("iq", 1.7)): {"iq_na": 150.0},
                         (second, ("iq", 2.0)): {"iq_na": 180.0}})
    assert entry.margin == pytest.approx(20.0)
    assert (entry.crossing, entry.run.text()) == (second, "vdd=2")


@pytest.mark.parametrize("row, changed, value, margin", [
    ("iq",        ("iq", 2.0),    {"iq_na": 200.001},     -0.001),
    ("iq",        ("iq", 2.0),    {"iq_na": 199.999},     +0.001),
    ("trip_rise", ("ramp", 0.01), {"trip_rise": 0.999},   -0.001),
    ("trip_rise", ("ramp", 0.01), {"trip_rise": 1.001},   +0.001),
])
def test_margin_sign_at_the_limit(row, changed, value, margin):
    entry = least(row, {("ss_cold_wcs", changed): value})
    assert entry.margin == pytest.approx(margin, abs=1e-9)
    assert entry.crossing == "ss_cold_wcs"


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------
MISSING = printout({"trip_rise": 1.2, "hysteresis": 0.15, "low_max": 1e-7})
GARBLED = printout(GOOD[("ramp", 0.01)]).replace("trip_fall = 1.05", "trip_fall = 1.0x5")


@pytest.mark.parametrize("simulate, why", [
    (stand_in(code_at=("fs_hot_bcs", ("ramp", 0.01))), "ngspice exit 1"),
    (stand_in({("fs_hot_bcs", ("ramp", 0.01)): MISSING}), "no value printed for trip_fall"),
    (stand_in({("fs_hot_bcs", ("ramp", 0.01)): GARBLED}), "trip_fall = '1.0x5' does not parse"),
])
def test_failed_run_fails_the_study(study, capsys, simulate, why):
    code, _ = study(simulate)
    output = capsys.readouterr()
    assert code == 1
    assert f"fs_hot_bcs, ramp at ramp=0.01: {why}" in output.err
    assert "trip_fall" in output.out and "failed at fs_hot_bcs" in output.out


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def test_report_names_the_command(study, tmp_path):
    code, argv = study(stand_in(), rst=True)
    assert code == 0
    text = (tmp_path / "report.rst").read_text()
    assert ".. generated by python3 -m rudrect.study.por_crossings --rst" in text
    assert f"``python3 -m rudrect.study.por_crossings {' '.join(argv)}``" in text
    lines = (tmp_path / "figures.csv").read_text().splitlines()
    assert lines[0] == por_crossings.GENERATED
    assert len(list(csv.reader(lines[1:]))) == 1 + 16 * 12


def test_rails_and_a_sample_multiply_the_crossings():
    conditions = por_crossings.crossings((1.45, 1.7, 2.0), 13)
    assert len({condition.name for condition in conditions}) == 48
    assert {condition.vdd for condition in conditions} == {1.45, 1.7, 2.0}
    assert {condition.sample for condition in conditions} == {13}
    assert all(condition.name.endswith("_s13") for condition in conditions)


@pytest.mark.parametrize("rails", ["1.7,x", "0", "1.7,9"])
def test_a_garbled_rail_list_fails(rails, tmp_path):
    assert por_crossings.main(["--rails", rails, "--folder", str(tmp_path),
                               "--out", str(tmp_path / "out.csv")]) == 1


def written_csv(tmp_path, drop=0, value=None):
    rows = por_crossings.load_rows()
    runs = por_crossings.plan(rows)
    conditions = por_crossings.crossings()
    results = {(condition.name, run): {figure: 1.0 for figure in run.figures}
               for condition in conditions for run in runs}
    path = tmp_path / "figures.csv"
    por_crossings.write_csv(path, results, runs, conditions)
    lines = path.read_text().splitlines()
    if drop:
        lines = lines[:-drop]
    if value is not None:
        lines[2] = ",".join(lines[2].split(",")[:4] + [value])
    path.write_text("\n".join(lines) + "\n")
    return path, runs, conditions


def test_a_written_csv_reads_back(tmp_path):
    path, runs, conditions = written_csv(tmp_path)
    results = por_crossings.read_csv(path, runs, conditions)
    assert len(results) == len(runs) * len(conditions)
    assert all(isinstance(found, dict) for found in results.values())


def test_a_failed_value_reads_as_a_failed_run(tmp_path):
    path, runs, conditions = written_csv(tmp_path, value="failed")
    results = por_crossings.read_csv(path, runs, conditions)
    failed = [found for found in results.values() if not isinstance(found, dict)]
    assert len(failed) == 1


@pytest.mark.parametrize("drop, value, why", [(1, None, "no figures"), (0, "x1", "not a number")])
def test_a_short_or_garbled_csv_fails(tmp_path, drop, value, why):
    path, runs, conditions = written_csv(tmp_path, drop=drop, value=value)
    with pytest.raises(por_crossings.StudyError, match=why):
        por_crossings.read_csv(path, runs, conditions)


def test_a_csv_without_the_generator_line_reads_back(tmp_path):
    path, runs, conditions = written_csv(tmp_path)
    lines = path.read_text().splitlines()
    assert lines[0] == por_crossings.GENERATED
    path.write_text("\n".join(lines[1:]) + "\n")
    assert len(por_crossings.read_csv(path, runs, conditions)) == len(runs) * len(conditions)


def test_a_report_from_a_csv_rewrites_it_with_the_generator_line(tmp_path):
    path, runs, conditions = written_csv(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    netlist = tmp_path / "por.spice"
    netlist.write_text(".subckt por VDD RST_N GND\n.ends\n")
    out = tmp_path / "again.csv"
    assert por_crossings.main(["--netlist", str(netlist), "--from-csv", str(path),
                               "--out", str(out), "--rst", str(tmp_path / "r.rst")]) == 0
    assert out.read_text().splitlines()[0] == por_crossings.GENERATED
    assert out.read_text().splitlines()[1:] == path.read_text().splitlines()
