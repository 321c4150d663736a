# ============================================================================
# test_study.py    margins, worst picks and reports of the studies
# ============================================================================
import json
import math

import pytest

from rudrect import sizing
from rudrect.bench import rect
from rudrect.study import closure, crossings, point, search

CONDITIONS = [point.LOCKED["tt"], point.LOCKED["ss_hot"]]


def rated():
    """The record at the kit's rated lengths, where every search starts."""
    return search.with_rated_lengths(sizing.load())


def result(pce=78.0, vce=85.0, reverse=3.0):
    return {"pce": pce, "vce": vce, "reverse_pct": reverse}


def results(**changes):
    """Figures at tt and ss_hot, both frequencies, with some replaced."""
    found = {(condition.name, freq): result() for condition in CONDITIONS
             for freq in closure.FREQS}
    found.update(changes.get("replace", {}))
    return found


# ----------------------------------------------------------------------------
# Margins and the worst of them
# ----------------------------------------------------------------------------
def test_margin_senses():
    assert closure.margin(76.0, 75.0, "min") == pytest.approx(1.0)
    assert closure.margin(4.0, 5.0, "max") == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_picks_the_lesser_margin_in_both_orders(first, second):
    found = results(replace={(first, 13.56e6): result(vce=83.0),
                             (second, 13.56e6): result(vce=82.5)})
    least, place = closure.worst(closure.margins(found, CONDITIONS))
    assert least == pytest.approx(0.5)
    assert place == ("vce_13m56", second)


def test_point_just_past_a_limit_is_negative():
    found = results(replace={("ss_hot", 13.56e6): result(reverse=5.001)})
    least, place = closure.worst(closure.margins(found, CONDITIONS))
    assert least == pytest.approx(-0.001)
    assert place == ("reverse_13m56", "ss_hot")


def test_failed_run_is_the_worst_point():
    found = results(replace={("tt", 27.12e6): point.PointError("ngspice failed")})
    least, place = closure.worst(closure.margins(found, CONDITIONS))
    assert least == float("-inf")
    assert place == ("pce_27m12", "tt")


def test_run_missing_a_figure_is_the_worst_point():
    found = results(replace={("tt", 13.56e6): {"pce": 80.0}})
    assert closure.worst(closure.margins(found, CONDITIONS))[0] == float("-inf")


@pytest.mark.parametrize("text", ["pce = 77.1\nnonsense here", "pce = abc", ""])
def test_garbage_bench_output_fails(text):
    with pytest.raises(point.PointError):
        point.parse_output(text)


def test_bench_output_parses():
    assert point.parse_output("pce = 77.1\nvce = 8.5e1\n") == {"pce": 77.1, "vce": 85.0}


# ----------------------------------------------------------------------------
# Search steps
# ----------------------------------------------------------------------------
def test_moved_keeps_m1_fingers_near_five_um_and_on_grid():
    devices = search.moved(sizing.load(), "w1", 1.5)
    size = devices["M1"]
    assert 4.0 <= size["w"] / size["ng"] <= 6.0
    assert sizing.check_devices(devices) is devices


def test_moved_stays_inside_the_variable_range():
    devices = search.moved(sizing.load(), "rb2", 1e6)
    assert devices["Rb2"]["ohms"] == search.VARIABLES["rb2"][3]


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
def test_header_of_a_mismatch_sample():
    text = point.header_text(point.Condition("x", "fs", -40, "wcs", "bcs", 1.8, sample=6,
                                             params=(("rsh_rppd", 234),)), 13.56e6)
    assert "cornerMOShv.lib mos_fs_mismatch" in text
    assert "cornerRES.lib res_wcs_mismatch" in text
    assert ".option seed=6" in text
    assert ".temp -40" in text
    assert text.index("res_wcs") < text.index(".param rsh_rppd=234")


@pytest.mark.parametrize("change", [dict(process="nokit"), dict(res="typical"),
                                    dict(vdd=0.0), dict(sample=-1)])
def test_bad_condition_fails(change):
    condition = point.Condition("bad", **change)
    with pytest.raises(point.PointError):
        point.header_text(condition, 13.56e6)


def test_split_crossings_set_the_two_sheets_apart():
    found = {condition.name: dict(condition.params) for condition in crossings.CROSSINGS}
    assert found["fs_cold_split"] == {"rsh_rhigh": 1700, "rsh_rppd": 234}
    assert found["ss_hot_split"] == {"rsh_rhigh": 1020, "rsh_rppd": 286}


# ----------------------------------------------------------------------------
# Objective and search with a stand-in bench
# ----------------------------------------------------------------------------
def canned(table):
    """point.run_many stand-in: figures from table(label, devices, condition, freq)."""
    def run_many(jobs, folder, workers=4, bench="rect"):
        return {label: table(label, devices, condition, freq)
                for label, devices, condition, freq, *netlist in jobs}
    return run_many


@pytest.mark.parametrize("locked_vce, crossing_vce, expected", [
    (83.2, 82.6, 0.2),      # locked corners bind, less the point kept above the rows
    (85.0, 82.5, 0.2),      # a crossing binds, less the 0.3 point kept there
    (85.0, 82.29, -0.01),   # just past the crossings' margin
])
def test_objective_takes_locked_margin_less_one_point(monkeypatch, tmp_path, locked_vce,
                                                      crossing_vce, expected):
    def table(label, devices, condition, freq):
        locked = condition.name in point.LOCKED
        return result(pce=80.0, vce=locked_vce if locked else crossing_vce, reverse=1.0)
    monkeypatch.setattr(point, "run_many", canned(table))
    objective = search.Objective(tmp_path, 1, crossings=True)
    scores, _ = objective.evaluate({"a": sizing.load()})
    assert scores["a"][0] == pytest.approx(expected)


def test_neighbour_reruns_only_the_active_conditions(monkeypatch, tmp_path):
    ran = []

    def table(label, devices, condition, freq):
        ran.append((label, condition.name, freq))
        crossing = condition.name == "ss_hot_1v8"
        return result(pce=80.0, vce=82.5 if crossing else 86.0, reverse=1.0)
    monkeypatch.setattr(point, "run_many", canned(table))
    objective = search.Objective(tmp_path, 1, crossings=True)
    scores, results = objective.evaluate({"kept": sizing.load()}, full=("kept",))
    objective.follow(results["kept"])
    ran.clear()
    scores, _ = objective.evaluate({"near": sizing.load()})
    names = {name for _, name, _ in ran}
    assert "ss_hot_1v8" in names and "slow_cold" not in names
    # VCE is a 13.56 MHz row, so the crossing does not run at 27.12 MHz
    assert ("near", "ss_hot_1v8", 27.12e6) not in ran
    assert scores["near"][0] == pytest.approx(0.2)


def test_objective_counts_a_failed_crossing_run_as_worst(monkeypatch, tmp_path):
    def table(label, devices, condition, freq):
        if condition.name == "fs_cold_split" and freq == 27.12e6:
            return point.PointError("no settle")
        return result()
    monkeypatch.setattr(point, "run_many", canned(table))
    objective = search.Objective(tmp_path, 1, crossings=True)
    scores, _ = objective.evaluate({"a": sizing.load()})
    assert scores["a"] == (float("-inf"), ("pce_27m12", "fs_cold_split"))


@pytest.mark.parametrize("order", [1, -1])
def test_objective_runs_every_sample_at_the_three_worst_crossings(monkeypatch, tmp_path, order):
    # reverse charge falls from 4.5 % over four crossings, listed in either order
    worst = {"sf_hot": 4.5, "fs_cold": 4.4, "ss_hot_bcs": 4.3, "slow_cold": 4.2}
    names = list(worst)[::order]

    def table(label, devices, condition, freq):
        return result(reverse=worst.get(condition.name, 3.0))
    monkeypatch.setattr(point, "run_many", canned(table))
    objective = search.Objective(tmp_path, 1, crossings=True, samples=8)
    assert names
    _, results = objective.evaluate({"a": rated()})
    objective.follow(results["a"])
    assert objective.worst_crossings == ["sf_hot", "fs_cold", "ss_hot_bcs"]
    added = [condition for condition in objective.conditions() if condition.sample]
    assert len(added) == 3 * 8
    assert {(c.name, c.process, c.sample) for c in added} >= {("sf_hot_mc1", "sf", 1),
                                                              ("ss_hot_bcs_mc8", "ss", 8)}
    assert {(condition.name, freq) for condition in added
            for freq in closure.FREQS} <= objective.active


def test_objective_runs_each_condition_on_every_variant(monkeypatch, tmp_path):
    seen = []

    def table(label, devices, condition, freq):
        return result(vce=84.0 if condition.name.endswith("_pre") else 86.0)

    def run_many(jobs, folder, workers=4, bench="rect"):
        seen.extend((job[2].name, job[4]) for job in jobs)
        return canned(table)(jobs, folder, workers, bench)
    monkeypatch.setattr(point, "run_many", run_many)
    variants = {"": search.same, "_pre": lambda text: text + "* pre\n"}
    objective = search.Objective(tmp_path, 1, variants=variants)
    scores, _ = objective.evaluate({"a": rated()})
    assert scores["a"] == (pytest.approx(2.0), ("vce_13m56", "tt_pre"))
    assert all(text.endswith("* pre\n") == name.endswith("_pre") for name, text in seen)
    assert len(seen) == 3 * 2 * 2


def test_sizes_the_generators_refuse_score_worst(monkeypatch, tmp_path):
    monkeypatch.setattr(point, "run_many", canned(lambda *job: result()))
    refused = sizing.change(rated(), ["Rb5.model=rppd", "Rb5.ohms=2e6"])
    scores, _ = search.Objective(tmp_path, 1).evaluate({"a": refused, "b": rated()})
    assert scores["a"] == (float("-inf"), search.Objective.FAILED)
    assert scores["b"][0] > 0


@pytest.mark.parametrize("role, length, short", [("M1", 0.45, True), ("M1", 0.5, False),
                                                 ("M4", 0.55, True), ("M4", 0.6, False),
                                                 ("M2", 0.45, False)])
def test_rated_length_just_below_and_at_the_rating(role, length, short):
    devices = sizing.change(rated(), [f"{role}.l={length}"])
    assert (role in search.unrated(devices)) == short


def test_neighbours_never_go_below_a_rated_length():
    found = search.neighbours(rated(), 0.2, discrete=True)
    assert found and not [label for label, devices in found.items() if search.unrated(devices)]
    assert "l2=0" not in found or found["l2=0"]["M2"]["l"] == 0.45


def test_search_refuses_an_unrated_start(tmp_path):
    with pytest.raises(search.SearchError, match="M1"):
        search.search(sizing.change(rated(), ["M1.l=0.45"]), search.Objective(tmp_path, 1),
                      rounds=1, step=0.2, limit=100000, log=lambda text: None)


def test_search_keeps_the_better_neighbour(monkeypatch, tmp_path):
    # margin grows with W1 up to 30 um and falls beyond it
    def table(label, devices, condition, freq):
        return result(pce=80.0, vce=85.0 - abs(devices["M1"]["w"] - 30.0) / 10, reverse=1.0)
    monkeypatch.setattr(point, "run_many", canned(table))
    objective = search.Objective(tmp_path, 1)
    start = sizing.change(rated(), ["M1.w=20", "M1.ng=4"])
    best, score, runs = search.search(start, objective, rounds=3, step=0.2, limit=10000,
                                      log=lambda text: None)
    assert best["M1"]["w"] > 20
    assert score > 2.0


def test_report_lists_every_point():
    log = ["worst mismatch sample 6 (ff_cold, reverse_13m56_mc, margin +0.93)",
           "round 0 kept         -0.787 at ('vce_13m56', 'ss_hot_1v8')",
           "round 1 w5*1.150     -0.726 at ('vce_13m56', 'ss_hot_1v8')",
           "round 1 rb5k=1       -inf at ('pce_27m12', 'slow_cold_1v8')",
           "round 1 moves to w5*1.150 at -0.726"]
    text = json.dumps({"command": "c", "commit": "abc", "score": -0.726, "runs": 10,
                       "devices": sizing.load(), "log": log})
    written = search.report([("Full search", text)])
    assert written.count("   * - ") == 4
    assert "-0.726" in written and "-inf" in written


def test_report_of_an_empty_log_fails():
    text = json.dumps({"score": 0, "runs": 0, "devices": sizing.load(), "log": ["start"]})
    with pytest.raises(ValueError):
        search.report([("Empty", text)])


def test_sizes_the_generators_refuse_are_a_failed_point(tmp_path):
    # Rb5 of 2 MOhm in rppd is past the serpentine's 100 bends
    devices = sizing.change(sizing.load(), ["Rb5.model=rppd", "Rb5.ohms=2e6"])
    with pytest.raises(point.PointError, match="refuse"):
        point.run(devices, point.LOCKED["tt"], 13.56e6, tmp_path / "run")


# ----------------------------------------------------------------------------
# Crossings on an extracted netlist
# ----------------------------------------------------------------------------
def test_crossing_jobs_carry_the_extracted_netlist_and_every_sample():
    found = crossings.jobs(sizing.load(), 8, "* extracted\n")
    assert len(found) == len(crossings.CROSSINGS) * 2 * 9
    assert all(job[4] == "* extracted\n" for job in found)
    assert {job[2].sample for job in found} == set(range(9))
    assert all(len(job) == 4 for job in crossings.jobs(sizing.load(), 3))


def test_crossings_report_names_the_netlist():
    least = {column[0]: (0.5, "slow_cold", 2) for column in crossings.COLUMNS if column[3]}
    texts = {kind: crossings.rst([], least, 8, "cmd", "abc1234", kind)
             for kind in crossings.NETLISTS}
    assert "crossings study, extracted" in texts["extracted"]
    assert "sign-off run wrote" in texts["extracted"] and "schematic" not in texts["extracted"]
    assert "pre_layout=1" in texts["prelayout"]
    assert "the schematic of the active diode" in texts["schematic"]
    assert "each of the 8 mismatch samples" in texts["schematic"]


VCE = crossings.COLUMNS[1]
REVERSE_27 = crossings.COLUMNS[4]


def crossing_results(values, column=VCE, name="ss_hot_1v8"):
    header, freq, figure, *_ = column
    return {(name, sample, freq): {figure: value} for sample, value in values.items()}


@pytest.mark.parametrize("values, expected", [
    ({1: 82.1, 2: 81.81, 3: 81.97}, (81.81, 2)),
    ({1: 81.81, 2: 82.1, 3: 81.97}, (81.81, 1)),
    ({1: 82.1, 2: 81.97, 3: 81.81}, (81.81, 3)),
])
def test_worst_sample_of_a_crossing_in_any_order(values, expected):
    found = crossings.worst_over_samples(crossing_results(values), "ss_hot_1v8", 3, VCE)
    assert found == (pytest.approx(expected[0]), expected[1])


@pytest.mark.parametrize("values, expected", [({1: 4.1, 2: 4.7}, (4.7, 2)),
                                              ({1: 4.7, 2: 4.1}, (4.7, 1))])
def test_worst_sample_of_a_stretch_column_is_the_greatest(values, expected):
    found = crossings.worst_over_samples(crossing_results(values, REVERSE_27),
                                         "ss_hot_1v8", 2, REVERSE_27)
    assert found == (pytest.approx(expected[0]), expected[1])


def test_failed_sample_is_the_worst_of_a_crossing():
    results = crossing_results({1: 82.5, 3: 82.4})
    results[("ss_hot_1v8", 2, 13.56e6)] = point.PointError("no settle")
    assert crossings.worst_over_samples(results, "ss_hot_1v8", 3, VCE) == (None, 2)
    assert crossings.cell(None, VCE, 2) == "failed (sample 2)"


def test_cell_marks_a_figure_just_past_its_limit():
    assert crossings.cell(81.99, VCE, 6) == "81.99 (s6) missed"
    assert crossings.cell(82.01, VCE) == "82.01"
    assert crossings.cell(9.0, REVERSE_27) == "9.00"


def test_least_margins_take_every_crossing_and_sample():
    results = {}
    for condition in crossings.CROSSINGS:
        for sample in range(3):
            for freq in closure.FREQS:
                results[(condition.name, sample, freq)] = result(pce=80.0, vce=85.0,
                                                                 reverse=1.0)
    results[("sf_hot_1v8", 2, 13.56e6)] = result(pce=80.0, vce=81.94, reverse=1.0)
    results[("fs_cold_split", 0, 13.56e6)] = result(pce=80.0, vce=85.0, reverse=4.9)
    least = crossings.least_margins(results, 2)
    assert least["vce 13.56"] == (pytest.approx(-0.06), "sf_hot_1v8", 2)
    assert least["reverse 13.56"] == (pytest.approx(0.1), "fs_cold_split", 0)
    assert "reverse 27.12" not in least


def test_least_margin_of_a_failed_run_is_the_worst():
    least = crossings.least_margins({}, 1)
    assert least["pce 13.56"][0] == float("-inf")


def test_crossings_prelayout_needs_a_netlist(capsys):
    assert crossings.main(["--prelayout"]) == 1
    assert "needs an extracted --netlist" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Non-finite and unparsed figures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    ("pce = nan\nvce = 80", "figure pce is nan"),
    ("pce = 78\nvce = inf", "figure vce is inf"),
    ("pce = -inf", "figure pce is -inf"),
    ("pce = 78\nvce = garbage", "figure vce = 'garbage' does not parse"),
    ("pce 78", "does not parse"),
    ("", "no figure"),
])
def test_bench_output_that_is_not_a_finite_figure_fails(text, message):
    with pytest.raises(point.PointError, match=message) as caught:
        point.parse_output(text, "job_3/output.txt")
    assert "job_3/output.txt" in str(caught.value)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("first", [True, False])
def test_non_finite_figure_stops_the_margins_in_either_place(value, first):
    place = ("tt", 13.56e6) if first else ("ss_hot", 13.56e6)
    found = results(replace={place: result(pce=value)})
    with pytest.raises(closure.PlanError, match="pce = .* not a finite number"):
        closure.margins(found, CONDITIONS)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_margin_is_never_skipped_by_the_worst_pick(value):
    for table in ({("a", "tt"): value, ("b", "tt"): 1.0}, {("b", "tt"): 1.0, ("a", "tt"): value}):
        with pytest.raises(closure.PlanError, match="not a finite number"):
            closure.worst(table)


def test_objective_stops_on_a_nan_figure(monkeypatch, tmp_path):
    def table(label, devices, condition, freq):
        nan = condition.name == "ss_hot" and freq == 13.56e6
        return result(pce=math.nan if nan else 80.0)
    monkeypatch.setattr(point, "run_many", canned(table))
    objective = search.Objective(tmp_path, 1, crossings=True)
    with pytest.raises(closure.PlanError, match="ss_hot"):
        objective.evaluate({"a": sizing.load()})


# ----------------------------------------------------------------------------
# A search that scores nothing fails
# ----------------------------------------------------------------------------
def failing_bench(label, devices, condition, freq):
    return point.PointError("ngspice failed")


def test_search_whose_every_run_fails_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(point, "run_many", canned(failing_bench))
    with pytest.raises(search.SearchError, match="no scored point"):
        search.search(rated(), search.Objective(tmp_path, 1), rounds=1, step=0.2,
                      limit=10000, log=lambda text: None)


def test_search_command_whose_every_run_fails_exits_1(monkeypatch, tmp_path):
    monkeypatch.setattr(point, "run_many", canned(failing_bench))
    out = tmp_path / "search.json"
    assert search.main(["--rounds", "1", "--folder", str(tmp_path / "runs"),
                        "--out", str(out)]) == 1
    assert not out.exists()


def test_limit_too_small_for_round_0_fails_with_a_message(monkeypatch, tmp_path):
    monkeypatch.setattr(point, "run_many", canned(lambda *job: result()))
    objective = search.Objective(tmp_path, 1)
    per_point = len(objective.conditions()) * len(closure.FREQS)
    with pytest.raises(search.SearchError, match="no room for round 0"):
        search.search(rated(), objective, rounds=1, step=0.2, limit=3 * per_point - 1,
                      log=lambda text: None)
    best, score, runs = search.search(rated(), search.Objective(tmp_path, 1), rounds=0,
                                      step=0.2, limit=3 * per_point, log=lambda text: None)
    assert runs == per_point


@pytest.mark.parametrize("extra", [0, 1, 16, 17, 18, 40])
def test_search_never_passes_its_limit(monkeypatch, tmp_path, extra):
    # margin grows with W1 without bound, so every round moves and the last
    # move is checked in full
    def table(label, devices, condition, freq):
        return result(pce=80.0, vce=80.0 + devices["M1"]["w"] / 10, reverse=1.0)
    monkeypatch.setattr(point, "run_many", canned(table))
    objective = search.Objective(tmp_path, 1)
    per_point = len(objective.conditions()) * len(closure.FREQS)
    limit = (3 + extra) * per_point
    lines = []
    best, score, runs = search.search(rated(), objective, rounds=8, step=0.1,
                                      limit=limit, log=lines.append)
    assert runs <= limit
    assert math.isfinite(score)
    moves = [line for line in lines if " moves to " in line]
    assert bool(moves) == any(line.startswith("check ") for line in lines)


def search_json(tmp_path, score):
    path = tmp_path / "search.json"
    path.write_text(json.dumps({"command": "c", "commit": "abc", "score": score, "runs": 10,
                                "devices": sizing.load(), "log": []}))
    return path


@pytest.mark.parametrize("score", [float("-inf"), float("nan"), "high", None])
def test_record_is_not_written_from_a_search_without_a_finite_score(tmp_path, score):
    path = search_json(tmp_path, score)
    record = tmp_path / "record.json"
    assert sizing.main(["--from-search", str(path), "--record", str(record)]) == 1
    assert not record.exists()


def test_record_is_written_from_a_finished_search(tmp_path):
    record = tmp_path / "record.json"
    assert sizing.main(["--from-search", str(search_json(tmp_path, 0.25)),
                        "--record", str(record)]) == 0
    assert json.loads(record.read_text())["devices"] == sizing.load()


@pytest.mark.parametrize("text", ["", "{", "[]", '{"score": 1}'])
def test_garbled_or_missing_search_result_fails(tmp_path, text):
    path = tmp_path / "search.json"
    path.write_text(text)
    with pytest.raises(sizing.RecordError):
        sizing.read_search(path)
    with pytest.raises(sizing.RecordError, match="no search result"):
        sizing.read_search(tmp_path / "none.json")


def test_sizing_depends_on_no_study():
    import ast
    import pathlib
    tree = ast.parse(pathlib.Path(sizing.__file__).read_text())
    names = [node.module or "" for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)]
    names += [alias.name for node in ast.walk(tree) if isinstance(node, ast.Import)
              for alias in node.names]
    assert not [name for name in names if "study" in name]


# ----------------------------------------------------------------------------
# Neighbours scored on the margins of their own kept point
# ----------------------------------------------------------------------------
def test_neighbours_are_scored_on_the_margins_of_the_point_they_surround(monkeypatch,
                                                                          tmp_path):
    # VCE at the crossings follows W2 and at ss_hot follows W3, so the kept
    # point's margins and active set change with every move
    def table(label, devices, condition, freq):
        w2, w3 = devices["M2"]["w"], devices["M3"]["w"]
        vce = 84.0 - abs(w2 - 2.0) if condition.name not in point.LOCKED else \
            85.5 + w3 / 10 if condition.name == "ss_hot" else 88.0
        return result(pce=80.0, vce=vce, reverse=1.0)
    calls = []
    bench = canned(table)

    def run_many(jobs, folder, workers=4, bench_name="rect"):
        labels = {job[0][0] for job in jobs}
        # a W3 neighbour holds its centre's W2
        centre = {job[1]["M2"]["w"] for job in jobs if job[0][0].startswith("w3*")}
        calls.append((labels, centre, dict(objective.kept_margins)))
        return bench(jobs, folder, workers)
    monkeypatch.setattr(point, "run_many", run_many)
    objective = search.Objective(tmp_path, 1, crossings=True)
    start = sizing.change(rated(), ["M2.w=3.5"])
    best, score, runs = search.search(start, objective, rounds=3, step=0.2, limit=100000,
                                      log=lambda text: None)
    assert best["M2"]["w"] < 3.5
    scored = [call for call in calls if call[0] != {"kept"}]
    assert len(scored) == 3
    for labels, centre, margins in scored:
        assert "kept" not in labels and len(centre) == 1
        # margins in use are those of the centre's own full run
        devices = sizing.change(start, [f"M2.w={centre.pop()}"])
        expected = objective.margins(
            {(condition.name, freq): table("kept", devices, condition, freq)
             for condition in objective.conditions() for freq in closure.FREQS},
            objective.conditions())
        assert margins == pytest.approx(expected)


def peaked(role, best_value, slope=1.0):
    def table(label, devices, condition, freq):
        return result(pce=80.0, vce=86.0 - slope * abs(devices[role]["w"] - best_value),
                      reverse=1.0)
    return table


@pytest.mark.parametrize("target, direction", [(5.0, 1), (2.0, -1)])
def test_search_moves_to_the_better_neighbour_above_or_below(monkeypatch, tmp_path, target,
                                                               direction):
    start = rated()
    monkeypatch.setattr(point, "run_many", canned(peaked("M2", target)))
    best, score, runs = search.search(start, search.Objective(tmp_path, 1), rounds=1,
                                      step=0.2, limit=100000, log=lambda text: None)
    assert (best["M2"]["w"] - start["M2"]["w"]) * direction > 0


@pytest.mark.parametrize("stronger", ["M2", "M3"])
def test_search_picks_the_greater_of_two_unequal_improvements(monkeypatch, tmp_path, stronger):
    start = rated()
    weaker = "M3" if stronger == "M2" else "M2"

    def table(label, devices, condition, freq):
        gain = (3.0 * (devices[stronger]["w"] / start[stronger]["w"] - 1)
                + 1.0 * (devices[weaker]["w"] / start[weaker]["w"] - 1))
        return result(pce=80.0, vce=84.0 + min(gain, 3.0), reverse=1.0)
    monkeypatch.setattr(point, "run_many", canned(table))
    best, score, runs = search.search(start, search.Objective(tmp_path, 1), rounds=1,
                                      step=0.2, limit=100000, log=lambda text: None)
    assert best[stronger]["w"] > start[stronger]["w"]
    assert best[weaker]["w"] == start[weaker]["w"]


def test_samples_far_from_the_least_margin_leave_the_active_set(monkeypatch, tmp_path):
    # only VCE at 13.56 MHz lies near the least margin, so once the samples
    # have run, a neighbour runs them at 13.56 MHz alone
    def table(label, devices, condition, freq):
        return result(pce=80.0, vce=82.5 if condition.name.startswith("ss_hot_1v8") else 86.0,
                      reverse=1.0)
    monkeypatch.setattr(point, "run_many", canned(table))
    objective = search.Objective(tmp_path, 1, crossings=True, samples=2)
    for _ in range(2):
        _, results = objective.evaluate({"kept": rated()}, full=("kept",))
        objective.follow(results["kept"])
    assert ("ss_hot_1v8_mc2", 13.56e6) in objective.active
    assert ("ss_hot_1v8_mc2", 27.12e6) not in objective.active


def test_report_numbers_its_appendix_and_names_its_file():
    log = ["round 0 kept         -3.883 at ('vce_13m56', 'ss_hot_1v8_mc4')"]
    text = json.dumps({"command": "c", "commit": "abc", "score": -3.883, "runs": 84,
                       "devices": rated(), "log": log})
    written = search.report([("First", text), ("Second", text)], "points_b.rst", "B")
    assert ".. points_b.rst    every point" in written
    assert "B.1 First" in written and "B.2 Second" in written and "A.1" not in written


def test_crossings_report_names_the_bench_settling():
    # 0.1 mV of OUT over 1.8 V is 0.006 point of VCE; an earlier text said 1 mV
    least = {column[0]: (0.5, "slow_cold", 2) for column in crossings.COLUMNS if column[3]}
    text = crossings.rst([], least, 8, "cmd", "abc1234", "schematic")
    assert f"settles OUT to {rect.SETTLED * 1e3:g} mV, about 0.006 point" in text
