import sys

import numpy as np
import pytest
from conftest import ROOT, ramp

sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

NS = 1e-9
VDD = 1.8


def test_level_reads_both_rails():
    time = np.linspace(0, 2 * NS, 201)
    value = ramp(time, 1 * NS, 0.01 * NS, 0.0, VDD)
    assert trim.level(time, value, 0.5 * NS, VDD, "early") is False
    assert trim.level(time, value, 1.5 * NS, VDD, "early") is True


def test_undecided_level_fails():
    time = np.linspace(0, 2 * NS, 201)
    value = np.full_like(time, 1.16)
    with pytest.raises(trim.TrimError, match="undecided"):
        trim.level(time, value, 1 * NS, VDD, "early")


def test_opening_delays_in_order():
    time = np.linspace(0, 40 * NS, 40001)
    trig = ramp(time, 5 * NS, 0.1 * NS, 0.0, VDD) - ramp(time, 9 * NS, 0.1 * NS, 0.0, VDD) + ramp(time, 25 * NS, 0.1 * NS, 0.0, VDD)
    anode = VDD - ramp(time, 5.8 * NS, 0.4 * NS, 0.0, VDD) + ramp(time, 15 * NS, 0.1 * NS, 0.0, VDD) - ramp(time, 26.2 * NS, 0.4 * NS, 0.0, VDD)
    delays = trim.opening_delays(time, trig, anode, VDD, [5 * NS, 25 * NS])
    # trig at 50% 50 ps after each start, anode at 50% 200 ps into each fall
    assert delays == pytest.approx([0.95 * NS, 1.35 * NS], abs=2e-12)


def test_anode_that_never_opens_fails():
    time = np.linspace(0, 20 * NS, 2001)
    trig = ramp(time, 5 * NS, 0.1 * NS, 0.0, VDD)
    with pytest.raises(trim.waveform.WaveformError):
        trim.opening_delays(time, trig, np.full_like(time, VDD), VDD, [5 * NS])


def test_decision_against_a_clear_delay_must_agree():
    trim.check_decision(True, 0.9 * NS, "trial")
    trim.check_decision(False, 1.1 * NS, "trial")
    trim.check_decision(True, 1.02 * NS, "trial")
    with pytest.raises(trim.TrimError, match="late"):
        trim.check_decision(False, 0.95 * NS, "trial")
    with pytest.raises(trim.TrimError, match="early"):
        trim.check_decision(True, 1.05 * NS, "trial")


def bisection(decisions, first=0.0, undecided_at=None):
    """Bisection lines as trim_arbiter.spice echoes them, for a flip at 10 ps (early below it)."""
    lines, low, high = [], -100e-12, 100e-12
    for step in range(trim.BISECTION_STEPS):
        offset = low if step == 0 else high if step == 1 else (low + high) / 2
        early = decisions(offset)
        second = VDD if early else 0.0
        if step == undecided_at:
            second = 0.9
        lines.append(f"bisect {offset:.6e} 1.5e-10 {trim.ANODE_HALF - offset:.6e} {first} {second} {VDD}")
        if step > 1:
            low, high = (offset, high) if early else (low, offset)
    return "\n".join(lines)


def test_flip_point_is_found():
    assert trim.flip_point(bisection(lambda offset: offset < 10e-12)) == pytest.approx(10e-12, abs=0.1e-12)


def test_flip_point_outside_the_bracket_fails():
    with pytest.raises(trim.TrimError, match="outside"):
        trim.flip_point(bisection(lambda offset: True))


def test_undecided_step_fails():
    with pytest.raises(trim.TrimError, match="undecided"):
        trim.flip_point(bisection(lambda offset: offset < 10e-12, undecided_at=5))


def test_high_anode_called_early_fails():
    with pytest.raises(trim.TrimError, match="high anode"):
        trim.flip_point(bisection(lambda offset: offset < 10e-12, first=VDD))


def test_missing_steps_fail():
    with pytest.raises(trim.TrimError, match="steps"):
        trim.flip_point("\n".join(bisection(lambda offset: offset < 10e-12).splitlines()[:5]))


def test_anode_still_low_at_the_trigger_fails():
    time = np.linspace(0, 20 * NS, 2001)
    trig = ramp(time, 5 * NS, 0.1 * NS, 0.0, VDD)
    anode = ramp(time, 4.5 * NS, 1 * NS, 0.0, VDD) - ramp(time, 6 * NS, 0.4 * NS, 0.0, VDD)
    with pytest.raises(trim.waveform.WaveformError, match="back at vdd"):
        trim.opening_delays(time, trig, anode, VDD, [5 * NS])


def fake_ngspice(folder, fail=""):
    """An ngspice on PATH that records when each deck starts and ends, and fails the deck named fail."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"""#!/bin/sh
echo "start $2" >> {folder}/order.txt
sleep 0.2
echo "end $2" >> {folder}/order.txt
[ "$2" = "{fail}.spice" ] && exit 1
echo "done"
""")
    script.chmod(0o755)
    return script.parent


def test_decks_run_one_at_a_time(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path)}:{trim.os.environ['PATH']}")
    outputs = trim.simulate_together(tmp_path, {"blocks": "* one", "codes": "* two"})
    assert (tmp_path / "order.txt").read_text().split("\n")[:4] == [
        "start blocks.spice", "end blocks.spice", "start codes.spice", "end codes.spice"]
    assert outputs["codes"].strip() == "done"


def test_failed_deck_ends_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, fail='blocks')}:{trim.os.environ['PATH']}")
    with pytest.raises(trim.TrimError, match="blocks"):
        trim.simulate_together(tmp_path, {"blocks": "* one", "codes": "* two"})
    assert "codes" not in (tmp_path / "order.txt").read_text()

