# ============================================================================
# test_study_por_waves.py    datasheet waveforms of the power-on reset
# ============================================================================
import pytest

from rudrect.study import por_waves


def test_the_wave_is_written_right_after_the_run():
    deck = "* title\n.control\nsave v(VDD)\nrun\nlet a = 1\n.endc\n"
    lines = por_waves.with_wave(deck).splitlines()
    assert lines[lines.index("run") + 1] == "wrdata wave.txt v(VDD) v(RST_N)"


def test_a_deck_without_a_run_fails():
    with pytest.raises(por_waves.WaveError, match="no run line"):
        por_waves.with_wave("* title\n.control\nrun 1\n.endc\n")


def test_a_wave_file_reads_time_vdd_and_rst_n(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0 0.0\n1e-6 0.5 1e-6 0.2\n")
    time, vdd, rst = por_waves.read_wave(path)
    assert list(vdd) == [0.1, 0.5] and list(rst) == [0.0, 0.2] and time[1] == 1e-6


@pytest.mark.parametrize("text", ["", "0 0.1\n1 0.2\n", "0 0.1 0 x\n1 0.5 1 0.2\n"])
def test_a_missing_or_garbled_wave_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(por_waves.WaveError):
        por_waves.read_wave(path)


def test_a_missing_wave_file_fails(tmp_path):
    with pytest.raises(por_waves.WaveError):
        por_waves.read_wave(tmp_path / "none.txt")


def test_the_corners_are_the_locked_ones_at_1v7():
    found = {(condition.process, condition.temp, condition.res, condition.vdd)
             for condition in por_waves.CORNERS.values()}
    assert found == {("tt", 27, "typ", 1.7), ("ss", 125, "wcs", 1.7), ("ff", -40, "bcs", 1.7)}
