"""Trim search at 27 C on the whole circuit, then the trimmed delay at the run's temperature."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import waveform  # noqa: E402

PERIOD = 25e-9
FIRST = 10e-9
SEARCH_TRIGGERS = 7
TARGET = 1e-9
UNTRIMMED = 16
REF_OFFSETS = range(-60, 62, 2)


class TrimError(RuntimeError):
    """A simulation that failed or left a figure unmeasured."""


# NETLIST
def standard_cells():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not kit.is_file():
        raise TrimError(f"{kit}: no standard-cell netlist")
    return kit


def resolve(path, work):
    """A copy of a cell file with $ROOT filled in and its includes made absolute, in the work folder."""
    text = path.read_text().replace("$ROOT", str(ROOT))
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {resolve(path.parent / match.group(1), work)}"
        lines.append(line)
    copy = work / f"{path.stem}.resolved.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def forced_logic(work):
    """The trim logic replaced by fixed levels on the same standard cells, for sweeps of the code."""
    cells = "\n".join(f"Xcode{k} forced{k} vss vss vdd vdd code{k} sky130_fd_sc_hd__buf_2" for k in range(5))
    path = work / "trim_logic_forced.spice"
    path.write_text(
        ".global forced0 forced1 forced2 forced3 forced4\n"
        ".subckt trim_logic window cal rst_n early code0 code1 code2 code3 code4 half done rst vdd vss\n"
        f"{cells}\n"
        "Vhalf half vss 0\n"
        "Vdone done vss 0\n"
        "Xrst rst_n vss vss vdd vdd rst sky130_fd_sc_hd__inv_2\n"
        ".ends trim_logic\n"
    )
    return path


# DECKS
def trigger_source(count):
    """Trigger and reference, 4 ns pulses through 50 ohm with 100 ps edges; ref lags trig by exactly 1.000 ns."""
    def pwl(delay):
        points = ["0 0"]
        for n in range(count):
            start = FIRST + n * PERIOD + delay
            points += [f"{start:.4e} 0", f"{start + 100e-12:.4e} {{vdd}}", f"{start + 4.1e-9:.4e} {{vdd}}", f"{start + 4.2e-9:.4e} 0"]
        return " ".join(points)

    return (
        f"Vtrig trig_source 0 PWL({pwl(0)})\nRtrig trig_source trig 50\n"
        f"Vref ref_source 0 PWL({pwl(TARGET)})\nRref ref_source ref 50\n"
    )


def circuit(top, count, temperature, cal):
    spads = "\n".join(
        f"Vphoton_{side}{n} photon_{side}{n} 0 0\nXspad_{side}{n} anode_{side}{n} photon_{side}{n} spad"
        for side in "ab" for n in range(8)
    )
    anodes = " ".join(f"anode_{side}{n}" for side in "ab" for n in range(8))
    # gear: the SPAD models' cathode branches stall the trapezoidal step in the search
    return f"""* trim bench
.include {os.environ["SIGNOFF_HEADER"]}
.temp {temperature}
.option method=gear
.include {standard_cells()}
.include {os.environ["SIGNOFF_NETLIST"]}
.include {ROOT / "benches/spad.spice"}
.include {top}

* SUPPLY, BIAS AND CONTROL
Vdd vdd 0 PWL(0 0 1n {{vdd}})
Ibias vdd ibias 10u
Vrst rst_source 0 PWL(0 0 2n 0 2.1n {{vdd}})
Rrst rst_source rst_n 50
Vcal cal_source 0 {"PWL(0 0 3n 0 3.1n {vdd})" if cal else "0"}
Rcal cal_source cal 50
{trigger_source(count)}
* SPADS, NO PHOTONS
{spads}

Xdut trig ref ibias cal rst_n {anodes} out code0 code1 code2 code3 code4 cal_done vdd 0 meagate
Cout out 0 50f
"""


def search_deck(work, top):
    stop = FIRST + SEARCH_TRIGGERS * PERIOD
    return circuit(top, SEARCH_TRIGGERS, 27, cal=True) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(trig) v(anode_a0) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_done) v(xdut.early)
tran 10p {stop:.4e}
wrdata {work / "search.txt"} v(trig) v(anode_a0) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_done) v(xdut.early)
.endc
.end
"""


def code_deck(work, top, code, vdd):
    """Two triggers at a fixed code, since the first period after the supply ramp opens late."""
    forced = "\n".join(f"Vforced{k} forced{k} 0 {vdd * ((code >> k) & 1)}" for k in range(5))
    return circuit(top, 2, os.environ["SIGNOFF_TEMP"], cal=False).replace(
        "* SUPPLY, BIAS AND CONTROL", f"* FORCED CODE\n{forced}\n\n* SUPPLY, BIAS AND CONTROL"
    ) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(trig) v(anode_a0)
tran 5p {FIRST + PERIOD + 3e-9:.4e}
wrdata {work / f"code{code}.txt"} v(trig) v(anode_a0)
.endc
.end
"""


def arbiter_deck(work, anode_points, anode_half):
    """The arbiter alone on the anode edge recorded in the circuit, ref stepped across it."""
    first_ref = anode_half - 1.5e-9
    runs = []
    for offset in REF_OFFSETS:
        edge = anode_half + offset * 1e-12 - 50e-12
        runs.append(
            f"alter @vref[pwl] = [ 0 0 {first_ref:.5e} 0 {first_ref + 100e-12:.5e} {{vdd}} {first_ref + 600e-12:.5e} {{vdd}}"
            f" {first_ref + 700e-12:.5e} 0 {edge:.5e} 0 {edge + 100e-12:.5e} {{vdd}} ]\n"
            f"tran 2p {anode_half + 600e-12:.5e}\n"
            f"wrdata {work / f'ref{offset}.txt'} v(ref) v(anode) v(early)\ndestroy all"
        )
    vdd = float(os.environ["SIGNOFF_VDD"])
    return f"""* arbiter flip point
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
* the anode replays the circuit's own edge, so the comparator's kickback onto it is left out
Vanode anode 0 PWL({anode_points})
Vref ref_source 0 PWL(0 0 1n 0 2n 0 3n 0 4n 0 5n 0)
Rref ref_source ref 50
Vdd vdd 0 {vdd}
Vrst rst 0 0
Xarbiter anode ref rst early vdd 0 arbiter
Cearly early 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(runs).replace("{vdd}", str(vdd))}
.endc
.end
"""


def simulate(work, name, deck):
    path = work / f"{name}.spice"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "Eta0" not in line]
    if result.returncode != 0 or errors:
        raise TrimError(f"{name}: ngspice failed: {(errors or ['exit ' + str(result.returncode)])[0]}")


# MEASUREMENTS
def opening_delays(time, trig, anode, vdd, triggers):
    """Gate-opening delay of the given triggers: trig at 50% on the pin to anode_a0 at 50% of vdd."""
    delays = []
    for n in triggers:
        start = FIRST + n * PERIOD
        rise = waveform.first_crossing(time, trig, vdd / 2, "rise", start - 1e-9, "trig")
        fall = waveform.first_crossing(time, anode, vdd / 2, "fall", rise, "anode_a0")
        if fall > start + PERIOD / 2:
            raise waveform.WaveformError(f"anode_a0 did not open after the trigger at {start * 1e9:.1f} ns")
        delays.append(fall - rise)
    return delays


def level(time, value, moment, vdd, what):
    sample = float(np.interp(moment, time, value))
    if abs(sample - vdd / 2) < 0.3 * vdd:
        raise waveform.WaveformError(f"{what} is undecided at {moment * 1e9:.1f} ns ({sample:.2f} V)")
    return sample > vdd / 2


def run_search(work, top, vdd):
    simulate(work, "search", search_deck(work, top))
    waves = waveform.read(work / "search.txt")
    time = waves["time"]

    def at(name, moment):
        return level(time, waveform.signal(waves, f"v({name})"), moment, vdd, name)

    delays = opening_delays(time, waveform.signal(waves, "v(trig)"), waveform.signal(waves, "v(anode_a0)"), vdd, range(SEARCH_TRIGGERS))
    for n, delay in enumerate(delays):
        early = at("xdut.early", FIRST + n * PERIOD + 5e-9)
        print(f"trial {n}: delay {delay * 1e12:.1f} ps, early {int(early)}", file=sys.stderr)
    if not at("cal_done", time[-1]):
        raise TrimError("the search did not finish")
    return sum(int(at(f"code{k}", time[-1])) << k for k in range(5))


def run_sweep(work, top, codes, vdd):
    delays = {}
    for code in codes:
        simulate(work, f"code{code}", code_deck(work, top, code, vdd))
        waves = waveform.read(work / f"code{code}.txt")
        time = waves["time"]
        delays[code] = opening_delays(time, waveform.signal(waves, "v(trig)"), waveform.signal(waves, "v(anode_a0)"), vdd, [1])[0]
    return delays


def run_flip(work, code, vdd):
    """Flip point of the arbiter, anode at 50% minus ref at 50%, from a 2 ps sweep of ref."""
    waves = waveform.read(work / f"code{code}.txt")
    time, anode = waves["time"], waveform.signal(waves, "v(anode_a0)")
    anode_half = waveform.first_crossing(time, anode, vdd / 2, "fall", FIRST + PERIOD, "anode_a0")
    window = (time > anode_half - 2e-9) & (time < anode_half + 1e-9)
    start = time[window][0]
    points = "\n+ ".join(f"{t - start + 1e-9:.6e} {v:.6f}" for t, v in zip(time[window], anode[window]))
    anode_half = anode_half - start + 1e-9
    simulate(work, "arbiter", arbiter_deck(work, f"0 {anode[window][0]:.6f}\n+ {points}", anode_half))
    points = []
    for offset in REF_OFFSETS:
        run = waveform.read(work / f"ref{offset}.txt")
        t, ref, early = run["time"], waveform.signal(run, "v(ref)"), waveform.signal(run, "v(early)")
        ref_half = waveform.crossings(t, ref, vdd / 2, "rise")
        if len(ref_half) != 2:
            raise waveform.WaveformError(f"ref offset {offset} ps: expected two ref edges")
        if level(t, early, ref_half[0] + 1e-9, vdd, "early after the first ref edge"):
            raise TrimError("the arbiter called a high anode early")
        late_half = waveform.first_crossing(t, waveform.signal(run, "v(anode)"), vdd / 2, "fall", 0, "anode")
        points.append((late_half - ref_half[1], level(t, early, t[-1], vdd, "early")))
    flips = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if a[1] != b[1]]
    if len(flips) != 1:
        raise TrimError(f"the arbiter flipped {len(flips)} times across the ref sweep")
    return flips[0]


def main():
    work = waveform.run_folder().resolve()
    work.mkdir(parents=True, exist_ok=True)
    vdd = waveform.supply()
    cells = ROOT / "cells"
    search_top = resolve(cells / "meagate.spice", work)
    sweep_top = work / "meagate.forced.spice"
    sweep_top.write_text(search_top.read_text().replace(
        f".include {work / 'trim_logic.resolved.spice'}", f".include {forced_logic(work)}"))

    code = run_search(work, search_top, vdd)
    neighbours = [c for c in (code - 1, code, code + 1) if 0 <= c <= 31]
    codes = sorted(set([UNTRIMMED, 0, 31] + neighbours))
    delays = run_sweep(work, sweep_top, codes, vdd)
    flip = run_flip(work, code, vdd)

    waveform.report("untrimmed_ps", delays[UNTRIMMED] * 1e12)
    waveform.report("code", code)
    waveform.report("error_ps", abs(delays[code] - TARGET) * 1e12)
    for name, neighbour in (("below", code - 1), ("chosen", code), ("above", code + 1)):
        if neighbour in delays:
            waveform.report(f"delay_{name}_ps", delays[neighbour] * 1e12)
    waveform.report("d0_ps", delays[0] * 1e12)
    waveform.report("d31_ps", delays[31] * 1e12)
    straddle = [abs(delays[a] - delays[a + 1]) for a in neighbours[:-1]
                if min(delays[a], delays[a + 1]) <= TARGET <= max(delays[a], delays[a + 1])]
    local = [abs(delays[a] - delays[a + 1]) for a in neighbours[:-1]]
    waveform.report("step_ps", (straddle or local)[0] * 1e12)
    waveform.report("flip_ps", flip * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (TrimError, waveform.WaveformError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
