# ============================================================================
# test_study_datasheet.py    figure tables of the active diode datasheet
# ============================================================================
import json
import re

import pytest

from rudrect.study import closure, datasheet

PLAN = """
[[spec]]
name    = "pce_13m56_mc"
figure  = "rect.pce"
at      = {freq = 13.56e6}
samples = 3
corners = ["ss_hot", "tt"]
min     = 75

[[spec]]
name    = "reverse_13m56_mc"
figure  = "rect.reverse_pct"
at      = {freq = 13.56e6}
samples = 3
corners = ["ss_hot"]
max     = 5
"""


def write(folder, bench, case, text):
    path = folder / bench / case
    path.mkdir(parents=True, exist_ok=True)
    (path / datasheet.Spec.LOGS[bench]).write_text(text)
    return path / datasheet.Spec.LOGS[bench]


def plan_of(tmp_path, text=PLAN):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    return closure.mismatch_plan(limits)


# ----------------------------------------------------------------------------
# Bench outputs
# ----------------------------------------------------------------------------
def test_figures_read_from_a_bench_output(tmp_path):
    write(tmp_path, "rect", "tt_freq_13560000.0", "pce = 78.3156\nvce = 86.2\n")
    spec = datasheet.Spec([tmp_path])
    assert spec.get("rect", "tt", datasheet.F13, "pce") == 78.3156


def test_startup_count_read_among_ngspice_lines(tmp_path):
    write(tmp_path, "startup", "ss_hot_freq_13560000.0",
          "Circuit: startup\nNo. of Data Rows : 9000\n"
          "vsettled            =  1.716479e+00 from=  4.351030e-05 to=  4.424779e-05\n"
          "cycles = 2.5000000000e+01\n")
    spec = datasheet.Spec([tmp_path])
    assert spec.get("startup", "ss_hot", datasheet.F13, "cycles") == 25
    assert spec.get("startup", "ss_hot", datasheet.F13, "vsettled") == 1.716479


@pytest.mark.parametrize("text, message", [
    (None, "no bench output"),
    ("Error: no such vector\n", "no figure in the bench output"),
    ("vce = 86.2\n", "no figure pce"),
])
def test_missing_or_garbled_output_fails(tmp_path, text, message):
    if text is not None:
        write(tmp_path, "rect", "tt_freq_13560000.0", text)
    else:
        (tmp_path / "rect").mkdir()
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.Spec([tmp_path]).get("rect", "tt", datasheet.F13, "pce")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "garbage", "86.2 7", "failed", ""])
def test_figure_that_is_no_finite_number_fails(tmp_path, value):
    path = write(tmp_path, "rect", "tt_freq_13560000.0", f"pce = 78.3\nvce = {value}\n")
    with pytest.raises(datasheet.DatasheetError,
                       match=f"{re.escape(str(path))}: figure vce reads"):
        datasheet.Spec([tmp_path]).get("rect", "tt", datasheet.F13, "pce")


def test_missing_spec_folder_or_bench_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no spec folder"):
        datasheet.Spec([tmp_path / "none"])
    with pytest.raises(datasheet.DatasheetError, match="holds bench ideal"):
        datasheet.Spec([tmp_path]).get("ideal", "tt", datasheet.F13, "pce")


def test_bench_read_from_the_first_folder_that_holds_it(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    write(first, "rect", "tt_freq_13560000.0", "pce = 1\n")
    write(second, "startup", "tt_freq_13560000.0", "cycles = 21\n")
    write(second, "rect", "tt_freq_13560000.0", "pce = 2\n")
    spec = datasheet.Spec([first, second])
    assert spec.get("rect", "tt", datasheet.F13, "pce") == 1
    assert spec.get("startup", "tt", datasheet.F13, "cycles") == 21


# ----------------------------------------------------------------------------
# Mismatch spans
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("low_first", [True, False])
def test_span_takes_least_and_greatest_in_both_orders(tmp_path, low_first):
    values = [3.1, 3.5, 3.3]
    if not low_first:
        values.reverse()
    for sample, value in enumerate(values, 1):
        write(tmp_path, "rect", f"ff_cold_freq_13560000.0_sample_{sample}",
              f"reverse_pct = {value}\n")
    least, most = datasheet.Spec([tmp_path]).span("rect", "ff_cold", datasheet.F13,
                                                  "reverse_pct", len(values))
    assert (least, most) == pytest.approx((3.1, 3.5))


@pytest.mark.parametrize("low_first", [True, False])
def test_mismatch_table_spans_the_plan(tmp_path, low_first):
    plan = plan_of(tmp_path)
    folders = {"schematic": tmp_path / "schematic", "extracted": tmp_path / "extracted"}
    for offset, folder in enumerate(folders.values()):
        for corner, pce in (("ss_hot", [76.0, 77.5, 76.5]), ("tt", [78.0, 79.25, 78.5])):
            reverse = [3.1 + offset, 3.6 + offset, 3.4 + offset]
            if not low_first:
                pce, reverse = pce[::-1], reverse[::-1]
            for sample in range(1, 4):
                write(folder, "rect", f"{corner}_freq_13560000.0_sample_{sample}",
                      f"pce = {pce[sample - 1]}\nreverse_pct = {reverse[sample - 1]}\n")
    lines = datasheet.mismatch_table(datasheet.Spec([folders["schematic"]]),
                                     datasheet.Spec([folders["extracted"]]), plan)
    assert lines[2] == "   :widths: 14 17 17 17 17 18"
    assert lines[4:11] == ["   * - Figure", "     - ss_hot, schematic", "     - tt, schematic",
                           "     - ss_hot, extracted", "     - tt, extracted", "     - Row",
                           "   * - PCE, 13.56 MHz"]
    assert lines[11:16] == ["     - 76.00 to 77.50 %", "     - 78.00 to 79.25 %",
                            "     - 76.00 to 77.50 %", "     - 78.00 to 79.25 %",
                            "     - pce_13m56_mc, at least 75 %"]
    assert lines[16:] == ["   * - reverse charge, 13.56 MHz", "     - 3.10 to 3.60 %", "     -",
                          "     - 4.10 to 4.60 %", "     -",
                          "     - reverse_13m56_mc, at most 5 %"]


def test_missing_sample_fails(tmp_path):
    plan = plan_of(tmp_path)
    for corner in ("ss_hot", "tt"):
        for sample in (1, 2):
            write(tmp_path, "rect", f"{corner}_freq_13560000.0_sample_{sample}",
                  "pce = 78\nreverse_pct = 3\n")
    spec = datasheet.Spec([tmp_path])
    with pytest.raises(datasheet.DatasheetError, match="ss_hot_freq_13560000.0_sample_3"):
        datasheet.mismatch_table(spec, spec, plan)


def test_unequal_sample_counts_fail(tmp_path):
    plan = plan_of(tmp_path, PLAN.replace("samples = 3", "samples = 4", 1))
    spec = datasheet.Spec([tmp_path])
    with pytest.raises(closure.PlanError, match="different sample counts"):
        datasheet.mismatch_table(spec, spec, plan)


def test_pair_gives_extracted_less_schematic():
    assert datasheet.pair(77.88, 78.32) == "77.88 / 78.32 (+0.44) %"
    assert datasheet.pair(3.68, 3.05) == "3.68 / 3.05 (-0.63) %"


# ----------------------------------------------------------------------------
# Verdict and generated files
# ----------------------------------------------------------------------------
RECT = ["pce", "vce", "reverse_pct", "g1_turn_on_ns", "g1_turn_off_ns", "loss_balance_pct",
        "vgate_max", "pin_uw", "pout_uw"] + [name for _, name in datasheet.LOSSES]


def spec_folder(folder):
    """Every case that the three tables read, each figure at 1."""
    for corner in datasheet.CORNERS:
        for freq in (datasheet.F13, datasheet.F27, datasheet.F54):
            write(folder, "rect", f"{corner}_freq_{freq}", "".join(f"{n} = 1\n" for n in RECT))
        for sample in range(1, 4):
            write(folder, "rect", f"{corner}_freq_{datasheet.F13}_sample_{sample}",
                  "pce = 78\nreverse_pct = 3\n")
        write(folder, "startup", f"{corner}_freq_{datasheet.F13}", "cycles = 21\n")
    for corner in datasheet.CORNERS:
        for freq in (datasheet.F13, datasheet.F27, datasheet.F54):
            write(folder, "ideal", f"{corner}_freq_{freq}", ideal_output())
    return folder


IDEAL = RECT + ["gate_charge_fc", "drive_cost_uw", "cost_pce"]


def ideal_output(skip=()):
    """Ideal bench output: the upper bound bare, the other references
    prefixed, and the gaps; the references hold no bias losses where M1 is alone."""
    lines = [f"{name} = 1" for name in IDEAL
             if not (name.startswith("loss_") and name not in ("loss_m1_pct", "loss_cstore_pct"))]
    for prefix in ("timing_", "swing_", "alone_"):
        alone = prefix == "alone_"
        lines += [f"{prefix}{name} = 1" for name in IDEAL
                  if not (alone and name.startswith("loss_")
                          and name not in ("loss_m1_pct", "loss_cstore_pct"))]
    lines += [f"self_{name} = 1" for name in RECT if name in ("pce", "vce", "reverse_pct",
                                                              "pin_uw", "pout_uw")
              or name.startswith("loss_")]
    lines += [f"{name} = 1" for _, name in datasheet.GAPS]
    return "".join(line + "\n" for line in lines
                   if line.split(" = ")[0] not in skip)


def test_reference_table_pairs_pce_with_the_paid_drive(tmp_path):
    write(tmp_path, "ideal", f"tt_freq_{datasheet.F13}", ideal_output().replace(
        "swing_pce = 1\n", "swing_pce = 85.21\n").replace("swing_cost_pce = 1\n",
                                                            "swing_cost_pce = 80.11\n"))
    for corner in datasheet.CORNERS:
        for freq in (datasheet.F13, datasheet.F27, datasheet.F54):
            if (corner, freq) != ("tt", datasheet.F13):
                write(tmp_path, "ideal", f"{corner}_freq_{freq}", ideal_output())
    lines = datasheet.reference_table(datasheet.Spec([tmp_path]))
    at = lines.index("     - full swing")
    assert lines[at - 1] == "   * - 13.56 MHz"
    assert lines[at + 1] == "     - 85.21 / 80.11 %"


def test_loss_table_leaves_blank_the_devices_a_reference_lacks(tmp_path):
    write(tmp_path, "ideal", f"tt_freq_{datasheet.F13}", ideal_output())
    lines = datasheet.loss_table(datasheet.Spec([tmp_path]), datasheet.F13)
    at = lines.index("   * - M2")
    # self-driven, ideal timing, full swing hold M2; M1 alone and the upper bound do not
    assert lines[at + 1:at + 6] == ["     - 1.00 %"] * 3 + ["     -"] * 2


def test_missing_reference_figure_fails(tmp_path):
    write(tmp_path, "ideal", f"tt_freq_{datasheet.F13}", ideal_output(skip=("timing_pce",)))
    with pytest.raises(datasheet.DatasheetError, match="no figure timing_pce"):
        datasheet.loss_table(datasheet.Spec([tmp_path]), datasheet.F13)


def generate(tmp_path, report):
    (tmp_path / "limits.toml").write_text(PLAN)
    (tmp_path / "doc").mkdir(exist_ok=True)
    return datasheet.main([
        "--schematic", str(spec_folder(tmp_path / "schematic")),
        "--extracted", str(spec_folder(tmp_path / "extracted")),
        "--report", str(report), "--limits", str(tmp_path / "limits.toml"),
        "--commit", "abc1234", "--schematic-command", "signoff sim A rect --schematic",
        "--schematic-command", "signoff sim A startup --schematic", "--out", str(tmp_path / "doc")])


def test_verdict_printed_is_the_one_in_the_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"name": "rectifier", "verdict": "OPEN", "checks": {}}))
    assert generate(tmp_path, report) == 0
    for name in ("corners", "mismatch", "references", "gaps", "loss_13m56", "loss_27m12",
                 "loss_54m24"):
        text = (tmp_path / "doc" / f"active_diode_{name}.rst").read_text()
        assert ".. generated by python3 -m rudrect.study.datasheet" in text
        assert ("The schematic figures were made at commit abc1234 by ``signoff sim A rect "
                "--schematic`` and ``signoff sim A startup --schematic``, and the extracted "
                "figures by ``signoff run signoff/rectifier.toml`` at the same commit, "
                "which ended in SIGNOFF OPEN.") in text
        assert "PASS" not in text


@pytest.mark.parametrize("text, message", [
    (None, "no sign-off report"),
    ('{"verdict": "PASS"', "does not parse"),
    ('["PASS"]', "no verdict"),
    ('{"name": "rectifier", "checks": {}}', "no verdict"),
    ('{"verdict": "SIGNOFF PASS"}', "unknown verdict"),
])
def test_missing_or_garbled_report_fails(tmp_path, capsys, text, message):
    report = tmp_path / "report.json"
    if text is not None:
        report.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_verdict(report)
    assert generate(tmp_path, report) == 1
    assert message in capsys.readouterr().err
    assert not list((tmp_path / "doc").iterdir())


def test_missing_limits_file_fails(tmp_path, capsys):
    report = tmp_path / "report.json"
    report.write_text('{"verdict": "PASS"}')
    (tmp_path / "doc").mkdir()
    assert datasheet.main(["--schematic", str(tmp_path), "--report", str(report),
                           "--limits", str(tmp_path / "none.toml"), "--commit", "abc1234",
                           "--schematic-command", "x", "--out", str(tmp_path / "doc")]) == 1
    assert "no limits file" in capsys.readouterr().err
