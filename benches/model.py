"""The model's parameters from block simulations, the model's 32 codes in Icarus, and the same codes on transistors."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import waveform  # noqa: E402
import trim  # noqa: E402

CODES = 32
N_BASE = 11  # base units of the delay line, always on
UNTRIMMED = 16

# BLOCK DECK TIMING
BLOCKS_FIRST = 6e-9
BLOCKS_PERIOD = 20e-9
IBIAS_LOW = 10e-6
IBIAS_HIGH = 38e-6  # base units near code 31's current at 10 uA; a 30 uA step gave 18.3 ps at tt against 15.6

# SWEEP DECK TIMING
SWEEP_FIRST = 6e-9
SWEEP_PERIOD = 20e-9
SWEEP_DUMMY = 31
CODE_CHANGE = 3e-9  # after the trigger before, once its opening is over, so ibias settles for 17 ns
CODE_EDGE = 50e-12

MODEL_RESOLUTION = 1.5e-3  # ns, the driver's timed delay against the model's own figure at a 1 ps precision

UNIT_CURRENT = "@m.xdut.xdelay.xmbase0.msky130_fd_pr__nfet_01v8[id]"


class ModelError(RuntimeError):
    """A simulation, a measurement or the model run that failed."""


# NETLIST
def forced_top(work):
    """The macro with its trim logic replaced by forced code levels, as in the trim bench's code sweep."""
    top = trim.resolve(ROOT / "cells" / "meagate.spice", work)
    forced = work / "meagate.forced.spice"
    forced.write_text(top.read_text().replace(
        f".include {work / 'trim_logic.resolved.spice'}", f".include {ROOT / 'benches/trim_forced.spice'}"))
    if forced.read_text() == top.read_text():
        raise ModelError("the forced trim logic did not replace the search logic")
    return forced


def forced_sources(codes, vdd):
    """One PWL per code bit: codes[0] for the first trigger, then each code from 3 ns after the trigger before."""
    lines = []
    for bit in range(5):
        level = lambda code: vdd * ((code >> bit) & 1)  # noqa: E731
        points = [(0.0, level(codes[0]))]
        for n, code in enumerate(codes[1:], start=1):
            change = SWEEP_FIRST + (n - 1) * SWEEP_PERIOD + CODE_CHANGE
            points += [(change, level(codes[n - 1])), (change + CODE_EDGE, level(code))]
        pairs = "\n+ ".join(f"{t:.4e} {v:.4f}" for t, v in points)
        lines.append(f"Vforced{bit} forced{bit} 0 PWL(\n+ {pairs})")
    return "\n".join(lines)


# BLOCK SIMULATIONS
def segment(time, waves, start, vdd):
    """Times of one opening at code 0: trig to trig_early, trig_early to open, open to anode_a0, all at 50%, and the
    mean current of one base unit while the stage is starved."""
    trig = waveform.first_crossing(time, waveform.signal(waves, "trig"), vdd / 2, "rise", start - 1e-9, "trig")
    early = waveform.first_crossing(time, waveform.signal(waves, "xdut.trig_early"), vdd / 2, "rise", trig,
                                    "trig_early")
    opened = waveform.first_crossing(time, waveform.signal(waves, "xdut.open"), vdd / 2, "rise", early, "open")
    anode = waveform.first_crossing(time, waveform.signal(waves, "anode_a0"), vdd / 2, "fall", opened, "anode_a0")
    if anode > trig + 5e-9:
        raise ModelError(f"anode_a0 did not open after the trigger at {start * 1e9:.1f} ns")
    current = np.abs(waveform.signal(waves, UNIT_CURRENT))
    inside = (time >= early) & (time <= opened)
    if inside.sum() < 3:
        raise ModelError("too few samples of the unit current while the stage is starved")
    grid = np.linspace(early, opened, 200)
    unit = float(np.mean(np.interp(grid, time, current)))
    if not 0.1e-6 < unit < 20e-6:
        raise ModelError(f"unit current {unit * 1e6:.3f} uA is not that of a starving leg")
    return {"latch": early - trig, "line": opened - early, "row": anode - opened, "unit": unit}


def block_parameters(work, top, vdd, temperature):
    """T_FIXED_NS, Q_STAGE_FC and I_UNIT_UA from the opening path at code 0 at two starving currents.

    The starved part of the line goes as the charge over the current of the base units, so the two currents give
    the charge and the line's unstarved part. No binary leg is on, so a wrong-weight leg stays out of the model.
    """
    params = {"ibias_low": f"{IBIAS_LOW:g}", "ibias_high": f"{IBIAS_HIGH:g}"}
    trim.simulate(work, "blocks", trim.fill("model_blocks.spice", top, temperature, params))
    waves = waveform.read(work / "blocks.txt")
    time = waves["time"]
    low = segment(time, waves, BLOCKS_FIRST + BLOCKS_PERIOD, vdd)
    high = segment(time, waves, BLOCKS_FIRST + 2 * BLOCKS_PERIOD, vdd)
    if not high["unit"] > 1.5 * low["unit"]:
        raise ModelError("the unit current did not follow the bias step")

    inverse = 1 / (N_BASE * low["unit"]) - 1 / (N_BASE * high["unit"])
    charge = (low["line"] - high["line"]) / inverse
    unstarved = low["line"] - charge / (N_BASE * low["unit"])
    if charge <= 0:
        raise ModelError(f"the starved stage's charge came out at {charge * 1e15:.2f} fC")
    return {
        "t_fixed_ns": (low["latch"] + unstarved + low["row"]) * 1e9,
        "q_stage_fc": charge * 1e15,
        "i_unit_ua": low["unit"] * 1e6,
        "t_latch_ps": low["latch"] * 1e12,
        "t_unstarved_ps": unstarved * 1e12,
        "t_row_ps": low["row"] * 1e12,
        "t_row_high_ps": high["row"] * 1e12,
        "i_unit_high_ua": high["unit"] * 1e6,
    }


# MODEL
def model_delays(work, parameters):
    """The model's opening delay of each code, timed in Icarus from trig to open."""
    binary = work / "model_driver.vvp"
    overrides = {"T_FIXED_NS": parameters["t_fixed_ns"], "Q_STAGE_FC": parameters["q_stage_fc"],
                 "I_UNIT_UA": parameters["i_unit_ua"], "N_BASE": float(N_BASE)}
    command = ["iverilog", "-g2012", "-o", str(binary)]
    command += [f"-Pmodel_driver.{name}={value:.9g}" for name, value in overrides.items()]
    command += [str(ROOT / "benches/model_driver.sv"), str(ROOT / "model/meagate_model.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {(result.stderr or result.stdout).strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    (work / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise ModelError(f"the model run failed: {(result.stdout + result.stderr).strip().splitlines()[-1:]}")

    delays = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"code (\d+) delay_ns (\S+) port_ns (\S+)", line.strip())
        if match:
            timed, port = float(match.group(2)), float(match.group(3))
            if abs(timed - port) > MODEL_RESOLUTION:
                raise ModelError(f"code {match.group(1)}: timed {timed:.4f} ns against {port:.4f} ns on delay_ns")
            delays[int(match.group(1))] = port * 1e-9
    if sorted(delays) != list(range(CODES)):
        raise ModelError(f"the model printed {len(delays)} of the {CODES} codes")
    return delays


# TRANSISTORS
def transistor_delays(work, top, vdd, temperature):
    codes = [SWEEP_DUMMY] + list(range(CODES))
    stop = SWEEP_FIRST + len(codes) * SWEEP_PERIOD
    deck = trim.fill("model_codes.spice", top, temperature)
    deck = deck.replace("@FORCED@", forced_sources(codes, vdd)).replace("@STOP@", f"{stop * 1e9:.0f}n")
    if "@" in deck.replace("@m.", ""):
        raise ModelError("model_codes.spice has a placeholder left")
    trim.simulate(work, "codes", deck)
    waves = waveform.read(work / "codes.txt")
    starts = [SWEEP_FIRST + n * SWEEP_PERIOD for n in range(len(codes))]
    delays = trim.opening_delays(waves["time"], waveform.signal(waves, "trig"), waveform.signal(waves, "anode_a0"),
                                 vdd, starts)
    return dict(zip(codes[1:], delays[1:]))


# UNTRIMMED SPREAD
def spread_runs(folders):
    """(process, vdd, temperature, figures) of each model_blocks run under signoff sim output folders."""
    runs = []
    for log in sorted(log for folder in folders for log in Path(folder).glob("spec/model_blocks/*/command.log")):
        header = (log.parent / "header.spice").read_text()
        process = re.search(r"/corners/(\w+)\.spice", header)
        temperature = re.search(r"^\.temp (\S+)", header, re.MULTILINE)
        supply = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE)
        if not (process and temperature and supply):
            raise ModelError(f"{log.parent / 'header.spice'}: no process, temperature or supply")
        figures = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE))
        missing = [name for name in ("t_fixed_ns", "q_stage_fc", "i_unit_ua", "model_untrimmed_ps") if name not in figures]
        if missing:
            raise ModelError(f"{log}: no {', '.join(missing)}")
        runs.append((process.group(1), float(supply.group(1)), float(temperature.group(1)),
                     {name: float(value) for name, value in figures.items()}))
    return runs


def spread_report(folders, expected):
    runs = spread_runs(folders)
    if len(runs) != expected:
        raise ModelError(f"{len(runs)} block runs, expected {expected}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    if commit.returncode != 0:
        raise ModelError("git rev-parse failed")
    date = subprocess.run(["date", "-u", "+%Y-%m-%d %H:%M UTC"], capture_output=True, text=True).stdout.strip()
    order = {"ss": 0, "tt": 1, "ff": 2}
    runs.sort(key=lambda run: (order.get(run[0], 3), run[1], run[2]))
    delays = [run[3]["model_untrimmed_ps"] for run in runs]
    slowest, fastest = runs[int(np.argmax(delays))], runs[int(np.argmin(delays))]

    lines = [
        "<!-- Generated by make untrimmed_spread (benches/model.py --spread); do not edit. -->",
        "# Untrimmed gate-opening delay",
        "",
        f"This record was made at commit {commit.stdout.strip()} on {date}. Each row is one run of the model's block "
        "simulations (the bench model_blocks, on the schematic), and the delay at the mid code 16 is the model's, from "
        "the fixed part, the starved stage's charge and the unit current fitted in that run. The process corners carry "
        "their passives' corner (ss with high R and C, ff with low). Every process runs at the four pairs of the "
        "supply ends (1.62 and 1.98 V) and the temperature ends (-20 and 85 C), and at 1.8 V 27 C. The other pairs "
        "that mix a middle value with an end were not run, so a delay that peaked inside the range would be missed.",
        "",
        f"The untrimmed delay spans {min(delays):.0f} to {max(delays):.0f} ps, a spread of {max(delays) - min(delays):.0f} ps. "
        f"It is longest at {slowest[0]} {slowest[1]:g} V {slowest[2]:g} C and shortest at "
        f"{fastest[0]} {fastest[1]:g} V {fastest[2]:g} C.",
        "",
        "| Process | vdd (V) | Temperature (C) | Fixed part (ns) | Stage charge (fC) | Unit current (uA) | Code 16 (ps) |",
        "|---|---|---|---|---|---|---|",
    ]
    for process, supply, temperature, figures in runs:
        lines.append(f"| {process} | {supply:g} | {temperature:g} | {figures['t_fixed_ns']:.3f} | "
                     f"{figures['q_stage_fc']:.2f} | {figures['i_unit_ua']:.3f} | {figures['model_untrimmed_ps']:.0f} |")
    print("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", action="store_true", help="the block simulations and the untrimmed delay only")
    parser.add_argument("--spread", nargs="+", metavar="FOLDER", help="write the untrimmed spread from model_blocks runs")
    parser.add_argument("--runs", type=int, default=15, help="model_blocks runs that --spread expects")
    arguments = parser.parse_args()
    if arguments.spread:
        spread_report(arguments.spread, arguments.runs)
        return
    blocks_only = arguments.blocks

    work = waveform.run_folder().resolve()
    work.mkdir(parents=True, exist_ok=True)
    vdd = waveform.supply()
    temperature = trim.environment("SIGNOFF_TEMP")
    top = forced_top(work)

    parameters = block_parameters(work, top, vdd, temperature)
    for name, value in parameters.items():
        waveform.report(name, value)
    model = model_delays(work, parameters)
    waveform.report("model_untrimmed_ps", model[UNTRIMMED] * 1e12)
    if blocks_only:
        return

    measured = transistor_delays(work, top, vdd, temperature)
    worst = max(range(CODES), key=lambda code: abs(model[code] - measured[code]))
    for code in range(CODES):
        print(f"code {code:2d}: model {model[code] * 1e12:7.1f} ps, transistors {measured[code] * 1e12:7.1f} ps, "
              f"difference {(model[code] - measured[code]) * 1e12:+6.1f} ps")
    waveform.report("d0_ps", measured[0] * 1e12)
    waveform.report("d31_ps", measured[31] * 1e12)
    waveform.report("worst_code", worst)
    waveform.report("error_ps", abs(model[worst] - measured[worst]) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, trim.TrimError, waveform.WaveformError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
