import numpy as np
import pytest
from conftest import ramp

from measure.outcome import Photon, errors, judge, pulses, schedule
from measure.waveform import WaveformError

NS = 1e-9


def photons(*entries):
    return [Photon(time * NS, "a0", expected, "missed" if expected else "ok") for time, expected in entries]


def test_each_photon_gets_its_output():
    placed = photons((3, True), (12, True))
    assert judge(placed, [3.3 * NS, 12.4 * NS]) == []
    assert [photon.outcome for photon in placed] == ["ok", "ok"]
    assert errors(placed, []) == 0


def test_missed_late_and_spurious_are_errors():
    placed = photons((3, True), (8, True), (16, False))
    unexplained = judge(placed, [4.2 * NS, 16.2 * NS])
    assert [photon.outcome for photon in placed] == ["late", "missed", "spurious"]
    assert errors(placed, unexplained) == 3


def test_output_with_no_photon_is_an_error():
    placed = photons((5, True))
    unexplained = judge(placed, [1 * NS, 5.2 * NS, 5.6 * NS])
    assert unexplained == pytest.approx([1 * NS, 5.6 * NS])
    assert errors(placed, unexplained) == 2


def photon_nodes(edges):
    """Waveforms with a photon edge on ph_SPAD at each time (ns) given for it."""
    time = np.linspace(0, 40 * NS, 40001)
    return {"time": time} | {f"ph_{spad}": sum(ramp(time, at * NS, 0.01 * NS, 0.0, 1.0) - ramp(time, (at + 1) * NS, 0.01 * NS, 0.0, 1.0)
                                                for at in times) for spad, times in edges.items()}


def test_schedule_takes_times_from_the_photon_nodes():
    waves = photon_nodes({"a0": [3, 20], "b7": [12]})
    found = schedule("noise\nphoton a0 1\nphoton b7 0\nphoton a0 1\n", waves)
    assert [(round(photon.time / NS, 3), photon.spad, photon.expected) for photon in found] == [
        (3.005, "a0", True), (12.005, "b7", False), (20.005, "a0", True)]


def test_schedule_without_photons_fails():
    with pytest.raises(WaveformError):
        schedule("no photon line here\n", photon_nodes({"a0": [3]}))


def test_schedule_and_photon_edges_must_agree():
    with pytest.raises(WaveformError):
        schedule("photon a0 1\nphoton a0 1\n", photon_nodes({"a0": [3]}))
    with pytest.raises(WaveformError):
        schedule("photon a0 1\n", photon_nodes({"b1": [3]}))


def test_pulses_are_measured_between_half_crossings():
    time = np.linspace(0, 30 * NS, 30001)
    value = ramp(time, 2 * NS, 0.1 * NS, 0.0, 1.8) - ramp(time, 14 * NS, 0.1 * NS, 0.0, 1.8)
    assert [fall - rise for rise, fall in pulses(time, value, 1.8)] == pytest.approx([12 * NS], abs=1e-12)


def test_outputs_are_judged_once_the_supply_is_in_range(tmp_path):
    from conftest import write_table

    from measure.outcome import judged

    time = np.linspace(0, 30 * NS, 30001)
    vdd = ramp(time, 0, 5 * NS, 0.0, 1.62)
    out = sum(ramp(time, start * NS, 0.05 * NS, 0.0, 1.62) - ramp(time, (start + 1) * NS, 0.05 * NS, 0.0, 1.62)
              for start in (3.5, 12.0, 20.2))
    photon = ramp(time, 20 * NS, 0.01 * NS, 0.0, 1.0)
    write_table(tmp_path / "top.txt", time, {"vdd": vdd, "out": out, "ph_a0": photon})
    (tmp_path / "run.log").write_text("photon a0 1\n")
    _, photons, unexplained, ramping = judged(tmp_path, "top.txt", 1.62)
    assert ramping == pytest.approx([3.525 * NS], abs=2e-12)
    assert unexplained == pytest.approx([12.025 * NS], abs=2e-12)
    assert photons[0].outcome == "ok"


def pulse(time, rise, fall, vdd=1.8):
    return ramp(time, rise * NS, 0.1 * NS, 0.0, vdd) - ramp(time, fall * NS, 0.1 * NS, 0.0, vdd)


def period(off_fall):
    """One period: trig at 1 ns, a window from 2 to 14 ns, a photon at 4.5 ns closing the group, a hold-off to 12.5 ns,
    off released at 2.55 ns and again at off_fall, and anode_a0 falling from 2.15 to 2.25 ns, through V_EX (1.5 V) at
    2.1667 ns."""
    time = np.linspace(0, 30 * NS, 30001)
    off = 1.8 - pulse(time, 2.5, 4.8) - pulse(time, off_fall, 40)
    return {"time": time, "trig": pulse(time, 1, 5), "window": pulse(time, 2, 14), "holdoff": pulse(time, 4.9, 12.5),
            "off": off, "anode_a0": 1.8 - pulse(time, 2.15, 40)}


def test_rearm_is_timed_from_its_photon():
    from measure.outcome import timing

    found = timing(period(13.0), 1.8, photons((4.5, True)))
    assert found["rearm_ns"] == pytest.approx([13.05 - 4.5], abs=1e-3)
    assert found["holdoff_ns"] == pytest.approx([7.6], abs=1e-3)
    assert found["window_ns"] == pytest.approx([12.0], abs=1e-3)
    assert found["off_delay_ps"] == pytest.approx([383.3], abs=1.0)
    assert found["rearm_cut_short"] == 0


def test_rearm_cut_short_by_the_close_is_skipped():
    from measure.outcome import timing

    found = timing(period(28.0), 1.8, photons((4.5, True)))
    assert found["rearm_ns"] == []
    assert found["rearm_cut_short"] == 1


def test_timing_without_off_fails():
    from measure.outcome import timing

    waves = period(13.0)
    del waves["off"]
    with pytest.raises(WaveformError):
        timing(waves, 1.8, photons((4.5, True)))


def test_timing_with_a_flat_trigger_fails():
    from measure.outcome import timing

    waves = period(13.0)
    waves["trig"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveformError):
        timing(waves, 1.8, photons((4.5, True)))
