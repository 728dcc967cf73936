import numpy as np
import pytest
from conftest import ramp, write_table

from measure import droop
from measure.waveform import SIDES, WaveformError, read

VDD = 1.98
NS = 1e-9
TIME = np.linspace(0, 16 * NS, 16001)


def window(tmp_path, sag, worst=(0, "a"), with_close=True):
    pre_n = ramp(TIME, 1.1 * NS, 0.1 * NS, VDD, 0.0) + ramp(TIME, 2.0 * NS, 0.1 * NS, 0.0, VDD)
    off = ramp(TIME, 2.5 * NS, 0.1 * NS, VDD, 0.0) + (ramp(TIME, 14 * NS, 0.1 * NS, 0.0, VDD) if with_close else 0)
    signals = {"trig": ramp(TIME, 1 * NS, 0.1 * NS, 0.0, VDD), "xdut.pre_n": pre_n, "xdut.off": off}
    for pixel, side in SIDES:
        drop = sag if (pixel, side) == worst else 0.01
        held = VDD - ramp(TIME, 2.2 * NS, 11 * NS, 0.0, drop)
        signals[f"xdut.xpixel{pixel}.xdriver_{side}_pug"] = np.where(TIME > 14.5 * NS, 0.0, held)
    write_table(tmp_path / "droop.txt", TIME, signals)
    return read(tmp_path / "droop.txt")


@pytest.mark.parametrize("worst", [(0, "a"), (7, "b")])
def test_worst_droop_before_the_close(tmp_path, worst):
    values = droop.figures(window(tmp_path, 0.05, worst), VDD)
    assert values["droop_mv"] == pytest.approx(50, abs=1)
    assert values["pug_margin_mv"] == pytest.approx(250, abs=1)


def test_discharge_after_the_close_is_not_droop(tmp_path):
    assert droop.figures(window(tmp_path, 0.02), VDD)["droop_mv"] < 25


def test_no_close_fails(tmp_path):
    with pytest.raises(WaveformError):
        droop.figures(window(tmp_path, 0.05, with_close=False), VDD)


def test_a_rise_after_the_release_is_no_droop():
    time = np.linspace(0, 10, 101)
    value = np.where(time < 5, 1.98 + 0.004 * time, 2.0 - 0.003 * (time - 5))
    assert droop.droop(time, value, 0.0, 10.0) == pytest.approx(0.015, abs=1e-3)
    assert droop.droop(time, 1.98 + 0.001 * time, 0.0, 10.0) == 0.0
