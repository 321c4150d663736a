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
X1 OUT G1 IN OUT sg13_hv_pmos w=24.025u l=0.5u pre_layout=0
.ends
"""
RATED = search.with_rated_lengths(sizing.load())


def result(pce=78.0, vce=85.0, reverse=3.0):
    return {"pce": pce, "vce": vce, "reverse_pct": reverse}


@pytest.mark.parametrize("signed, prelaid, place", [
    (82.3, 82.6, ("vce_13m56", "ss_hot")),
    (82.6, 82.3, ("vce_13m56", "ss_hot_pre")),
])
def test_locked_margin_is_the_specification_s_on_both_netlists(tmp_path, signed, prelaid,
                                                               place):
    objective = extracted.ExtractedObjective(tmp_path, 1, crossings=True, log=lambda t: None)
    found = {}
    for name in point.LOCKED:
        for suffix, vce in (("", signed), ("_pre", prelaid)):
            for freq in (13.56e6, 27.12e6):
                found[(name + suffix, freq)] = result(vce=vce if name == "ss_hot" else 86.0)
    least, where = extracted.locked_least(objective, found)
    assert least == pytest.approx(0.3) and where == place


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
# Search on extracted netlists, with a stand-in extraction and bench
# ----------------------------------------------------------------------------
def stand_in(monkeypatch, vce_of, failing=()):
    """Extraction that names the layout in its netlist, and a bench whose VCE
    at ss_hot follows vce_of(devices); returns the list of extracted sizes."""
    extracted_sizes = []

    def extract_one(devices, folder):
        extracted_sizes.append(json.dumps(devices, sort_keys=True))
        if devices["M4"]["w"] in failing:
            raise extracted.StageError("signoff extract exit 1: lvs")
        return f"* {folder.name}\n{NETLIST}", 1016.8

    def run_many(jobs, folder, workers=4, bench="rect"):
        found = {}
        for label, devices, condition, freq, netlist in jobs:
            assert netlist.startswith("* layout_")
            hot = condition.name == "ss_hot"
            found[label] = result(vce=vce_of(devices) if hot else 86.0)
        return found
    monkeypatch.setattr(point, "run_many", run_many)
    return extract_one, extracted_sizes


def objective(tmp_path, extract_one):
    return extracted.ExtractedObjective(tmp_path, 1, log=lambda text: None,
                                        extract_one=extract_one)


def test_search_on_extracted_layouts_keeps_the_better_candidate(monkeypatch, tmp_path):
    # VCE grows with M4 up to 3 um and falls beyond it
    extract_one, sizes = stand_in(monkeypatch,
                                  lambda devices: 83.5 - abs(devices["M4"]["w"] - 3.0))
    found = objective(tmp_path, extract_one)
    best, score, runs = search.search(RATED, found, rounds=2, step=0.2, limit=10000,
                                      log=lambda text: None)
    assert best["M4"]["w"] > RATED["M4"]["w"]
    # every size is extracted once, though the kept point runs in every round
    assert len(sizes) == len(set(sizes)) == len(found.cache)


def test_candidate_that_fails_extraction_scores_worst_and_is_not_kept(monkeypatch, tmp_path):
    wider = search.moved(RATED, "w4", 1.2)["M4"]["w"]
    extract_one, _ = stand_in(monkeypatch, lambda devices: 83.0 + devices["M4"]["w"],
                              failing=(wider,))
    found = objective(tmp_path, extract_one)
    scores, _ = found.evaluate({"kept": RATED, "w4*1.200": search.moved(RATED, "w4", 1.2)})
    assert scores["w4*1.200"] == (float("-inf"), extracted.FAILED)
    assert scores["kept"][0] > 0


def test_kept_point_that_fails_extraction_stops_the_search(monkeypatch, tmp_path):
    extract_one, _ = stand_in(monkeypatch, lambda devices: 85.0,
                              failing=(sizing.load()["M4"]["w"],))
    with pytest.raises(extracted.StageError, match="kept point does not extract"):
        search.search(RATED, objective(tmp_path, extract_one), rounds=1, step=0.2,
                      limit=10000, log=lambda text: None)


def test_failed_candidate_is_listed_in_the_search_report():
    log = ["round 1 kept         +0.500 at ('vce_13m56', 'ss_hot')",
           f"round 1 w4*1.200     -inf at {extracted.FAILED}"]
    rows = search.report_rows(log)
    assert rows[1] == (1, "w4*1.200", float("-inf"), "extract", "failed")


def test_stage_writes_the_full_score_of_the_point_it_keeps(monkeypatch, tmp_path):
    # VCE at ss_hot grows with M4 without bound, so the last round moves, and
    # the written score must be that point's own full run
    extract_one, _ = stand_in(monkeypatch, lambda devices: 80.0 + devices["M4"]["w"])
    monkeypatch.setattr(extracted, "extract", extract_one)
    out = tmp_path / "stage.json"
    assert extracted.main(["--rounds", "1", "--step", "0.2", "--workers", "1",
                           "--folder", str(tmp_path / "runs"), "--out", str(out)]) == 0
    found = json.loads(out.read_text())
    moved = search.moved(RATED, "w4", 1.2)
    assert found["devices"]["M4"]["w"] == moved["M4"]["w"]
    expected = min(80.0 + moved["M4"]["w"] - 82.0, 2.0)      # VCE at ss_hot or reverse
    assert found["score"] == pytest.approx(expected)


def test_stage_whose_every_run_fails_exits_1_and_writes_nothing(monkeypatch, tmp_path):
    extract_one, _ = stand_in(monkeypatch, lambda devices: 85.0)
    monkeypatch.setattr(extracted, "extract", extract_one)
    monkeypatch.setattr(point, "run_many", lambda jobs, folder, workers=4, bench="rect": {
        job[0]: point.PointError("ngspice failed") for job in jobs})
    out = tmp_path / "stage.json"
    assert extracted.main(["--rounds", "1", "--workers", "1", "--folder",
                           str(tmp_path / "runs"), "--out", str(out)]) == 1
    assert not out.exists()


def test_stage_with_a_limit_too_small_for_round_0_exits_1(monkeypatch, tmp_path, capsys):
    extract_one, _ = stand_in(monkeypatch, lambda devices: 85.0)
    monkeypatch.setattr(extracted, "extract", extract_one)
    assert extracted.main(["--limit", "5", "--workers", "1", "--folder",
                           str(tmp_path / "runs"), "--out", str(tmp_path / "x.json")]) == 1
    assert "no room for round 0" in capsys.readouterr().err
