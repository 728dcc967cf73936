import numpy as np
import pytest
from conftest import CASES, ramp, write_table

from measure import edge
from measure.waveform import SIDES, WaveformError, read

VDD = 1.8
TIME = np.linspace(0, 4e-9, 4001)


def group(tmp_path, slow=None, rising=False, off_at=2.5e-9, last_sense_at=2.0e-9, lifted=None, lift=0.0):
    signals = {"trig": ramp(TIME, 0.5e-9, 0.1e-9, 0.0, VDD), "xdut.off": ramp(TIME, off_at - 25e-12, 50e-12, VDD, 0.0)}
    for pixel, side in SIDES:
        duration = 500e-12 if (pixel, side) == slow else 300e-12
        start, end = (0.0, VDD) if rising else (VDD, 0.0)
        signals[f"anode_{side}{pixel}"] = ramp(TIME, 1.0e-9, duration, start, end) + (lift if (pixel, side) == lifted else 0.005)
        begins = last_sense_at if (pixel, side) == (3, "b") else 1.5e-9
        signals[f"xdut.xpixel{pixel}.s_{side}"] = ramp(TIME, begins - 180e-12, 200e-12, 0.0, VDD)
    write_table(tmp_path / "edge.txt", TIME, signals)
    return read(tmp_path / "edge.txt")


@pytest.mark.parametrize("slow", [(0, "a"), (7, "b")])
def test_worst_fall_is_found_wherever_it_is(tmp_path, slow):
    values = edge.figures(group(tmp_path, slow), VDD)
    assert values["fall_ps"] == pytest.approx(300, abs=2)
    assert values["fall_best_ps"] == pytest.approx(180, abs=2)
    assert values["worst_anode"] == SIDES.index(slow)


@pytest.mark.parametrize("stalled", [(0, "a"), (7, "b")])
def test_anode_stalled_above_20_percent_reads_the_rest_of_the_run(tmp_path, stalled):
    waves = group(tmp_path)
    name = f"v(anode_{stalled[1]}{stalled[0]})"
    waves[name] = np.maximum(waves[name], 0.3 * VDD)
    values = edge.figures(waves, VDD)
    # 80% at 1.0608 ns on a 300 ps fall from 1.805 V at 1.0 ns, and the run ends at 4 ns
    assert values["fall_ps"] == pytest.approx(4000 - 1060.8, abs=2)
    assert values["worst_anode"] == SIDES.index(stalled)


def test_rising_anodes_are_no_fall(tmp_path):
    with pytest.raises(WaveformError):
        edge.figures(group(tmp_path, rising=True), VDD)


def test_off_margin_has_its_sign(tmp_path):
    assert edge.figures(group(tmp_path), VDD)["off_margin_ps"] == pytest.approx(500, abs=2)
    late_sense = edge.figures(group(tmp_path, last_sense_at=2.7e-9), VDD)
    assert late_sense["off_margin_ps"] == pytest.approx(-200, abs=2)


@pytest.mark.parametrize("lifted", [(0, "a"), (7, "b")])
@pytest.mark.parametrize("lift", [0.04, -0.03])
def test_anode_furthest_from_ground_at_off(tmp_path, lifted, lift):
    values = edge.figures(group(tmp_path, lifted=lifted, lift=lift), VDD)
    assert values["off_level_mv"] == pytest.approx(abs(lift) * 1e3, abs=0.5)


def test_off_that_never_falls_fails(tmp_path):
    with pytest.raises(WaveformError):
        edge.figures(group(tmp_path, off_at=5e-9), VDD)


def test_garbled_table_fails():
    with pytest.raises(WaveformError):
        edge.figures(read(CASES / "garbled.txt"), VDD)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        edge.figures(read(tmp_path / "edge.txt"), VDD)
