import numpy as np
import pytest
from conftest import CASES, ramp, write_table

from measure import skew
from measure.waveform import SIDES, WaveformError, read

VDD = 1.8
NS = 1e-9
TIME = np.linspace(0, 34 * NS, 17001)


def periods(tmp_path, delays, silent=None, extra=None, stuck=None):
    """One photon a period, 2 ns apart, and out following each by its delay for 1 ns.

    silent names a SPAD with no output, extra one whose period has a second output 1.5 ns after its photon, and stuck
    one whose output never falls.
    """
    signals, out = {}, np.zeros_like(TIME)
    for index, ((pixel, side), delay) in enumerate(zip(SIDES, delays)):
        name, start = f"{side}{pixel}", (1 + 2 * index) * NS
        signals[f"ph_{name}"] = ramp(TIME, start, 10e-12, 0.0, 1.0)
        if name == silent:
            continue
        out += ramp(TIME, start + 5e-12 + delay - 25e-12, 50e-12, 0.0, VDD)
        if name != stuck:
            out -= ramp(TIME, start + 1 * NS, 50e-12, 0.0, VDD)
        if name == extra:
            out += ramp(TIME, start + 1.5 * NS, 50e-12, 0.0, VDD) - ramp(TIME, start + 1.7 * NS, 50e-12, 0.0, VDD)
    write_table(tmp_path / "skew.txt", TIME, signals | {"out": out})
    return read(tmp_path / "skew.txt")


@pytest.mark.parametrize("order", [1, -1])
def test_skew_is_slowest_minus_fastest(tmp_path, order):
    delays = [300e-12 + order * 2e-12 * index for index in range(16)]
    values = skew.figures(periods(tmp_path, delays), VDD)
    assert values["skew_ps"] == pytest.approx(30, abs=0.5)
    assert values["slowest_ps"] == pytest.approx(max(delays) * 1e12, abs=0.5)
    assert values["fastest_ps"] == pytest.approx(min(delays) * 1e12, abs=0.5)
    assert values["ab_ps"] == pytest.approx(2, abs=0.5)


@pytest.mark.parametrize("slow", [0, 15])
def test_each_spad_has_its_own_delay(tmp_path, slow):
    delays = [450e-12] * 16
    delays[slow] = 462e-12
    values = skew.figures(periods(tmp_path, delays), VDD)
    pixel, side = SIDES[slow]
    assert values[f"delay_{side}{pixel}_ps"] == pytest.approx(462, abs=0.5)
    assert values["delay_b3_ps"] == pytest.approx(450, abs=0.5)
    assert skew.delay(periods(tmp_path, delays), f"ph_{side}{pixel}", VDD) == pytest.approx(462e-12, abs=0.5e-12)
    assert values["skew_ps"] == pytest.approx(12, abs=0.5)
    assert values["ab_ps"] == pytest.approx(12, abs=0.5)


def test_a_missing_photon_node_fails(tmp_path):
    waves = periods(tmp_path, [300e-12] * 16)
    del waves["v(ph_b5)"]
    with pytest.raises(WaveformError):
        skew.figures(waves, VDD)


def test_a_photon_with_no_output_fails(tmp_path):
    with pytest.raises(WaveformError, match="a3"):
        skew.figures(periods(tmp_path, [300e-12] * 16, silent="a3"), VDD)


def test_a_second_output_in_a_period_fails(tmp_path):
    with pytest.raises(WaveformError, match="b6"):
        skew.figures(periods(tmp_path, [300e-12] * 16, extra="b6"), VDD)


def test_an_output_that_does_not_reset_fails(tmp_path):
    with pytest.raises(WaveformError, match="b2"):
        skew.figures(periods(tmp_path, [300e-12] * 16, stuck="a2"), VDD)


def test_an_output_before_the_first_photon_fails(tmp_path):
    waves = periods(tmp_path, [300e-12] * 16)
    waves["v(out)"] = waves["v(out)"] + ramp(TIME, 0.2 * NS, 50e-12, 0.0, VDD) - ramp(TIME, 0.5 * NS, 50e-12, 0.0, VDD)
    with pytest.raises(WaveformError, match="before the first photon"):
        skew.figures(waves, VDD)


def test_garbled_table_fails():
    with pytest.raises(WaveformError):
        skew.figures(read(CASES / "garbled.txt"), VDD)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        skew.figures(read(tmp_path / "skew.txt"), VDD)
