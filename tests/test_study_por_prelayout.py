# ============================================================================
# test_study_por_prelayout.py    power-on reset rows with pre-layout caps
# ============================================================================
import pathlib
import re

import pytest

from rudrect.study import point, por_crossings, por_prelayout, prelayout

ROOT      = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "netlist" / "por.spice"

EXTRACTED = """* por
.subckt por VDD RST_N GND
X0 p p VDD VDD sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=2u l=4u pre_layout=0
X1 n n GND GND sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=4u l=8u pre_layout=0 rfmode=1
X2 q r1 GND rhigh w=0.5u l=19.6746u b=56
C0 p GND 1.2f
.ends por
"""

GOOD = {
    "ramp":     {"trip_rise": 1.20, "trip_fall": 1.05, "hysteresis": 0.15, "width_us": 11.0,
                 "low_max": 0.02},
    "stall":    {"high_max": 1e-6},
    "brownout": {"low_min": -4e-4, "width_us": 12.0},
    "glitch":   {"ratio_min": 0.99},
    "cycle":    {"width_us": 17.0},
    "iq":       {"iq_na": 40.0},
}
BENCHES = {deck: bench for bench, deck in por_crossings.DECKS.items()}
ROWS    = {row.name: row for row in por_crossings.load_rows(por_prelayout.LIMITS,
                                                            por_prelayout.ROWS)}


def key_of(condition, bench, params):
    """(condition, bench, setting value) of a run, None for a bench without one."""
    if bench == "iq":
        return (condition.name, bench, condition.vdd)
    return (condition.name, bench, params[0][1] if params else None)


def printout(figures):
    return "".join(f"{name} = {value!r}\n" for name, value in figures.items())


def stand_in(changes=None, texts=None, code_at=None, seen=None):
    """A simulate that prints GOOD, changes[key] merged in, texts[key] printed
    in place of the figures, and exit 1 at code_at."""
    changes, texts = changes or {}, texts or {}

    def simulate(folder, condition, deck, params, netlist):
        key = key_of(condition, BENCHES[deck], params)
        if seen is not None:
            seen.append((key, condition, netlist))
        if key == code_at:
            return 1, "por_ramp: RST_N never rose through VDD/2\n"
        if key in texts:
            return 0, texts[key]
        return 0, printout(GOOD[key[1]] | changes.get(key, {}))
    return simulate


@pytest.fixture
def study(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "por.spice"
    netlist.write_text(EXTRACTED)
    report = tmp_path / "por_prelayout.rst"

    def start(simulate, text=None):
        if text is not None:
            netlist.write_text(text)
        monkeypatch.setattr(por_crossings, "simulate", simulate)
        code = por_prelayout.main(["--netlist", str(netlist), "--workers", "2",
                                   "--folder", str(tmp_path / "runs"), "--rst", str(report)])
        output = capsys.readouterr()
        return code, output.out, output.err, report.read_text() if report.is_file() else ""
    return start


def table_row(text, name):
    """Cells after the name of a row of the report's list-table."""
    lines = text.splitlines()
    at = lines.index(f"   * - {name}")
    cells = []
    for line in lines[at + 1:]:
        if not line.startswith("     -"):
            break
        cells.append(line[len("     -"):].strip())
    return cells


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def test_every_run_gets_pre_layout_1(study):
    seen = []
    code, _, _, report = study(stand_in(seen=seen))
    assert code == 0
    assert len(seen) == len(por_prelayout.jobs(list(ROWS.values()), por_prelayout.load_corners()))
    for _, _, netlist in seen:
        assert "pre_layout=0" not in netlist
        assert netlist.count("pre_layout=1") == 2 and "rfmode=1" in netlist
    assert "pre_layout=1 on its 2 transistors" in report


@pytest.mark.parametrize("text, message", [
    (None, "no extracted netlist"),
    (EXTRACTED.replace("pre_layout=0", "pre_layout=1"), "no transistor line carries pre_layout=0"),
    (EXTRACTED.replace("pre_layout=0", ""), "no transistor line carries pre_layout=0"),
    ("\x00\x9f garbled \x07\n", "no subcircuit por"),
    ("", "no subcircuit por"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, capsys, text, message):
    path = tmp_path / "por.spice"
    if text is not None:
        path.write_text(text)
    assert por_prelayout.main(["--netlist", str(path), "--rst", str(tmp_path / "r.rst"),
                               "--folder", str(tmp_path / "runs")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "r.rst").exists()


# ----------------------------------------------------------------------------
# Corners, samples and rows
# ----------------------------------------------------------------------------
def test_locked_corners_and_seeded_samples():
    corners = por_prelayout.load_corners()
    found = por_prelayout.jobs(list(ROWS.values()), corners)
    names = {condition.name for condition, _ in found}
    # 9 runs at each locked corner, one 10 ms ramp for each of 16 samples at 2 corners
    assert len(found) == 3 * 9 + 2 * 16
    assert {f"{corner}_sample{sample}" for corner in ("tt", "ff_cold")
            for sample in range(1, 17)} <= names
    assert not any(name.startswith("ss_hot_sample") for name in names)
    for condition, run in found:
        corner, sample = por_prelayout.place(condition.name)
        assert condition.sample == sample
        if sample:
            assert (run.bench, run.setting) == ("ramp", (("ramp", 0.01),))
    sample = next(condition for condition, _ in found if condition.name == "ff_cold_sample7")
    header = point.header_text(sample, por_crossings.FREQ)
    assert "cornerMOShv.lib mos_ff_mismatch" in header and ".option seed=7" in header
    assert "cornerRES.lib res_bcs_mismatch" in header and ".temp -40" in header
    plain = point.header_text(corners["tt"], por_crossings.FREQ)
    assert "cornerMOShv.lib mos_tt\n" in plain and ".param vdd=1.7" in plain


def test_every_row_of_the_limits_file_is_run_or_left_out_by_name(tmp_path):
    limits = tmp_path / "por.limits.toml"
    limits.write_text(por_prelayout.LIMITS.read_text() + '\n[[spec]]\nname = "trip_new"\n'
                      'figure = "ramp.trip_rise"\nmax = 1.3\nunit = "V"\n')
    with pytest.raises(por_prelayout.StudyError, match="trip_new are neither run"):
        por_prelayout.load_rows(limits)
    rows = por_prelayout.load_rows()
    assert [row.name for row in rows] == list(por_prelayout.ROWS)
    assert [row.name for row in rows if row.stretch] == ["iq_low"]


def test_missing_locked_corner_fails(tmp_path):
    limits = tmp_path / "por.limits.toml"
    limits.write_text(por_prelayout.LIMITS.read_text().replace('name    = "ss_hot"',
                                                               'name    = "ss_warm"'))
    with pytest.raises(por_prelayout.StudyError, match="no corner ss_hot"):
        por_prelayout.load_corners(limits)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
def edges():
    """(row, place, value, passes) just inside and just past every bound of
    every binding row."""
    found = []
    for row in ROWS.values():
        if row.stretch:
            continue
        corner = "ff_cold_sample5" if row.samples else "ss_hot"
        setting = row.settings[-1]
        value = setting[0][1] if setting else None
        place = (corner, row.bench, value)
        for bound, sign in ((row.low, -1), (row.high, +1)):
            if bound is None:
                continue
            step = 1e-6 * max(1.0, abs(bound))
            found.append(pytest.param(row, place, bound + sign * step, False,
                                      id=f"{row.name}-past-{bound:g}"))
            found.append(pytest.param(row, place, bound - sign * step, True,
                                      id=f"{row.name}-inside-{bound:g}"))
    return found


@pytest.mark.parametrize("row, place, value, passes", edges())
def test_value_at_a_limit(study, row, place, value, passes):
    code, _, err, report = study(stand_in({place: {row.figure: value}}))
    cells = table_row(report, row.name)
    corner, sample = por_prelayout.place(place[0])
    assert cells[4:6] == [corner, str(sample) if sample else ""]
    if passes:
        assert code == 0, err
        assert cells[-1] == "met"
    else:
        assert code == 1
        assert cells[-1] == "missed"
        assert f"por_prelayout: {row.name} missed" in err


@pytest.mark.parametrize("value, verdict", [(50.001, "stretch missed"), (49.999, "stretch met")])
def test_stretch_row_is_shown_and_never_fails(study, value, verdict):
    code, _, err, report = study(stand_in({("tt", "iq", 2.0): {"iq_na": value}}))
    assert code == 0, err
    assert table_row(report, "iq_low")[-1] == verdict
    assert table_row(report, "iq")[-1] == "met"


# ----------------------------------------------------------------------------
# Least margin
# ----------------------------------------------------------------------------
def least(changes):
    """Least of every row over runs at GOOD with some figures replaced."""
    rows = list(ROWS.values())
    corners = por_prelayout.load_corners()
    results = {}
    for condition, run in por_prelayout.jobs(rows, corners):
        params = [(name, value) for name, value in run.setting if name != "vdd"]
        vdd = dict(run.setting).get("vdd", condition.vdd)
        key = key_of(point.Condition(condition.name, vdd=vdd), run.bench, params)
        results[(condition.name, run)] = {figure: changes.get(key, {}).get(
            figure, GOOD[run.bench][figure]) for figure in run.figures}
    return {entry.row.name: entry for entry in por_prelayout.margins(rows, results, corners)}


@pytest.mark.parametrize("first, second", [(0.90, 0.88), (0.88, 0.90)])
def test_least_of_a_min_row_over_samples(first, second):
    entry = least({("tt_sample3", "ramp", 0.01): {"trip_fall": first},
                   ("ff_cold_sample12", "ramp", 0.01): {"trip_fall": second}})["trip_fall_mc"]
    assert entry.margin == pytest.approx(0.03)
    assert por_prelayout.place(entry.crossing) == (("tt", 3) if first < second
                                                   else ("ff_cold", 12))


@pytest.mark.parametrize("first, second", [(150.0, 180.0), (180.0, 150.0)])
def test_least_of_a_max_row_over_corners_and_supplies(first, second):
    entry = least({("ss_hot", "iq", 2.0): {"iq_na": first},
                   ("ff_cold", "iq", 1.7): {"iq_na": second}})["iq"]
    assert entry.margin == pytest.approx(20.0)
    assert ((entry.crossing, entry.run.text()) == ("ss_hot", "vdd=2") if first > second
            else (entry.crossing, entry.run.text()) == ("ff_cold", "vdd=1.7"))


@pytest.mark.parametrize("first, second", [(1.21, 1.37), (1.37, 1.21)])
def test_least_of_a_two_sided_row_takes_the_nearer_bound(first, second):
    entry = least({("tt", "ramp", 0.01): {"trip_rise": first},
                   ("ss_hot", "ramp", 0.01): {"trip_rise": second}})["trip_rise"]
    assert entry.margin == pytest.approx(0.01)
    assert entry.crossing == ("tt" if first > second else "ss_hot")


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------
SAMPLE_RAMP = ("ff_cold_sample9", "ramp", 0.01)
MISSING     = printout({name: value for name, value in GOOD["ramp"].items()
                        if name != "trip_fall"})
GARBLED     = printout(GOOD["ramp"]).replace("trip_fall = 1.05", "trip_fall = 1.0x5")
NAN         = printout(GOOD["ramp"]).replace("trip_fall = 1.05", "trip_fall = nan")


@pytest.mark.parametrize("simulate, why", [
    (stand_in(code_at=SAMPLE_RAMP), "ngspice exit 1"),
    (stand_in(texts={SAMPLE_RAMP: MISSING}), "no value printed for trip_fall"),
    (stand_in(texts={SAMPLE_RAMP: GARBLED}), "trip_fall = '1.0x5' does not parse"),
    (stand_in(texts={SAMPLE_RAMP: NAN}), "trip_fall is nan, not a finite number"),
    (stand_in(texts={SAMPLE_RAMP: ""}), "no value printed for trip_rise"),
])
def test_run_without_a_value_fails_its_row(study, simulate, why):
    code, _, err, report = study(simulate)
    assert code == 1
    assert f"ff_cold_sample9, ramp at ramp=0.01: {why}" in err
    assert "por_prelayout: trip_fall_mc gave no value at ff_cold, sample 9" in err
    cells = table_row(report, "trip_fall_mc")
    assert cells[2:6] == ["failed", "failed", "ff_cold", "9"]
    assert cells[-1] == "failed"
    assert table_row(report, "trip_fall")[-1] == "met"
    assert "1 failed" in report


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
def test_iq_at_tt_on_the_schematic_marked_pre_layout_0_as_the_extracted_stand_in(tmp_path):
    # the schematic has no pre_layout flag, so the kit's default of 1 applies
    assert SCHEMATIC.is_file(), "run make netlists first"
    schematic = SCHEMATIC.read_text()
    marked = tmp_path / "por.spice"
    marked.write_text(prelayout.without_prelayout(schematic))
    netlist, changed = por_prelayout.prepared(marked)
    assert changed == len(re.findall(r"(?m)^X\S*\s.*\bsg13_hv_[np]mos\b", schematic))
    assert "pre_layout=0" not in netlist

    tt = por_prelayout.load_corners()["tt"]
    run = next(run for run in por_crossings.plan(list(ROWS.values()))
               if run.bench == "iq" and run.setting == (("vdd", 1.7),))
    turned = por_crossings.run_jobs([(tt, run)], tmp_path / "turned", netlist, 1)
    plain = por_crossings.run_jobs([(tt, run)], tmp_path / "plain", schematic, 1)
    assert isinstance(turned[("tt", run)], dict), turned
    assert isinstance(plain[("tt", run)], dict), plain
    assert 1.0 < plain[("tt", run)]["iq_na"] < 200.0
    assert turned[("tt", run)]["iq_na"] == pytest.approx(plain[("tt", run)]["iq_na"], rel=1e-8)
    assert "pre_layout=1" in (tmp_path / "turned" / "tt" / "iq_vdd_1.7" / "por.spice").read_text()
