# ============================================================================
# test_study_extracted.py    last sizing stage on extracted candidate layouts
# ============================================================================
import json
import subprocess

import pytest

from rudrect import sizing
from rudrect.study import extracted, point, search

NETLIST = """* rectifier, extracted by Magic
.subckt rectifier IN OUT GND
X0 OUT GND cap_cmim l=74.48u w=74.48u
.ends
"""


def result(pce=78.0, vce=85.0, reverse=3.0):
    return {"pce": pce, "vce": vce, "reverse_pct": reverse}


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
def test_candidates_move_each_variable_both_ways():
    found = extracted.candidates(sizing.load(), 0.075, ["w4", "rb2"])
    assert list(found)[0] == "record" and len(found) == 5
    record = sizing.load()
    assert found["w4*1.075"]["M4"]["w"] > record["M4"]["w"] > found["w4*0.930"]["M4"]["w"]
    assert found["rb2*0.930"]["Rb2"]["ohms"] < record["Rb2"]["ohms"]


def test_candidate_that_lands_on_the_record_is_left_out():
    # a step far under the grid moves no variable
    assert list(extracted.candidates(sizing.load(), 1e-6, ["w3"])) == ["record"]


def test_unknown_variable_fails():
    with pytest.raises(extracted.StageError, match="no variable w9"):
        extracted.candidates(sizing.load(), 0.1, ["w9"])


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_choose_takes_the_greater_score_in_both_orders(order):
    values = {"a": (0.31, ("x", "y")), "b": (0.42, ("x", "y"))}
    assert extracted.choose({label: values[label] for label in order}) == "b"


def test_choose_keeps_the_record_on_a_tie():
    assert extracted.choose({"w1*1.075": (0.5, ()), "record": (0.5, ())}) == "record"


def test_choose_takes_a_candidate_just_above_the_record():
    assert extracted.choose({"record": (0.5, ()), "w1*1.075": (0.501, ())}) == "w1*1.075"


def test_choose_never_takes_a_failed_candidate():
    scores = {"record": (-3.0, ()), "w1*1.075": (float("-inf"), ("extract", "w1*1.075"))}
    assert extracted.choose(scores) == "record"


@pytest.mark.parametrize("scores, message", [
    ({}, "no candidate"),
    ({"record": (float("-inf"), ())}, "every candidate failed"),
])
def test_choose_without_a_scored_candidate_fails(scores, message):
    with pytest.raises(extracted.StageError, match=message):
        extracted.choose(scores)


def test_locked_margin_is_the_specification_s_without_the_search_point():
    found = {(name, freq): result(vce=82.3 if name == "ss_hot" else 86.0)
             for name in point.LOCKED for freq in (13.56e6, 27.12e6)}
    least, place = extracted.locked_least(found)
    assert least == pytest.approx(0.3) and place == ("vce_13m56", "ss_hot")


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------
def test_extracted_netlist_reads(tmp_path):
    path = tmp_path / "rectifier.spice"
    path.write_text(NETLIST)
    assert extracted.read_extracted(path) == NETLIST


@pytest.mark.parametrize("text, message", [
    (None, "wrote no netlist"),
    (NETLIST.replace("rectifier IN", "active_diode IN"), "no .subckt rectifier"),
    ("* garbled\n.subckt rectifier IN OUT GND\n.ends\n", "holds no device"),
])
def test_missing_or_garbled_extracted_netlist_fails(tmp_path, text, message):
    path = tmp_path / "rectifier.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(extracted.StageError, match=message):
        extracted.read_extracted(path)


def test_config_names_the_candidate_files(tmp_path):
    text = extracted.config_text(tmp_path / "layout_3")
    assert f'layout     = "{(tmp_path / "layout_3").as_posix()}/{{cell}}.gds"' in text
    assert 'include = "signoff/rectifier.limits.toml"' in text and 'parasitics = "rc"' in text


def fake_signoff(returncode, write):
    def run(command, **options):
        assert command[:2] == ["signoff", "extract"] and command[-1] == "rectifier"
        if write:
            extracted.EXTRACTED.parent.mkdir(parents=True, exist_ok=True)
            extracted.EXTRACTED.write_text(NETLIST)
        return subprocess.CompletedProcess(command, returncode, "", "lvs: 1 mismatch")
    return run


@pytest.fixture
def workdir(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_extract_returns_netlist_and_area(workdir):
    text, area = extracted.extract(sizing.load(), workdir / "c", run=fake_signoff(0, True))
    assert text == NETLIST
    assert 900 < area < 1200          # about the sign-off's 1016.8 um2 for the record
    assert (workdir / "c" / "rectifier.spice").read_text().startswith("* rectifier written")


def test_failed_extract_fails(workdir):
    with pytest.raises(extracted.StageError, match="exit 1: lvs: 1 mismatch"):
        extracted.extract(sizing.load(), workdir / "c", run=fake_signoff(1, True))


def test_stale_netlist_of_an_earlier_candidate_is_not_taken(workdir):
    extracted.EXTRACTED.parent.mkdir(parents=True)
    extracted.EXTRACTED.write_text(NETLIST)
    with pytest.raises(extracted.StageError, match="wrote no netlist"):
        extracted.extract(sizing.load(), workdir / "c", run=fake_signoff(0, False))


def test_missing_signoff_command_fails(workdir):
    def run(command, **options):
        raise FileNotFoundError("signoff")
    with pytest.raises(extracted.StageError, match="did not run"):
        extracted.extract(sizing.load(), workdir / "c", run=run)


# ----------------------------------------------------------------------------
# Stage with a stand-in extraction and bench
# ----------------------------------------------------------------------------
def stand_in(monkeypatch, failing=(), vce_of=None):
    """Extraction that names the candidate in its netlist, and a bench whose
    VCE at ss_hot follows vce_of(devices)."""
    def extract(devices, folder, run=None):
        label = folder.name
        if devices["M4"]["w"] in failing:
            raise extracted.StageError("signoff extract exit 1: lvs")
        return f"* {label}\n{NETLIST}", 1016.8

    def run_many(jobs, folder, workers=4, bench="rect"):
        found = {}
        for label, devices, condition, freq, netlist in jobs:
            assert netlist.startswith("* layout_")
            hot = condition.name == "ss_hot"
            found[label] = result(vce=vce_of(devices) if hot else 86.0)
        return found
    monkeypatch.setattr(extracted, "extract", extract)
    monkeypatch.setattr(point, "run_many", run_many)


def test_stage_keeps_the_best_candidate(monkeypatch, tmp_path):
    stand_in(monkeypatch, vce_of=lambda devices: 83.0 + devices["M4"]["w"] / 10)
    objective = search.Objective(tmp_path, 1)
    chosen, table = extracted.stage(sizing.load(), 0.075, ["w4"], objective, tmp_path,
                                    lambda text: None)
    assert chosen == "w4*1.075"
    assert table[chosen]["locked"] == pytest.approx(1.0 + table[chosen]["devices"]["M4"]["w"]
                                                    / 10)
    assert set(table[chosen]["figures"]) == {"tt 1.356e+07", "tt 2.712e+07",
                                             "ss_hot 1.356e+07", "ss_hot 2.712e+07",
                                             "ff_cold 1.356e+07", "ff_cold 2.712e+07"}


def test_stage_never_keeps_a_candidate_that_failed_extraction(monkeypatch, tmp_path):
    wider = extracted.candidates(sizing.load(), 0.075, ["w4"])["w4*1.075"]["M4"]["w"]
    stand_in(monkeypatch, failing=(wider,),
             vce_of=lambda devices: 83.0 + devices["M4"]["w"] / 10)
    chosen, table = extracted.stage(sizing.load(), 0.075, ["w4"],
                                    search.Objective(tmp_path, 1), tmp_path, lambda text: None)
    assert chosen == "record"
    assert table["w4*1.075"]["score"] == float("-inf") and "lvs" in table["w4*1.075"]["error"]


def test_stage_fails_when_the_record_does_not_extract(monkeypatch, tmp_path):
    stand_in(monkeypatch, failing=(sizing.load()["M4"]["w"],), vce_of=lambda devices: 85.0)
    with pytest.raises(extracted.StageError, match="chosen point does not extract"):
        extracted.stage(sizing.load(), 0.075, ["w4"], search.Objective(tmp_path, 1), tmp_path,
                        lambda text: None)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def stage_json(chosen="record"):
    entry = {"devices": sizing.load(), "score": -0.5, "where": ["vce_13m56", "ss_hot_1v8"],
             "area_um2": 1016.8, "locked": 1.9, "locked_where": ["reverse_13m56", "ff_cold"]}
    failed = dict(entry, score=float("-inf"), area_um2=None, locked=float("-inf"),
                  where=["extract", "w1*1.075"], locked_where=["extract", "w1*1.075"])
    return json.dumps({"command": "python3 -m rudrect.study.extracted --crossings",
                       "commit": "abc1234", "score": -0.5, "runs": 76, "chosen": chosen,
                       "devices": sizing.load(),
                       "candidates": {"record": entry, "w1*1.075": failed}})


def test_report_lists_every_candidate():
    text = extracted.report(stage_json())
    assert "kept 'record' at a least margin of -0.500 points" in text
    assert "   * - w1*1.075\n     - failed\n     - failed" in text
    assert "commit abc1234" in text


def test_report_without_the_kept_candidate_fails():
    with pytest.raises(extracted.StageError, match="no kept candidate"):
        extracted.report(stage_json(chosen="w5*1.075"))


def test_report_of_garbled_json_fails():
    with pytest.raises(json.JSONDecodeError):
        extracted.report("{not json")
