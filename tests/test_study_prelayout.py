# ============================================================================
# test_study_prelayout.py    extracted netlist with pre-layout device caps
# ============================================================================
import pytest

from rudrect import sizing
from rudrect.study import point, prelayout

EXTRACTED = """* rectifier, extracted by Magic
* pre_layout=0 in a comment stays
.subckt rectifier IN OUT GND
X1 a g b OUT sg13_hv_pmos ad=1p pd=7u as=1p ps=7u w=3.265u l=0.45u pre_layout=0
X8 c IN g GND sg13_hv_nmos ad=0.7p pd=5u as=0.7p ps=5u w=2.24u l=0.45u pre_layout=0
X5 s GND GND rppd l=19.518u w=0.5u b=14 ps=0.18u postsim=1
.ends
"""


def test_prelayout_set_on_every_transistor_and_nothing_else():
    text, changed = prelayout.with_prelayout(EXTRACTED)
    assert changed == 2
    assert text.count("pre_layout=1") == 2
    assert "* pre_layout=0 in a comment stays" in text
    assert "postsim=1" in text and "w=3.265u l=0.45u pre_layout=1" in text


@pytest.mark.parametrize("text", [
    EXTRACTED.replace("pre_layout=0", "pre_layout=1"),
    "* garbled\n",
    "",
])
def test_netlist_without_a_post_layout_transistor_fails(text):
    with pytest.raises(prelayout.PrelayoutError, match="no transistor"):
        prelayout.with_prelayout(text)


def test_schematic_marked_post_layout():
    text = prelayout.without_prelayout(point.netlist_text(sizing.load()))
    assert text.count("pre_layout=0") == 5       # M1 to M5
    assert "rppd" in text and "rppd w=0.5u" in text and "b=14 pre_layout" not in text


def test_places_cover_every_binding_row_and_sample():
    found = prelayout.places()
    assert len(found) == 4 * 3 + 2 * 2 * 8
    assert ("reverse_13m56_mc", "ff_cold", 8, 13.56e6) in found
    assert ("pce_27m12", "ss_hot", 0, 27.12e6) in found


def test_jobs_share_a_run_between_rows_at_one_condition():
    jobs = prelayout.jobs({"signed": "a", "pre": "b"})
    # 3 corners x 2 freqs + 2 corners x 8 samples, for each variant
    assert len(jobs) == 2 * (6 + 16)
    sample = next(job for job in jobs if job[0] == ("pre", "ff_cold", 3, 13.56e6))
    assert sample[2].sample == 3 and sample[2].process == "ff" and sample[4] == "b"


@pytest.mark.parametrize("first, second", [(4.2, 3.1), (3.1, 4.2)])
def test_least_takes_the_worse_sample_in_both_orders(first, second):
    values = {("reverse_13m56_mc", "ff_cold", 1): first,
              ("reverse_13m56_mc", "ff_cold", 2): second,
              ("pce_13m56", "tt", 0): 80.0}
    margin, place = prelayout.least(values)
    assert margin == pytest.approx(0.8)
    assert place == ("reverse_13m56_mc", "ff_cold", 1 if first > second else 2)


def test_least_of_a_value_just_past_the_limit_is_negative():
    assert prelayout.least({("vce_13m56", "ss_hot", 0): 81.99})[0] == pytest.approx(-0.01)


def test_least_of_a_failed_run_is_the_worst():
    margin, place = prelayout.least({("pce_13m56", "tt", 0): 80.0,
                                     ("vce_13m56", "ss_hot", 0): None})
    assert margin == float("-inf") and place == ("vce_13m56", "ss_hot", 0)


def test_values_of_a_failed_run_are_missing():
    found = {("pre", "tt", 0, 13.56e6): point.PointError("no settle")}
    values = prelayout.values_of(found, "pre")
    assert values[("pce_13m56", "tt", 0)] is None


def test_superposition_against_a_hand_sum():
    # 77.88 % schematic, 78.93 % with pre_layout=0, 78.32 % extracted
    assert prelayout.superposition(77.88, 78.93, 78.32) == pytest.approx(77.27)


def test_missing_netlist_fails(tmp_path, capsys):
    assert prelayout.main(["--netlist", str(tmp_path / "none.spice")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_report_heading_is_underlined_in_full():
    values = {("pce_13m56", "tt", 0): 78.3}
    check = {"schematic": 77.85, "schematic_post": 78.88, "extracted_post": 78.27,
             "extracted_pre": 77.16}
    lines = prelayout.rst(values, values, values, 9, check, "cmd",
                          "abc1234").splitlines()
    at = lines.index(prelayout.TITLE)
    assert lines[at + 1] == "-" * len(prelayout.TITLE)


def test_mismatch_rows_take_their_locked_rows_bounds():
    assert prelayout.bound_of("reverse_13m56_mc") == ("reverse_pct", 5.0, "max")
    assert prelayout.bound_of("pce_13m56_mc") == ("pce", 75.0, "min")
    assert prelayout.bound_of("vce_13m56") == ("vce", 82.0, "min")


def test_a_failed_bench_run_fails_the_study(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "rectifier.spice"
    netlist.write_text(EXTRACTED)

    def run_many(jobs, folder, workers=4, bench="rect"):
        found = {}
        for label, devices, condition, freq, *rest in jobs:
            bad = label == ("pre", "ss_hot", 0, 13.56e6)
            found[label] = point.PointError("no settle") if bad else {
                "pce": 78.0, "vce": 85.0, "reverse_pct": 3.0}
        return found
    monkeypatch.setattr(point, "run_many", run_many)
    out = tmp_path / "prelayout.rst"
    assert prelayout.main(["--netlist", str(netlist), "--rst", str(out),
                           "--values", str(values_table(tmp_path)),
                           "--folder", str(tmp_path / "runs")]) == 1
    assert "failed" in out.read_text()
    assert "run ('pre', 'ss_hot', 0, 13560000.0) failed" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Sign-off figures, agreement and misses
# ----------------------------------------------------------------------------
def values_table(folder, lines=None):
    path = folder / "values.csv"
    body = lines if lines is not None else [
        "pce_13m56,tt freq=13560000.0,78.0,%,layout",
        "reverse_13m56_mc,ff_cold freq=13560000.0 sample 3,3.04526,%,layout",
        "area,,1027.1,um2,layout",
    ]
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(body) + "\n")
    return path


def test_signoff_values_keyed_by_row_corner_and_sample(tmp_path):
    found = prelayout.signoff_values(values_table(tmp_path))
    assert found == {("pce_13m56", "tt", 0): 78.0, ("reverse_13m56_mc", "ff_cold", 3): 3.04526}


@pytest.mark.parametrize("lines, message", [
    (["pce_13m56,tt freq=13560000.0,nan,%,layout"], "not finite"),
    (["pce_13m56,tt freq=13560000.0,high,%,layout"], "does not parse"),
    (["area,,1027.1,um2,layout"], "no figure at a corner"),
])
def test_garbled_signoff_values_fail(tmp_path, lines, message):
    with pytest.raises(prelayout.PrelayoutError, match=message):
        prelayout.signoff_values(values_table(tmp_path, lines))


def test_missing_signoff_values_fail(tmp_path, capsys):
    with pytest.raises(prelayout.PrelayoutError, match="no values table"):
        prelayout.signoff_values(tmp_path / "none.csv")
    netlist = tmp_path / "rectifier.spice"
    netlist.write_text(EXTRACTED)
    assert prelayout.main(["--netlist", str(netlist), "--values",
                           str(tmp_path / "none.csv")]) == 1


@pytest.mark.parametrize("offset, flagged", [(0.0, False), (prelayout.AGREE * 0.9, False),
                                             (prelayout.AGREE * 1.1, True),
                                             (-prelayout.AGREE * 1.1, True)])
def test_disagreement_just_past_the_tolerance_in_either_sense(offset, flagged):
    place = ("pce_13m56", "tt", 0)
    found = prelayout.disagreements({place: 78.0 + offset}, {place: 78.0})
    assert bool(found) == flagged


def test_a_place_missing_on_either_side_disagrees():
    place = ("pce_13m56", "tt", 0)
    assert prelayout.disagreements({place: None}, {place: 78.0})
    assert prelayout.disagreements({place: 78.0}, {})


@pytest.mark.parametrize("place, value, missed", [
    (("pce_13m56", "ss_hot", 0), 74.99, True),
    (("pce_13m56", "ss_hot", 0), 75.01, False),
    (("reverse_13m56_mc", "ff_cold", 5), 5.01, True),
    (("reverse_13m56_mc", "ff_cold", 5), 4.99, False),
    (("vce_13m56", "tt", 0), None, True),
])
def test_misses_just_past_each_sense(place, value, missed):
    assert bool(prelayout.misses({place: value})) == missed


def test_places_follow_the_plan_of_the_limits_file():
    plan = {"pce_13m56_mc": (3, ("tt",), "pce_13m56")}
    found = prelayout.places(plan)
    assert len(found) == 4 * 3 + 3
    assert ("pce_13m56_mc", "tt", 3, 13.56e6) in found
    assert not [place for place in found if place[0] == "reverse_13m56_mc"]


def test_a_miss_with_pre_layout_caps_fails_the_study(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "rectifier.spice"
    netlist.write_text(EXTRACTED)
    signoff = tmp_path / "values.csv"

    def run_many(jobs, folder, workers=4, bench="rect"):
        found = {}
        for label, devices, condition, freq, *rest in jobs:
            low = label[0] == "pre" and label[1] == "ss_hot"
            found[label] = {"pce": 78.0, "vce": 81.9 if low else 85.0, "reverse_pct": 3.0}
        return found
    monkeypatch.setattr(point, "run_many", run_many)
    lines = []
    for row, name, sample, freq in prelayout.places():
        figure, _, _ = prelayout.bound_of(row)
        value = {"pce": 78.0, "vce": 85.0, "reverse_pct": 3.0}[figure]
        where = f"{name} freq={freq}" + (f" sample {sample}" if sample else "")
        lines.append(f"{row},{where},{value},%,layout")
    values_table(tmp_path, lines)
    assert prelayout.main(["--netlist", str(netlist), "--values", str(signoff),
                           "--rst", str(tmp_path / "out.rst"),
                           "--folder", str(tmp_path / "runs")]) == 1
    err = capsys.readouterr().err
    assert "vce_13m56 missed with pre-layout caps at ss_hot" in err
    assert "as signed off" not in err and "sign-off run" not in err


# ----------------------------------------------------------------------------
# Wiring of an extracted netlist on the schematic
# ----------------------------------------------------------------------------
WIRED = """.subckt rectifier IN OUT GND
Cw0 GND x1_g1__a_n1086_13n3 2e-16
Cw1 GND x1_g1__a_n1086_13t0 3e-16
Cw2 IN__label0xn12 x1_g1 1e-16
Cw3 OUT__label2xt10 x1_x__a_n1980_n485n0 4e-16
Cw4 GND OUT__label2xt10 2.9e-14
Cw5 net_1_68_n26_975 x1_s4__a_n298_n1693t0 3e-17
Cw6 x1_g1__a_n1086_13n3 x1_g1__a_n1086_13t0 5e-17
.ends
"""


def test_wiring_caps_summed_per_pair_of_nets():
    caps = prelayout.wiring_caps(WIRED)
    assert caps == {("G1", "GND"): pytest.approx(5e-16), ("G1", "IN"): pytest.approx(1e-16),
                    ("X", "OUT"): pytest.approx(4e-16)}


def test_wiring_of_g1_is_the_sum_of_its_pieces():
    # 4 + 3 to GND and 1 to IN, in 0.1 fF; the piece-to-piece capacitor is no wiring
    caps = prelayout.wiring_caps(WIRED.replace("2e-16", "4e-16"))
    assert sum(value for pair, value in caps.items() if "G1" in pair) == pytest.approx(8e-16)


@pytest.mark.parametrize("text, message", [
    (".subckt rectifier IN OUT GND\n.ends\n", "no wiring capacitor"),
    ("Cw0 GND x1_g1 lots\n", "does not parse"),
    ("Cw0 GND x1_g1 nan\n", "not a capacitance"),
])
def test_bad_wiring_fails(text, message):
    with pytest.raises(prelayout.PrelayoutError, match=message):
        prelayout.wiring_caps(text)


def test_wiring_goes_into_the_active_diode():
    text = prelayout.with_wiring(point.netlist_text(sizing.load()), {("G1", "IN"): 1e-15})
    body = text[text.index(".subckt active_diode"):]
    assert "Cwire_G1_IN G1 IN 1e-15" in body
    assert "Cwire" not in text[:text.index(".subckt active_diode")]
    with pytest.raises(prelayout.PrelayoutError, match="no active_diode"):
        prelayout.with_wiring("* none\n", {("G1", "IN"): 1e-15})
