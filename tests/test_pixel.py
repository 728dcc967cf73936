import numpy as np
import pytest
from conftest import CASES, ramp, write_table

from measure import pixel
from measure.waveform import WaveformError, read

VDD = 1.8
NS = 1e-9
TIME = np.linspace(0, 3 * NS, 3001)


def avalanche(tmp_path, trip=0.6, with_sense=True):
    """An anode lifted from ground to 1.5 V in 300 ps from 1 ns, and a sense that falls as it passes trip."""
    anode = ramp(TIME, 1.0 * NS, 0.3 * NS, 0.0, 1.5)
    signals = {"anode_a0": anode}
    if with_sense:
        tripped = 1.0 * NS + 0.3 * NS * trip / 1.5
        signals["xpixel0.s_a"] = ramp(TIME, tripped - 10e-12, 20e-12, VDD, 0.0)
    write_table(tmp_path / "pixel.txt", TIME, signals)
    return read(tmp_path / "pixel.txt")


@pytest.mark.parametrize("trip, expected_ps", [(0.6, 110), (0.9, 170)])
def test_rise_from_ground_to_the_trip(tmp_path, trip, expected_ps):
    rise = pixel.rise_past_trip(avalanche(tmp_path, trip), VDD, 0.9 * NS)
    assert rise * 1e12 == pytest.approx(expected_ps, abs=1)


def test_sense_that_trips_before_the_anode_moves_fails(tmp_path):
    with pytest.raises(WaveformError):
        pixel.rise_past_trip(avalanche(tmp_path, 0.02), VDD, 0.9 * NS)


def test_missing_sense_fails(tmp_path):
    with pytest.raises(WaveformError):
        pixel.rise_past_trip(avalanche(tmp_path, with_sense=False), VDD, 0.9 * NS)


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        pixel.figures(tmp_path, VDD)
    (tmp_path / "pixel_mc.txt").write_text((CASES / "garbled.txt").read_text())
    (tmp_path / "run.log").write_text("photon a0 1\n")
    with pytest.raises(WaveformError):
        pixel.figures(tmp_path, VDD)


def weak_photon(tmp_path, output_after=0.5 * NS, photon_at=3.0 * NS, off_at=2.0 * NS):
    """One period of the detect bench: trig at 1 ns, off released at off_at, a photon, and out after it."""
    time = np.linspace(0, 6 * NS, 6001)
    photon = ramp(time, photon_at, 0.01 * NS, 0.0, 1.0)
    anode = ramp(time, photon_at + 0.05 * NS, 0.3 * NS, 0.0, 1.5)
    tripped = photon_at + 0.05 * NS + 0.3 * NS * 0.6 / 1.5
    signals = {"trig": ramp(time, 1.0 * NS, 0.1 * NS, 0.0, VDD), "out": ramp(time, photon_at + output_after, 0.02 * NS, 0.0, VDD),
               "xdut.off": ramp(time, off_at, 0.05 * NS, VDD, 0.0), "anode_a0": anode,
               "xdut.xpixel0.s_a": ramp(time, tripped - 10e-12, 20e-12, VDD, 0.0), "ph_weak": photon}
    signals |= {f"code{bit}": np.full_like(time, VDD if bit == 4 else 0.0) for bit in range(5)}
    signals["cal_done"] = np.zeros_like(time)
    write_table(tmp_path / "detect.txt", time, signals)
    return read(tmp_path / "detect.txt")


def test_weak_photon_reported_within_a_nanosecond(tmp_path):
    values = pixel.detection(weak_photon(tmp_path), VDD)
    assert values["detected"] == 1
    assert values["latency_ps"] == pytest.approx(505, abs=1)
    assert values["anode_peak_mv"] == pytest.approx(1500, abs=1)
    assert values["rise_ps"] == pytest.approx(110, abs=1)
    assert values["code"] == 16
    assert values["cal_done"] == 0


def test_late_output_is_no_detection(tmp_path):
    values = pixel.detection(weak_photon(tmp_path, output_after=1.2 * NS), VDD)
    assert values["detected"] == 0
    assert "latency_ps" not in values


def test_photon_before_off_release_fails(tmp_path):
    with pytest.raises(WaveformError):
        pixel.detection(weak_photon(tmp_path, off_at=3.5 * NS), VDD)


def test_missing_detect_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        read(tmp_path / "detect.txt")
