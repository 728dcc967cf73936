import numpy as np
import pytest
from conftest import ramp, write_table

from measure.top import opening, search, trim_state
from measure.waveform import WaveformError, read

NS = 1e-9
VDD = 1.8


def state_table(tmp_path, code, done, settle_ns=20.0):
    """Code bits and cal_done that rise at settle_ns, and one opening of 1.05 ns after a trigger at 30 ns."""
    time = np.linspace(0, 40 * NS, 4001)
    signals = {f"code{k}": ramp(time, settle_ns * NS, 0.1 * NS, 0.0, VDD * ((code >> k) & 1)) for k in range(5)}
    signals["cal_done"] = ramp(time, settle_ns * NS, 0.1 * NS, 0.0, VDD * done)
    signals["trig"] = ramp(time, 30 * NS, 0.1 * NS, 0.0, VDD)
    signals["anode_a0"] = ramp(time, 30.85 * NS, 0.3 * NS, VDD, 0.0)
    write_table(tmp_path / "top.txt", time, signals)
    return read(tmp_path / "top.txt")


@pytest.mark.parametrize("code", [0, 1, 16, 22, 31])
def test_code_is_read_bit_by_bit(tmp_path, code):
    assert trim_state(state_table(tmp_path, code, 1), 25 * NS, VDD) == (code, 1)


def test_code_before_it_settles_is_the_old_one(tmp_path):
    assert trim_state(state_table(tmp_path, 22, 1), 10 * NS, VDD) == (0, 0)


def test_undecided_bit_fails(tmp_path):
    with pytest.raises(WaveformError):
        trim_state(state_table(tmp_path, 22, 1), 20.05 * NS, VDD)


def test_moment_outside_the_run_fails(tmp_path):
    with pytest.raises(WaveformError):
        trim_state(state_table(tmp_path, 22, 1), 50 * NS, VDD)


def test_opening_runs_from_trig_to_the_anode(tmp_path):
    # trig at 50% at 30.05 ns, anode at 50% at 31.0 ns
    assert opening(state_table(tmp_path, 22, 1), 25 * NS, VDD) == pytest.approx(0.95 * NS, abs=2e-12)


def test_search_reports_code_and_opening(tmp_path):
    waves = state_table(tmp_path, 19, 1)
    (tmp_path / "run.log").write_text("trim search ends by 2.50e-08\n")
    found = search(tmp_path, waves, VDD)
    assert found["code"] == 19 and found["cal_done"] == 1
    assert found["opening_ps"] == pytest.approx(950, abs=2)


def test_search_without_cal_done_fails(tmp_path):
    waves = state_table(tmp_path, 19, 0)
    (tmp_path / "run.log").write_text("trim search ends by 2.50e-08\n")
    with pytest.raises(WaveformError, match="cal_done"):
        search(tmp_path, waves, VDD)


def test_deck_without_a_search_reports_none(tmp_path):
    waves = state_table(tmp_path, 19, 0)
    (tmp_path / "run.log").write_text("photon a1 1\n")
    assert search(tmp_path, waves, VDD) == {}
