import numpy as np
import pytest
from conftest import ramp, write_table

from measure import skew
from measure.waveform import SIDES, WaveformError, read

VDD = 1.8
NS = 1e-9
TIME = np.linspace(0, 40 * NS, 40001)


def periods(tmp_path, delays, silent=None):
    """One photon a period, 2 ns apart, and out following each by its delay; silent names a SPAD with no output."""
    signals, out = {}, np.zeros_like(TIME)
    for index, ((pixel, side), delay) in enumerate(zip(SIDES, delays)):
        name, start = f"{side}{pixel}", (1 + 2 * index) * NS
        signals[f"ph_{name}"] = ramp(TIME, start, 10e-12, 0.0, 1.0)
        if name != silent:
            out += ramp(TIME, start + 5e-12 + delay - 25e-12, 50e-12, 0.0, VDD) - ramp(TIME, start + 1 * NS, 50e-12, 0.0, VDD)
    write_table(tmp_path / "skew.txt", TIME, signals | {"out": out})
    return read(tmp_path / "skew.txt")


@pytest.mark.parametrize("order", [1, -1])
def test_skew_is_slowest_minus_fastest(tmp_path, order):
    delays = [300e-12 + order * 2e-12 * index for index in range(16)]
    values = skew.figures(periods(tmp_path, delays), VDD)
    assert values["skew_ps"] == pytest.approx(30, abs=0.5)
    assert values["slowest_ps"] == pytest.approx(max(delays) * 1e12, abs=0.5)
    assert values["ab_ps"] == pytest.approx(2, abs=0.5)


def test_a_missing_photon_node_fails(tmp_path):
    waves = periods(tmp_path, [300e-12] * 16)
    del waves["v(ph_b5)"]
    with pytest.raises(WaveformError):
        skew.figures(waves, VDD)


def test_a_photon_with_no_output_takes_the_next_output(tmp_path):
    values = skew.figures(periods(tmp_path, [300e-12] * 16, silent="a3"), VDD)
    assert values["slowest_ps"] > 1000
