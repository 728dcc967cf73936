import numpy as np
import pytest
from conftest import CASES, write_table

from measure.waveform import WaveformError, crossings, first_crossing, read, signal


def test_reads_a_table(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_table(tmp_path / "w.txt", time, {"a": time * 1e9})
    waves = read(tmp_path / "w.txt")
    assert signal(waves, "a")[-1] == pytest.approx(1.0)
    assert signal(waves, "v(a)") is signal(waves, "a")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read(tmp_path / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(WaveformError):
        read(CASES / "garbled.txt")


def test_short_row_fails(tmp_path):
    (tmp_path / "w.txt").write_text("time v(a)\n0 0\n1e-9\n2e-9 1\n")
    with pytest.raises(WaveformError):
        read(tmp_path / "w.txt")


def test_missing_signal_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_table(tmp_path / "w.txt", time, {"a": time})
    with pytest.raises(WaveformError):
        signal(read(tmp_path / "w.txt"), "b")


def test_crossings_interpolate_and_tell_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([1.75, 3.75])
    assert first_crossing(time, value, 0.25, "fall", start=2.0) == pytest.approx(3.75)
    with pytest.raises(WaveformError):
        first_crossing(time, value, 2.0, "rise")
