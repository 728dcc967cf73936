import numpy as np
import pytest
from conftest import ramp, write_table

from measure import skew
from measure.waveform import SIDES, WaveformError

VDD = 1.8
TIME = np.linspace(0, 3e-9, 3001)


def runs(tmp_path, delays, skip=None):
    for (pixel, side), delay in zip(SIDES, delays):
        name = f"{side}{pixel}"
        if name == skip:
            continue
        signals = {f"ph_{name}": ramp(TIME, 1e-9, 10e-12, 0.0, 1.0), "out": ramp(TIME, 1.005e-9 + delay - 25e-12, 50e-12, 0.0, VDD)}
        write_table(tmp_path / f"skew_{name}.txt", TIME, signals)


@pytest.mark.parametrize("order", [1, -1])
def test_skew_is_slowest_minus_fastest(tmp_path, order):
    delays = [300e-12 + order * 2e-12 * index for index in range(16)]
    runs(tmp_path, delays)
    values = skew.figures(tmp_path, VDD)
    assert values["skew_ps"] == pytest.approx(30, abs=0.5)
    assert values["slowest_ps"] == pytest.approx(max(delays) * 1e12, abs=0.5)
    assert values["ab_ps"] == pytest.approx(2, abs=0.5)


def test_a_missing_run_fails(tmp_path):
    runs(tmp_path, [300e-12] * 16, skip="b5")
    with pytest.raises(WaveformError):
        skew.figures(tmp_path, VDD)


def test_no_output_fails(tmp_path):
    runs(tmp_path, [300e-12] * 15 + [5e-9])
    with pytest.raises(WaveformError):
        skew.figures(tmp_path, VDD)
