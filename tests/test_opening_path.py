import re
import sys

import numpy as np
import pytest
from conftest import ROOT, ramp

sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 1.8
TIMING = {"trig_half": 50 * PS, "mark_fixed": 0.3 * NS, "mark_charge": 8 * NS, "window_set": 210 * PS,
          "window": 12.3 * NS}


def opening(code):
    return TIMING["mark_fixed"] + TIMING["mark_charge"] / (trim.BASE_UNITS + code)


def whole_waves(starts, codes, window_set=True):
    """trig, open and window of a whole-circuit run that follows TIMING exactly."""
    time = np.linspace(0, starts[-1] + 20 * NS, 400001)
    trig, opened, window = (np.zeros_like(time) for _ in range(3))
    for start, code in zip(starts, codes):
        rise = start + TIMING["trig_half"]
        trig += ramp(time, start, 100 * PS, 0.0, VDD) - ramp(time, start + 4 * NS, 100 * PS, 0.0, VDD)
        moment = rise + opening(code)
        opened += ramp(time, moment - 20 * PS, 40 * PS, 0.0, VDD) - ramp(time, moment + 0.6 * NS, 40 * PS, 0.0, VDD)
        if window_set:
            set_moment = moment + TIMING["window_set"]
            close = set_moment + TIMING["window"]
            window += ramp(time, set_moment - 30 * PS, 60 * PS, 0.0, VDD) - ramp(time, close - 20 * PS, 40 * PS, 0.0, VDD)
    return {"time": time, "v(trig)": trig, "v(xdut.open)": opened, "v(xdut.window)": window}


def pwl(text, source):
    """Times and values of a PWL source in a deck's text."""
    body = re.search(rf"^{source} \S+ 0 PWL\((.*?)\)", text, re.DOTALL | re.MULTILINE).group(1)
    numbers = [float(word) for word in re.sub(r"^\+", "", body, flags=re.MULTILINE).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def window_edges(text):
    """Times of the window source's rising and falling 50% points, from its tanh edges evaluated on a fine grid."""
    block = text[text.index("Bwindow"):text.index("Rwindow")]
    expression = re.sub(r"^\+", "", block.split("(", 1)[1], flags=re.MULTILINE)
    terms = re.findall(r"([+-]?)\s*tanh\(\(time-([^)]+)\)/([^)]+)\)", expression)
    time = np.arange(0, 200 * NS, 0.2 * PS)
    value = VDD / 2 * sum((-1 if sign == "-" else 1) * np.tanh((time - float(centre)) / float(scale))
                          for sign, centre, scale in terms)
    return trim.waveform.crossings(time, value, VDD / 2, "rise"), trim.waveform.crossings(time, value, VDD / 2, "fall")


def test_large_changes_wait_a_whole_period():
    starts = trim.schedule([31, 0, 1, 2, 5, 4, 4], 6 * NS, 15 * NS)
    # code 0 after the first trigger and code 5 after code 2 wait 20 ns, the steps of one or two codes 15 ns
    assert starts == pytest.approx([6 * NS, 26 * NS, 41 * NS, 56 * NS, 76 * NS, 91 * NS, 106 * NS])


def test_whole_timing_is_read_back():
    starts, codes = [6 * NS, 26 * NS, 46 * NS], [0, 16, 31]
    timing = trim.whole_timing(whole_waves(starts, codes), VDD, starts, codes)
    for name, value in TIMING.items():
        assert timing[name] == pytest.approx(value, rel=1e-3), name


def test_whole_timing_in_either_order():
    starts = [6 * NS, 26 * NS]
    first = trim.whole_timing(whole_waves(starts, [31, 0]), VDD, starts, [31, 0])
    second = trim.whole_timing(whole_waves(starts, [0, 31]), VDD, starts, [0, 31])
    assert first["mark_charge"] == pytest.approx(TIMING["mark_charge"], rel=1e-3)
    assert second["mark_charge"] == pytest.approx(TIMING["mark_charge"], rel=1e-3)


def test_window_set_ahead_of_a_falling_mark():
    """The trim search times the window from anode_a0's fall, which comes after the window's set."""
    starts, codes = [6 * NS, 26 * NS], [0, 16]
    waves = whole_waves(starts, codes)
    waves["v(anode_a0)"] = VDD - waves["v(xdut.open)"]
    waves["v(anode_a0)"] = np.interp(waves["time"] - 300 * PS, waves["time"], waves["v(anode_a0)"])
    timing = trim.whole_timing(waves, VDD, starts, codes, mark=("anode_a0", "fall"))
    assert timing["window_set"] == pytest.approx(TIMING["window_set"] - 300 * PS, abs=0.5 * PS)
    assert timing["mark_fixed"] == pytest.approx(TIMING["mark_fixed"] + 300 * PS, abs=0.5 * PS)


def test_one_code_cannot_be_fitted():
    starts = [6 * NS, 26 * NS]
    with pytest.raises(trim.TrimError, match="one code"):
        trim.whole_timing(whole_waves(starts, [16, 16]), VDD, starts, [16, 16])


def test_missing_window_fails():
    starts = [6 * NS, 26 * NS]
    with pytest.raises(trim.waveform.WaveformError, match="window"):
        trim.whole_timing(whole_waves(starts, [0, 16], window_set=False), VDD, starts, [0, 16])


def test_window_follows_each_mark_and_closes_as_in_the_whole_circuit():
    codes = [31, 0, 1]
    starts = trim.schedule(codes, 6 * NS, 10 * NS)
    sets, closes = window_edges(trim.path_sources(codes, starts, TIMING, VDD))
    assert len(sets) == len(closes) == 3
    for start, code, moment in zip(starts, codes, sets):
        assert moment - start == pytest.approx(TIMING["trig_half"] + opening(code) + TIMING["window_set"], abs=0.5 * PS)
    # the whole circuit's window closes this long before its next trigger, 20 ns after its own
    for start, following, code, close in zip(starts, starts[1:], codes, closes):
        idle = trim.WHOLE_PERIOD - (TIMING["trig_half"] + opening(code) + TIMING["window_set"] + TIMING["window"])
        assert following - close == pytest.approx(idle, abs=0.5 * PS)


def test_window_too_short_for_the_period_fails():
    timing = dict(TIMING, window=10.5 * NS)
    with pytest.raises(trim.TrimError, match="would last"):
        trim.path_sources([31, 0, 1], trim.schedule([31, 0, 1], 6 * NS, 10 * NS), timing, VDD)


def test_reference_rises_after_each_trigger():
    codes = [31, 16]
    starts = trim.schedule(codes, 6 * NS, 10 * NS)
    text = trim.path_sources(codes, starts, TIMING, VDD, reference=1 * NS)
    rises = trim.waveform.crossings(*pwl(text, "Vref"), VDD / 2, "rise")
    assert np.array(rises) - np.array(starts) == pytest.approx([1.05 * NS] * 2, abs=0.5 * PS)
    assert "Vref" not in trim.path_sources(codes, starts, TIMING, VDD)


def test_overlapping_windows_fail():
    with pytest.raises(trim.TrimError, match="overlap"):
        trim.path_sources([31, 0], [6 * NS, 26 * NS], dict(TIMING, window=25 * NS), VDD)


def test_opening_path_copies_the_macro():
    """Every instance and wire estimate of the macro that the opening path keeps is the macro's own line."""
    def lines(path):
        return {line.split()[0]: line for line in path.read_text().splitlines() if re.match(r"[XC]\w+ ", line)}

    macro = lines(ROOT / "cells" / "meagate.spice")
    path = lines(ROOT / "benches" / "opening_path.spice")
    kept = {name: line for name, line in macro.items() if name not in ("Xbias", "Xwindow", "Xholdoff", "Xtree")}
    # the forced logic leaves cal unconnected, so the opening path ties it low
    kept["Xtrim"] = kept["Xtrim"].replace(" cal ", " vss ")
    assert len(kept) == len(macro) - 4
    for name, line in kept.items():
        assert path.get(name) == line, name
