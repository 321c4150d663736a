# ============================================================================
# test_study_datasheet.py    figure tables of the active diode datasheet
# ============================================================================
import pytest

from rudrect.study import datasheet


def write(folder, bench, case, text):
    path = folder / bench / case
    path.mkdir(parents=True, exist_ok=True)
    (path / datasheet.Spec.LOGS[bench]).write_text(text)


def test_figures_read_from_a_bench_output(tmp_path):
    write(tmp_path, "rect", "tt_freq_13560000.0", "pce = 78.3156\nvce = 86.2\n")
    spec = datasheet.Spec([tmp_path])
    assert spec.get("rect", "tt", datasheet.F13, "pce") == 78.3156


def test_startup_count_read_among_ngspice_lines(tmp_path):
    write(tmp_path, "startup", "ss_hot_freq_13560000.0",
          "Circuit: startup\nNo. of Data Rows : 9000\ncycles = 2.5000000000e+01\n")
    assert datasheet.Spec([tmp_path]).get("startup", "ss_hot", datasheet.F13, "cycles") == 25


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


def test_missing_spec_folder_or_bench_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no spec folder"):
        datasheet.Spec([tmp_path / "none"])
    with pytest.raises(datasheet.DatasheetError, match="holds bench ideal"):
        datasheet.Spec([tmp_path]).get("ideal", "tt", datasheet.F13, "pce")


@pytest.mark.parametrize("low_first", [True, False])
def test_span_takes_least_and_greatest_in_both_orders(tmp_path, low_first):
    values = [3.1 + 0.1 * index for index in range(datasheet.SAMPLES)]
    if not low_first:
        values.reverse()
    for sample, value in enumerate(values, 1):
        write(tmp_path, "rect", f"ff_cold_freq_13560000.0_sample_{sample}",
              f"reverse_pct = {value}\n")
    least, most = datasheet.Spec([tmp_path]).span("rect", "ff_cold", datasheet.F13,
                                                  "reverse_pct")
    assert (least, most) == pytest.approx((3.1, 3.8))


def test_missing_sample_fails(tmp_path):
    for sample in range(1, datasheet.SAMPLES):
        write(tmp_path, "rect", f"tt_freq_13560000.0_sample_{sample}", "pce = 78\n")
    with pytest.raises(datasheet.DatasheetError, match="no bench output"):
        datasheet.Spec([tmp_path]).span("rect", "tt", datasheet.F13, "pce")


def test_pair_gives_extracted_less_schematic():
    assert datasheet.pair(77.88, 78.32) == "77.88 / 78.32 (+0.44) %"
    assert datasheet.pair(3.68, 3.05) == "3.68 / 3.05 (-0.63) %"


def test_bench_read_from_the_first_folder_that_holds_it(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    write(first, "rect", "tt_freq_13560000.0", "pce = 1\n")
    write(second, "startup", "tt_freq_13560000.0", "cycles = 21\n")
    write(second, "rect", "tt_freq_13560000.0", "pce = 2\n")
    spec = datasheet.Spec([first, second])
    assert spec.get("rect", "tt", datasheet.F13, "pce") == 1
    assert spec.get("startup", "tt", datasheet.F13, "cycles") == 21
