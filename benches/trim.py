"""Trim search at 27 C on the whole circuit, then the trimmed delay and the arbiter's flip point at the run's temperature."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import waveform  # noqa: E402

TARGET = 1e-9
UNTRIMMED = 16

# SEARCH DECK TIMING
SEARCH_FIRST = 26e-9
SEARCH_PERIOD = 20e-9
SEARCH_TRIGGERS = 8

# CODE DECK TIMING
CODES_FIRST = 6e-9
CODES_PERIOD = 10e-9  # after a change of one or two codes
CODE_ORDER = ["dummy", "untrimmed", "longest", "shortest", "below", "above", "settle", "chosen"]
CODE_CHANGE = 3e-9  # after the trigger before, once its opening is over
CODE_EDGE = 50e-12

# OPENING PATH DECKS
WHOLE_PERIOD = 20e-9  # the trigger period of the whole-circuit decks
SMALL_CHANGE = 2  # codes, a change that ibias recovers from within a short period
TAIL = 4e-9  # after the last trigger, past its opening at every corner
BASE_UNITS = 11  # base units of the delay line, always on
TRIGGER_EDGE = 100e-12
TRIGGER_WIDTH = 4e-9
WINDOW_RISE = 41e-12  # tanh time constant, the window buffer's 57 ps from 20 to 80% at tt
WINDOW_FALL = 32e-12  # its 44 ps from 80 to 20%

# ARBITER DECK
ANODE_HALF = 1.6e-9  # where trim_arbiter.spice expects the replayed anode's 50% point
BRACKET = (-100e-12, 100e-12)  # the first two offsets of trim_arbiter.spice
BISECTION_STEPS = 11  # two bracket runs, then 200 ps halved to 0.39 ps, far under the trim step
DECIDED = 0.1  # early must be within this fraction of vdd from a rail 1 ns after a ref edge
AGREEMENT = 40e-12  # a decision on a gate further than this from 1.00 ns must be the right one


class TrimError(RuntimeError):
    """A simulation that failed or left a figure unmeasured."""


# NETLIST
def standard_cells():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not kit.is_file():
        raise TrimError(f"{kit}: no standard-cell netlist")
    return kit


def resolve(path, work, replace=None):
    """A copy of a cell file with $ROOT filled in and its includes made absolute, in the work folder."""
    replace = replace or {}
    text = path.read_text().replace("$ROOT", str(ROOT))
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            name = match.group(1)
            target = replace[name] if name in replace else resolve(path.parent / name, work, replace)
            line = f".include {target}"
        lines.append(line)
    copy = work / f"{path.stem}.resolved.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def macro(work, logic):
    """The resolved macro with its trim logic: cells/trim_logic.spice acting, or benches/trim_forced.spice forced."""
    top = resolve(ROOT / "cells" / "meagate.spice", work)
    combined = work / f"meagate.{Path(logic).stem}.spice"
    combined.write_text(f".include {resolve(ROOT / logic, work)}\n.include {top}\n")
    return combined


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def fill(deck, top, temperature, params=None):
    """A bench deck with the run's netlists, temperature and parameters filled in."""
    text = (ROOT / "benches" / deck).read_text()
    for key, value in {"@HEADER@": environment("SIGNOFF_HEADER"), "@NETLIST@": environment("SIGNOFF_NETLIST"),
                       "@CELLS@": standard_cells(), "@TOP@": top}.items():
        text = text.replace(key, str(value))
    text, count = re.subn(r"^\.temp .*$", f".temp {temperature}", text, flags=re.MULTILINE)
    if count != 1:
        raise TrimError(f"{deck}: expected one .temp line")
    for name, value in (params or {}).items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text)
        if count != 1:
            raise TrimError(f"{deck}: expected one parameter {name}")
    return text


def forced_sources(codes, vdd, starts):
    """One PWL per code bit: codes[0] for the first trigger, then each code from CODE_CHANGE after the trigger before."""
    lines = []
    for bit in range(5):
        level = lambda code: vdd * ((code >> bit) & 1)  # noqa: E731
        points = [(0.0, level(codes[0]))]
        for n, code in enumerate(codes[1:], start=1):
            change = starts[n - 1] + CODE_CHANGE
            points += [(change, level(codes[n - 1])), (change + CODE_EDGE, level(code))]
        pairs = "\n+ ".join(f"{t:.4e} {v:.4f}" for t, v in points)
        lines.append(f"Vforced{bit} forced{bit} 0 PWL(\n+ {pairs})")
    return "\n".join(lines)


def uniform_starts(count, first, period):
    return [first + n * period for n in range(count)]


# OPENING PATH
def schedule(codes, first, period):
    """Trigger starts of an opening-path deck, one code a trigger.

    A code change kicks ibias, and the kick decays over several ns. After the first trigger, whose period also holds
    the supply's settling, and after any change of more than SMALL_CHANGE codes, the next trigger waits the whole
    circuit's period, so ibias recovers as far as it does there. A change of one or two codes kicks ibias by a tenth
    of a mV, which is gone within the given short period.
    """
    starts = [first]
    for previous, code in zip(codes, codes[1:]):
        large = len(starts) == 1 or abs(code - previous) > SMALL_CHANGE
        starts.append(starts[-1] + (WHOLE_PERIOD if large else period))
    return starts


def whole_timing(waves, vdd, starts, codes, mark=("xdut.open", "rise")):
    """The window timer's set against a mark of the opening, from periods of a whole-circuit transient.

    trig_half is trig's 50% point after each start, mark_fixed and mark_charge fit the mark's time after trig as
    mark_fixed + mark_charge / (BASE_UNITS + code), window_set is the window's set after the mark and window its width.
    """
    time = waves["time"]
    trig, window = waveform.signal(waves, "trig"), waveform.signal(waves, "xdut.window")
    name, edge = mark
    halves, marks, sets, widths = [], [], [], []
    for start in starts:
        rise = waveform.first_crossing(time, trig, vdd / 2, "rise", start - 1e-9, "trig")
        moment = waveform.first_crossing(time, waveform.signal(waves, name), vdd / 2, edge, rise, name)
        set_moment = waveform.first_crossing(time, window, vdd / 2, "rise", moment - 1e-9, "window")
        close = waveform.first_crossing(time, window, vdd / 2, "fall", set_moment, "window")
        if set_moment > moment + 1e-9 or close > rise + WHOLE_PERIOD:
            raise TrimError(f"the window after the trigger at {start * 1e9:.1f} ns did not follow {name} "
                            "within its period")
        halves.append(rise - start)
        marks.append(moment - rise)
        sets.append(set_moment - moment)
        widths.append(close - set_moment)
    if len(set(codes)) < 2:
        raise TrimError("the opening is timed at one code only, so its fit against code is unknown")
    charge, fixed = np.polyfit([1 / (BASE_UNITS + code) for code in codes], marks, 1)
    return {"trig_half": float(np.mean(halves)), "mark_fixed": float(fixed), "mark_charge": float(charge),
            "window_set": float(np.mean(sets)), "window": float(np.mean(widths))}


def pulses(starts, delay, vdd):
    """A PWL of the bench's 4 ns pulses with 100 ps edges, each rising delay after a start."""
    points = [(0.0, 0.0)]
    for start in starts:
        rise = start + delay
        points += [(rise, 0.0), (rise + TRIGGER_EDGE, vdd), (rise + TRIGGER_EDGE + TRIGGER_WIDTH, vdd),
                   (rise + 2 * TRIGGER_EDGE + TRIGGER_WIDTH, 0.0)]
    return "\n+ ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def path_sources(codes, starts, timing, vdd, reference=None):
    """trig, the forced code, and the window, hold-off and pre-arm sources of an opening-path deck, and ref rising
    reference after each trigger's start if it is given.

    Each window is set window_set after the fitted mark of its code, as the window timer sets it, and closes as long
    before the next trigger as the whole circuit's window does. At a 20 ns period the anode at ss_cold, and the
    arbiter's floating nodes at every corner, are still settling from the close before at the next trigger, and an
    opening moves with them. The window's width itself does not reach the opening.

    The window's edges are tanh curves, which set no breakpoint. The corners of a PWL edge, 100 ps ahead of the
    anode's 50% point, cut the solver's step during the anode's fall and put every opening 0.8 ps early at tt.
    """
    sources = [f"Vtrig trig_source 0 PWL(\n+ {pulses(starts, 0.0, vdd)})", "Rtrig trig_source trig 50"]
    if reference is not None:
        sources += [f"Vref ref_source 0 PWL(\n+ {pulses(starts, reference, vdd)})", "Rref ref_source ref 50"]
    sources.append(forced_sources(codes, vdd, starts))

    edges, close = [], 0.0
    for start, following, code in zip(starts, starts[1:] + [starts[-1] + WHOLE_PERIOD], codes):
        moment = start + timing["trig_half"] + timing["mark_fixed"] + timing["mark_charge"] / (BASE_UNITS + code)
        moment += timing["window_set"]
        width = timing["window"] - (WHOLE_PERIOD - (following - start))
        if width < 1e-9:
            raise TrimError(f"the window after the trigger at {start * 1e9:.1f} ns would last {width * 1e9:.2f} ns")
        if moment < close + 1e-9:
            raise TrimError("the window's sets overlap")
        close = moment + width
        edges.append(f"tanh((time-{moment:.5e})/{WINDOW_RISE:.3e}) - tanh((time-{close:.5e})/{WINDOW_FALL:.3e})")
    sources += [f"Bwindow window_source 0 V={{vdd}}/2*(\n+ " + "\n+ + ".join(edges) + ")",
                "Rwindow window_source window 50",
                "Vholdoff holdoff_source 0 0", "Rholdoff holdoff_source holdoff 50",
                "Vprearm prearm_source 0 0", "Rprearm prearm_source prearm 50"]
    return "\n".join(sources)


def simulate(work, name, deck):
    return simulate_together(work, {name: deck})[name]


def simulate_together(work, decks):
    """Decks that do not depend on each other, one ngspice process at a time in their given order.

    signoff gives each run one core, so a second process at once would only share it. The first failed deck ends the
    run, since no figure can be made without it.
    """
    outputs = {}
    for name, deck in decks.items():
        (work / f"{name}.spice").write_text(deck)
        with open(work / f"{name}.log", "w") as log:
            returncode = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=work, stdout=log,
                                        stderr=subprocess.STDOUT).returncode
        outputs[name] = (work / f"{name}.log").read_text()
        errors = [line for line in outputs[name].splitlines()
                  if re.search(r"\berror\b", line, re.IGNORECASE) and "Eta0" not in line]
        if returncode != 0 or errors:
            raise TrimError(f"{name}: ngspice failed: {(errors or ['exit ' + str(returncode)])[0]}")
    return outputs


# MEASUREMENTS
def opening_delays(time, trig, anode, vdd, starts):
    """Gate-opening delay after each trigger start: trig at 50% on the pin to anode_a0 at 50% of vdd."""
    delays = []
    for start in starts:
        rise = waveform.first_crossing(time, trig, vdd / 2, "rise", start - 1e-9, "trig")
        if np.interp(rise, time, anode) < 0.9 * vdd:
            raise waveform.WaveformError(f"anode_a0 was not back at vdd by the trigger at {start * 1e9:.1f} ns")
        fall = waveform.first_crossing(time, anode, vdd / 2, "fall", rise, "anode_a0")
        if fall > rise + 5e-9:
            raise waveform.WaveformError(f"anode_a0 did not open after the trigger at {start * 1e9:.1f} ns")
        delays.append(fall - rise)
    return delays


def level(time, value, moment, vdd, what):
    """A logic level at a moment, which must be within DECIDED of a rail."""
    sample = float(np.interp(moment, time, value))
    if min(abs(sample), abs(vdd - sample)) > DECIDED * vdd:
        raise TrimError(f"{what} is undecided at {moment * 1e9:.3f} ns ({sample:.2f} V)")
    return sample > vdd / 2


def check_decision(early, delay, what):
    """A decision that disagrees with a delay well away from 1.00 ns means the arbiter cannot decide yet."""
    if abs(delay - TARGET) > AGREEMENT and early != (delay < TARGET):
        raise TrimError(f"{what}: a {delay * 1e12:.1f} ps opening was called {'early' if early else 'late'}")


def run_search(work, top, vdd):
    simulate(work, "search", fill("trim_search.spice", top, 27))
    waves = waveform.read(work / "search.txt")
    time = waves["time"]
    signal = lambda name: waveform.signal(waves, f"v({name})")  # noqa: E731
    starts = [SEARCH_FIRST + n * SEARCH_PERIOD for n in range(SEARCH_TRIGGERS)]
    delays = opening_delays(time, signal("trig"), signal("anode_a0"), vdd, starts)
    refs = waveform.crossings(time, signal("ref"), vdd / 2, "rise")
    windows = waveform.crossings(time, signal("xdut.window"), vdd / 2, "fall")
    if len(refs) != SEARCH_TRIGGERS:
        raise TrimError(f"search: {len(refs)} ref edges, expected {SEARCH_TRIGGERS}")

    decisions, codes = [], []
    for n, (start, delay, ref) in enumerate(zip(starts, delays, refs)):
        code = sum(int(level(time, signal(f"code{k}"), start, vdd, f"code{k}")) << k for k in range(5))
        codes.append(code)
        early = level(time, signal("xdut.early"), ref + 1e-9, vdd, f"early after ref edge {n}")
        closed = [edge for edge in windows if start < edge < start + SEARCH_PERIOD]
        if not closed:
            raise TrimError(f"search: the window of trigger {n} did not close before the next trigger")
        print(f"search trigger {n}: code {code}, delay {delay * 1e12:.1f} ps, early {int(early)}")
        check_decision(early, delay, f"search trigger {n}")
        decisions.append((code, delay, early))

    end = time[-1]
    done = level(time, signal("cal_done"), end, vdd, "cal_done")
    code = sum(int(level(time, signal(f"code{k}"), end, vdd, f"code{k}")) << k for k in range(5))
    return code, done, decisions[0], whole_timing(waves, vdd, starts, codes, mark=("anode_a0", "fall"))


def run_codes(work, path, vdd, code, timing):
    """The codes of CODE_ORDER on the opening path at the run's temperature, timed as the search's whole circuit.

    The arbiter's floating nodes and, at ss_cold, the anode are still settling from the close before at the next
    trigger, so each window closes as long before the next trigger as the search's window did: with a 2 ns window
    and the anode back at vdd, code 6 opened 5.3 ps later at tt, from the arbiter's state at ref's edge.
    """
    codes = {"dummy": 31, "untrimmed": UNTRIMMED, "longest": 0, "shortest": 31, "below": max(code - 1, 0),
             "above": min(code + 1, 31), "settle": code, "chosen": code}
    sequence = [codes[name] for name in CODE_ORDER]
    starts = schedule(sequence, CODES_FIRST, CODES_PERIOD)
    deck = fill("trim_codes.spice", path, environment("SIGNOFF_TEMP"))
    deck = deck.replace("@SOURCES@", path_sources(sequence, starts, timing, vdd, reference=TARGET))
    simulate(work, "codes", deck.replace("@STOP@", f"{(starts[-1] + TAIL) * 1e9:.0f}n"))
    waves = waveform.read(work / "codes.txt")
    delays = opening_delays(waves["time"], waveform.signal(waves, "v(trig)"), waveform.signal(waves, "v(anode_a0)"),
                            vdd, starts[1:])
    measured = {name: delay for name, delay in zip(CODE_ORDER[1:], delays) if name != "settle"}
    return {codes[name]: delay for name, delay in measured.items()}, waves, starts[CODE_ORDER.index("chosen")]


def anode_replay(work, waves, start, vdd):
    """anode_a0 at the chosen code as a PWL source, its 50% point moved to ANODE_HALF."""
    time, anode = waves["time"], waveform.signal(waves, "v(anode_a0)")
    half = waveform.first_crossing(time, anode, vdd / 2, "fall", start, "anode_a0")
    window = (time > half - 1.55e-9) & (time < half + 1.4e-9)
    shifted = time[window] - half + ANODE_HALF
    points = "\n+ ".join(f"{t:.6e} {v:.6f}" for t, v in zip(shifted, anode[window]))
    (work / "anode_edge.spice").write_text(
        f".param thalf={ANODE_HALF:.4e}\nVanode anode 0 PWL(0 {anode[window][0]:.6f}\n+ {points})\n")


def flip_point(output):
    """Flip point from the bisection lines of trim_arbiter.spice: the anode's 50% time minus ref's 50% time halfway
    between the latest offset called early and the earliest called late."""
    steps = [[float(word) for word in line.split()[1:]] for line in output.splitlines() if line.startswith("bisect ")]
    if len(steps) != BISECTION_STEPS or any(len(step) != 6 for step in steps):
        raise TrimError(f"arbiter: {len(steps)} complete bisection steps, expected {BISECTION_STEPS}")
    early_side, late_side = [], []
    for offset, first_ref, second_ref, first_early, second_early, supply in steps:
        for value, what in ((first_early, "the first ref edge"), (second_early, "the second ref edge")):
            if min(abs(value), abs(supply - value)) > DECIDED * supply:
                raise TrimError(f"arbiter: early undecided 1 ns after {what} at offset {offset * 1e12:.2f} ps ({value:.2f} V)")
        if first_early > supply / 2:
            raise TrimError("arbiter: a high anode was called early")
        (early_side if second_early > supply / 2 else late_side).append(ANODE_HALF - second_ref)
    if not steps[0][4] > steps[0][5] / 2 or steps[1][4] > steps[1][5] / 2:
        raise TrimError(f"arbiter: the flip point is outside {BRACKET[0] * 1e12:.0f} to {BRACKET[1] * 1e12:.0f} ps")
    if max(early_side) > min(late_side):
        raise TrimError("arbiter: early and late decisions overlap")
    return (max(early_side) + min(late_side)) / 2


def run_flip(work):
    return flip_point(simulate(work, "arbiter", fill("trim_arbiter.spice", "", environment("SIGNOFF_TEMP"))))


def main():
    work = waveform.run_folder().resolve()
    work.mkdir(parents=True, exist_ok=True)
    vdd = waveform.supply()
    search_top = macro(work, "cells/trim_logic.spice")
    path = resolve(ROOT / "benches" / "opening_path.spice", work)

    code, done, (first_code, first_delay, first_early), timing = run_search(work, search_top, vdd)
    waveform.report("first_delay_ps", first_delay * 1e12)
    waveform.report("first_early", int(first_early))
    waveform.report("first_code", first_code)
    waveform.report("code", code)
    waveform.report("cal_done", int(done))
    if not done:
        raise TrimError("the search did not raise cal_done")
    waveform.report("anode_to_window_ps", timing["window_set"] * 1e12)
    waveform.report("window_ns", timing["window"] * 1e9)

    delays, waves, chosen_start = run_codes(work, path, vdd, code, timing)
    anode_replay(work, waves, chosen_start, vdd)
    flip = run_flip(work)

    waveform.report("untrimmed_ps", delays[UNTRIMMED] * 1e12)
    waveform.report("error_ps", abs(delays[code] - TARGET) * 1e12)
    for name, neighbour in (("below", code - 1), ("chosen", code), ("above", code + 1)):
        if neighbour in delays:
            waveform.report(f"delay_{name}_ps", delays[neighbour] * 1e12)
    waveform.report("d0_ps", delays[0] * 1e12)
    waveform.report("d31_ps", delays[31] * 1e12)
    neighbours = sorted(c for c in (code - 1, code, code + 1) if c in delays)
    straddle = [abs(delays[a] - delays[a + 1]) for a in neighbours[:-1]
                if min(delays[a], delays[a + 1]) <= TARGET <= max(delays[a], delays[a + 1])]
    local = [abs(delays[a] - delays[a + 1]) for a in neighbours[:-1]]
    waveform.report("step_ps", (straddle or local)[0] * 1e12)
    waveform.report("flip_ps", flip * 1e12)


if __name__ == "__main__":
    try:
        main()
        waveform.report_cpu()
    except (TrimError, waveform.WaveformError, KeyError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
