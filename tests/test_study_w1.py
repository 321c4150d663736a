# ============================================================================
# test_study_w1.py    widths, frequency limit, tables and plot of the W1 study
# ============================================================================
import dataclasses
import math
import re
import xml.etree.ElementTree as ElementTree

import pytest

from rudrect import sizing
from rudrect.study import point
from rudrect.study import w1 as w1_study

LOW, SECOND, THIRD, TOP = w1_study.GRID


def record_w1():
    return sizing.load()["M1"]["w"]


def row(grid, bisection=None, limit=None, width=30.0, record=False):
    return w1_study.Row(width, 6, record, grid, bisection or {}, limit)


def falling(freq, start=80.0, slope=10.0):
    """PCE that falls by slope points per octave from start at 13.56 MHz."""
    return start - slope * math.log2(freq / LOW)


# ----------------------------------------------------------------------------
# Widths
# ----------------------------------------------------------------------------
def test_default_widths_run_from_half_the_record_to_90_um():
    assert w1_study.default_widths(27.63) == [13.815, 27.63, 45.0, 60.0, 75.0, 90.0]
    assert w1_study.default_widths(50.0) == [25.0, 45.0, 50.0, 60.0, 75.0, 90.0]


def test_default_widths_of_the_committed_record():
    record = record_w1()
    widths = w1_study.default_widths(record)
    assert widths[0] == record / 2 and record in widths and widths[-1] == max(record, 90.0)
    assert widths == sorted(set(widths))


def test_default_widths_list_a_width_once_where_the_record_meets_the_grid():
    assert w1_study.default_widths(90.0) == [45.0, 60.0, 75.0, 90.0]
    assert w1_study.default_widths(120.0) == [45.0, 60.0, 75.0, 90.0, 120.0]


@pytest.mark.parametrize("width", [0.0, -27.63, math.nan, math.inf, "27.63", None])
def test_default_widths_refuse_a_garbled_record_width(width):
    with pytest.raises(w1_study.StudyError):
        w1_study.default_widths(width)


@pytest.mark.parametrize("text, widths", [("45,13.815", [13.815, 45.0]),
                                          ("13.815,45", [13.815, 45.0]),
                                          ("60", [60.0])])
def test_widths_option_sorts_in_either_order(text, widths):
    assert w1_study.parse_widths(text) == widths


@pytest.mark.parametrize("text", ["", "45,", "45;60", "abc", "45,45", "0", "-30", "nan", "inf"])
def test_widths_option_refuses_a_garbled_list(text):
    with pytest.raises(w1_study.StudyError, match="--widths"):
        w1_study.parse_widths(text)


def test_record_width_gives_the_record_unchanged():
    record = sizing.load()
    assert w1_study.with_w1(record, record["M1"]["w"]) == record
    assert w1_study.with_w1(record, record["M1"]["w"]) is not record


def test_record_width_keeps_the_record_finger_count_off_the_five_um_rule():
    # 3 fingers of 9.21 um, where the 5 um rule would draw 6
    record = sizing.change(sizing.load(), ["M1.ng=3"])
    devices = w1_study.with_w1(record, record["M1"]["w"])
    assert devices["M1"]["ng"] == 3 and devices == record


def test_half_the_record_width_is_drawn_exactly():
    record = sizing.load()
    devices = w1_study.with_w1(record, record["M1"]["w"] / 2)
    assert devices["M1"]["w"] == pytest.approx(record["M1"]["w"] / 2, abs=1e-9)
    assert devices["M1"]["ng"] == round(record["M1"]["w"] / 2 / w1_study.FINGER)


def test_w1_record_keeps_fingers_near_five_um():
    devices = w1_study.with_w1(sizing.load(), 45.0)
    assert devices["M1"]["ng"] == 9
    assert devices["M1"]["w"] == pytest.approx(45.0)


@pytest.mark.parametrize("width", [0.0, -5.0, math.nan])
def test_with_w1_refuses_a_width_that_is_no_size(width):
    with pytest.raises(w1_study.StudyError):
        w1_study.with_w1(sizing.load(), width)


# ----------------------------------------------------------------------------
# Frequency limit
# ----------------------------------------------------------------------------
def test_frequency_limit_against_a_known_curve():
    # PCE meets 70 % at exactly 27.12 MHz, and the bisection stays within
    # 2.2 % below it
    grid = {freq: falling(freq) for freq in w1_study.GRID}
    grid[SECOND] = 69.99
    limit = w1_study.frequency_limit(grid, lambda freq: falling(freq) >= 70.0 - 1e-9 and
                                     freq <= SECOND * 0.999)
    assert LOW * 1.9 < limit < SECOND


def test_frequency_limit_edges():
    assert w1_study.frequency_limit({LOW: 69.9, SECOND: 60.0}, lambda f: False) is None
    assert w1_study.frequency_limit({LOW: 75.0, SECOND: 71.0}, lambda f: True) == SECOND
    with pytest.raises(w1_study.StudyError):
        w1_study.limit_between(2e6, 1e6, lambda f: True)


def test_lowest_grid_point_just_past_the_limit():
    assert w1_study.frequency_limit({LOW: 69.99, SECOND: 60.0}, lambda f: True) is None
    assert w1_study.frequency_limit({LOW: 70.00, SECOND: 60.0}, lambda f: False) == LOW


def test_grid_point_just_past_the_limit_starts_the_bisection():
    assert w1_study.frequency_limit({LOW: 75.0, SECOND: 70.00}, lambda f: False) == SECOND
    assert LOW < w1_study.frequency_limit({LOW: 75.0, SECOND: 69.99}, lambda f: True) < SECOND


def test_failed_run_above_the_limit_is_not_needed():
    grid = {LOW: 75.0, SECOND: 72.0, THIRD: 60.0, TOP: None}
    assert w1_study.frequency_limit(grid, lambda f: f < 40e6) < THIRD


def test_failed_run_that_decides_the_limit_fails():
    grid = {LOW: 75.0, SECOND: None, THIRD: 60.0, TOP: 50.0}
    with pytest.raises(w1_study.StudyError):
        w1_study.frequency_limit(grid, lambda f: True)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_frequency_limit_refuses_a_non_finite_grid_figure(value):
    grid = {LOW: 80, SECOND: value, THIRD: 60, TOP: 50}
    with pytest.raises(w1_study.StudyError, match="27.12 MHz"):
        w1_study.frequency_limit(grid, lambda freq: True)


def test_frequency_limit_refuses_a_non_finite_figure_above_the_limit():
    grid = {LOW: 80, SECOND: 60, THIRD: math.nan, TOP: 50}
    with pytest.raises(w1_study.StudyError, match="54.24 MHz"):
        w1_study.frequency_limit(grid, lambda freq: True)


def test_five_bisections_resolve_an_octave_to_2_2_percent():
    low = w1_study.limit_between(LOW, SECOND, lambda freq: False)
    high = w1_study.limit_between(LOW, SECOND, lambda freq: True)
    assert low == LOW
    assert high / LOW == pytest.approx(2 ** (31 / 32))
    assert 2 ** (1 / 2 ** w1_study.STEPS) == pytest.approx(1.022, abs=1e-3)


# ----------------------------------------------------------------------------
# Plot data
# ----------------------------------------------------------------------------
def swept(width=30.0, slope=10.0, missing=()):
    """Row of a made-up sweep, bisected as the study does it."""
    grid = {freq: None if freq in missing else falling(freq, slope=slope)
            for freq in w1_study.GRID}
    found = {}

    def passes(freq):
        found[freq] = falling(freq, slope=slope)
        return found[freq] >= w1_study.LIMIT

    limit = w1_study.frequency_limit(grid, passes)
    return row(grid, found, limit, width)


def test_curve_takes_grid_and_bisection_points_sorted_by_frequency():
    source = swept()
    curve, = w1_study.curves([source])
    assert len(curve.freqs) == 4 + w1_study.STEPS
    assert list(curve.freqs) == sorted(curve.freqs)
    assert list(curve.pces) == [falling(freq) for freq in curve.freqs]


@pytest.mark.parametrize("reverse", [False, True])
def test_curve_sorts_points_given_in_either_order(reverse):
    grid = {LOW: 75.0, SECOND: 69.0}
    bisection = {20e6: 70.5, 24e6: 69.5}
    if reverse:
        grid = dict(reversed(grid.items()))
        bisection = dict(reversed(bisection.items()))
    curve, = w1_study.curves([row(grid, bisection, 20e6)])
    assert curve.freqs == (LOW, 20e6, 24e6, SECOND)
    assert curve.pces == (75.0, 70.5, 69.5, 69.0)


def test_curve_marks_the_limit_where_it_is():
    source = swept(slope=12.0)
    curve, = w1_study.curves([source])
    assert LOW < curve.limit < SECOND
    assert curve.limit == source.limit
    assert curve.limit_pce == source.bisection[source.limit]
    assert curve.limit_pce >= w1_study.LIMIT


def test_curve_marks_a_limit_on_a_grid_point():
    # 70.00 % exactly at 27.12 MHz, and every bisection point above it fails
    source = swept(slope=10.0)
    curve, = w1_study.curves([source])
    assert curve.limit == SECOND and curve.limit_pce == pytest.approx(70.0)


def test_curve_without_a_limit_has_no_marker():
    curve, = w1_study.curves([row({LOW: 65.0, SECOND: 60.0})])
    assert curve.limit is None and curve.limit_pce is None


def test_curve_lists_the_grid_points_without_a_figure():
    curve, = w1_study.curves([swept(missing=(TOP,))])
    assert curve.missing == (TOP,) and TOP not in curve.freqs


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "70.0"])
def test_curve_refuses_a_figure_that_is_not_a_finite_number(value):
    with pytest.raises(w1_study.StudyError, match="20.00 MHz"):
        w1_study.curves([row({LOW: 75.0, SECOND: 60.0}, {20e6: value}, LOW)])


def test_limit_on_a_point_just_past_the_level():
    assert w1_study.curves([row({LOW: 75.0, SECOND: 60.0}, {20e6: 70.00}, 20e6)])
    with pytest.raises(w1_study.StudyError, match="crosses"):
        w1_study.curves([row({LOW: 75.0, SECOND: 60.0}, {20e6: 69.99}, 20e6)])


def test_point_above_the_limit_just_past_the_level():
    assert w1_study.curves([row({LOW: 75.0, SECOND: 60.0}, {20e6: 71.0, 22e6: 69.99}, 20e6)])
    with pytest.raises(w1_study.StudyError, match="crosses"):
        w1_study.curves([row({LOW: 75.0, SECOND: 60.0}, {20e6: 71.0, 22e6: 70.00}, 20e6)])


def test_no_limit_with_a_lowest_point_just_past_the_level():
    assert w1_study.curves([row({LOW: 69.99, SECOND: 60.0})])
    with pytest.raises(w1_study.StudyError, match="passes"):
        w1_study.curves([row({LOW: 70.00, SECOND: 60.0})])


def test_limit_that_is_no_point_of_its_curve_fails():
    with pytest.raises(w1_study.StudyError, match="no point"):
        w1_study.curves([row({LOW: 75.0, SECOND: 60.0}, {20e6: 71.0}, 21e6)])


def test_row_without_any_figure_fails():
    with pytest.raises(w1_study.StudyError, match="no figure"):
        w1_study.curves([row({LOW: None, SECOND: None})])


# ----------------------------------------------------------------------------
# Plot and tables
# ----------------------------------------------------------------------------
def tiny_sweep():
    return [swept(13.815, 8.0), dataclasses.replace(swept(27.63, 10.0), record=True),
            swept(90.0, 16.0, missing=(TOP,))]


def test_svg_parses_holds_no_date_and_is_written_the_same_twice(tmp_path):
    drawn = w1_study.curves(tiny_sweep())
    first, second = tmp_path / "first.svg", tmp_path / "second.svg"
    w1_study.write_svg(drawn, first, "python3 -m rudrect.study.w1 --svg x", "abc1234")
    w1_study.write_svg(drawn, second, "python3 -m rudrect.study.w1 --svg x", "abc1234")
    text = first.read_text()
    assert first.read_bytes() == second.read_bytes()
    assert ElementTree.fromstring(first.read_bytes()).tag.endswith("svg")
    assert "dc:date" not in text and not re.search(r"\d{4}-\d\d-\d\d|\d\d:\d\d:\d\d", text)
    assert "generated by python3 -m rudrect.study.w1 --svg x at commit abc1234" in text
    assert "rerun it, never edit" in text
    assert "27.63 um (record), limit" in text and "no figure at 108.48 MHz" in text
    assert len(first.read_bytes()) < 60_000


def test_w1_table_lists_each_width_with_its_limit():
    grid = {LOW: 78.1, SECOND: 72.9, THIRD: 62.1, TOP: None}
    text = w1_study.rst([row(grid, limit=33.7e6), row(grid, width=90.0)], "cmd", "abc1234")
    assert "generated by python3 -m rudrect.study.w1" in text
    assert "commit abc1234 by ``cmd``" in text
    assert "     - 33.7 MHz" in text and "     - below the grid" in text
    assert text.count("no figure") == 2 and text.count("   * - ") == 3


def test_w1_table_marks_the_record_width():
    grid = {LOW: 78.1, SECOND: 72.9, THIRD: 62.1, TOP: 50.0}
    text = w1_study.rst([row(grid, width=27.63, record=True), row(grid, width=45.0)],
                        "cmd", "abc1234")
    assert "   * - 27.63 um (record)" in text and "   * - 45 um\n" in text
    assert text.count("(record)") == 1


def test_csv_marks_the_record_and_a_failed_run():
    grid = {LOW: 78.1, SECOND: 72.9, THIRD: 62.1, TOP: None}
    lines = w1_study.csv_text([row(grid, limit=33.7e6, width=27.63, record=True),
                               row(grid, width=45.0)]).splitlines()
    assert lines[0] == "w1_um,fingers,record,pce_13.56,pce_27.12,pce_54.24,pce_108.48,limit_mhz"
    assert lines[1] == "27.63,6,1,78.100,72.900,62.100,failed,33.700"
    assert lines[2] == "45,6,0,78.100,72.900,62.100,failed,"


def test_points_list_every_grid_and_bisection_run():
    source = swept(missing=(TOP,))
    lines = w1_study.points_text([source]).splitlines()
    assert len(lines) == 1 + 4 + w1_study.STEPS
    assert sum(line.endswith(",bisection") for line in lines) == w1_study.STEPS
    assert lines[-1] == "30,6,108.4800,failed,grid"


# ----------------------------------------------------------------------------
# Sweep with a stand-in bench
# ----------------------------------------------------------------------------
def stand_in(monkeypatch, pce, seen=None):
    """point.run_many and point.run answering pce(width, freq), None to fail."""
    def figures(devices, freq):
        value = pce(devices["M1"]["w"], freq)
        if value is None:
            raise point.PointError(f"no figure at {freq:g}")
        return value if isinstance(value, dict) else {"pce": value}

    def run_many(jobs, folder, workers=4, bench="rect"):
        if seen is not None:
            seen.extend(job[0] for job in jobs)
        found = {}
        for label, devices, condition, freq in jobs:
            try:
                found[label] = figures(devices, freq)
            except point.PointError as error:
                found[label] = error
        return found

    def run(devices, condition, freq, folder, **options):
        return figures(devices, freq)

    monkeypatch.setattr(point, "run_many", run_many)
    monkeypatch.setattr(point, "run", run)
    monkeypatch.setattr(point, "commit", lambda: "abc1234")


def options(tmp_path, *extra):
    return ["--workers", "2", "--folder", str(tmp_path / "runs"),
            "--out", str(tmp_path / "w1.csv"), "--points", str(tmp_path / "points.csv"),
            *extra]


def test_sweep_runs_the_default_widths_and_writes_table_and_plot(monkeypatch, tmp_path):
    seen = []
    stand_in(monkeypatch, lambda width, freq: falling(freq, slope=width / 3), seen)
    code = w1_study.main(options(tmp_path, "--rst", str(tmp_path / "table.rst"),
                                 "--svg", str(tmp_path / "plot.svg")))
    assert code == 0
    widths = sorted({width for width, freq in seen})
    assert widths == w1_study.default_widths(record_w1())
    table = (tmp_path / "table.rst").read_text()
    assert f"   * - {record_w1():g} um (record)" in table
    assert table.count("(record)") == 1
    assert ElementTree.parse(tmp_path / "plot.svg").getroot().tag.endswith("svg")
    points = (tmp_path / "points.csv").read_text()
    assert points.count(",bisection") == len(widths) * w1_study.STEPS


def test_sweep_refuses_garbled_widths(monkeypatch, tmp_path, capsys):
    stand_in(monkeypatch, lambda width, freq: 80.0)
    assert w1_study.main(options(tmp_path, "--widths", "30,abc")) == 1
    assert "abc" in capsys.readouterr().err


def test_sweep_fails_where_a_failed_run_decides_the_limit(monkeypatch, tmp_path, capsys):
    stand_in(monkeypatch, lambda width, freq: None if freq == SECOND else falling(freq))
    assert w1_study.main(options(tmp_path, "--widths", "30")) == 1
    assert "W1 30 um: the run at 27.12 MHz failed" in capsys.readouterr().err
    assert not (tmp_path / "w1.csv").exists()


def test_sweep_fails_on_a_bisection_run_without_pce(monkeypatch, tmp_path, capsys):
    def pce(width, freq):
        return falling(freq) if freq in w1_study.GRID else {"vce": 85.0}
    stand_in(monkeypatch, pce)
    assert w1_study.main(options(tmp_path, "--widths", "30")) == 1
    assert "no pce" in capsys.readouterr().err


def test_sweep_fails_where_a_bisection_run_fails(monkeypatch, tmp_path, capsys):
    stand_in(monkeypatch, lambda width, freq: falling(freq) if freq in w1_study.GRID else None)
    assert w1_study.main(options(tmp_path, "--widths", "30")) == 1
    assert "W1 30 um: no figure at" in capsys.readouterr().err
