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
N_BASE = trim.BASE_UNITS
UNTRIMMED = 16

# BLOCK DECK TIMING
BLOCKS_FIRST = 6e-9
BLOCKS_PERIOD = 20e-9
BLOCKS_TAIL = 18e-9
BLOCKS_CODES = [31, 0, 15, 16, 0]  # code 0 and code 16 timed, then code 0 at IBIAS_FLOOR
BLOCKS_TIMED = (1, 3)  # the base legs alone, and with the MSB leg; no code that the interlock holds at ss_cold
IBIAS_FLOOR = 80e-6

# SWEEP DECK TIMING
SWEEP_FIRST = 6e-9
SWEEP_PERIOD = 10e-9  # after a change of one code
SWEEP_PARTS = 2  # transients, one after another

MODEL_RESOLUTION = 1.5e-3  # ns, the driver's timed delay against the model's own figure at a 1 ps precision

UNIT_CURRENT = "@m.xdut.xdelay.xmbase0.msky130_fd_pr__nfet_01v8[id]"


class ModelError(RuntimeError):
    """A simulation, a measurement or the model run that failed."""


# NETLIST
def forced_top(work):
    """The macro with its trim logic replaced by forced code levels, as in the trim bench's code sweep."""
    return trim.macro(work, "benches/trim_forced.spice")


def opening_path(work):
    return trim.resolve(ROOT / "benches" / "opening_path.spice", work)


# BLOCK SIMULATIONS
def opening(time, waves, start, vdd):
    """trig to anode_a0 at 50% of one opening, and the mean current of one base unit while the stage is starved."""
    trig = waveform.first_crossing(time, waveform.signal(waves, "trig"), vdd / 2, "rise", start - 1e-9, "trig")
    early = waveform.first_crossing(time, waveform.signal(waves, "xdut.trig_early"), vdd / 2, "rise", trig,
                                    "trig_early")
    opened = waveform.first_crossing(time, waveform.signal(waves, "xdut.open"), vdd / 2, "rise", early, "open")
    anode = waveform.first_crossing(time, waveform.signal(waves, "anode_a0"), vdd / 2, "fall", opened, "anode_a0")
    if anode > trig + 5e-9:
        raise ModelError(f"anode_a0 did not open after the trigger at {start * 1e9:.1f} ns")
    current = np.abs(waveform.signal(waves, UNIT_CURRENT))
    if ((time >= early) & (time <= opened)).sum() < 3:
        raise ModelError("too few samples of the unit current while the stage is starved")
    unit = float(np.mean(np.interp(np.linspace(early, opened, 200), time, current)))
    if not 0.1e-6 < unit < 100e-6:
        raise ModelError(f"unit current {unit * 1e6:.3f} uA is not that of a starving leg")
    return anode - trig, unit


def block_deck(top, vdd, temperature):
    deck = trim.fill("model_blocks.spice", top, temperature,
                     {"ibias_floor": f"{IBIAS_FLOOR:g}", "period": f"{BLOCKS_PERIOD * 1e9:g}n"})
    starts = trim.uniform_starts(len(BLOCKS_CODES), BLOCKS_FIRST, BLOCKS_PERIOD)
    deck = deck.replace("@FORCED@", trim.forced_sources(BLOCKS_CODES, vdd, starts))
    return deck.replace("@STOP@", f"{(starts[-1] + BLOCKS_TAIL) * 1e9:.0f}n")


def block_parameters(work, vdd):
    """T_FIXED_NS, Q_STAGE_FC, I_UNIT_UA and T_FLOOR_NS from the opening path at code 0, at code 16, and held by
    the precharge interlock.

    The starved part of the opening goes as a charge over the current of the legs switched in. A switched-in leg
    adds its drain to the starve node, which shares the ramp's charge, so the charge is taken with legs switched,
    not with a bias step. The last opening, at eight times the bias, waits for the row's precharge.
    """
    waves = waveform.read(work / "blocks.txt")
    time = waves["time"]
    low, unit = opening(time, waves, BLOCKS_FIRST + BLOCKS_TIMED[0] * BLOCKS_PERIOD, vdd)
    high, high_unit = opening(time, waves, BLOCKS_FIRST + BLOCKS_TIMED[1] * BLOCKS_PERIOD, vdd)
    floor, floor_unit = opening(time, waves, BLOCKS_FIRST + (len(BLOCKS_CODES) - 1) * BLOCKS_PERIOD, vdd)
    if abs(high_unit / unit - 1) > 0.05 or floor_unit < 4 * unit:
        raise ModelError("the unit current did not hold at code 16 or follow the bias step")

    units = [N_BASE + BLOCKS_CODES[index] for index in BLOCKS_TIMED]
    inverse = 1 / (units[0] * unit) - 1 / (units[1] * unit)
    charge = (low - high) / inverse
    if charge <= 0:
        raise ModelError(f"the starved stage's charge came out at {charge * 1e15:.2f} fC")
    return {
        "t_fixed_ns": (low - charge / (units[0] * unit)) * 1e9,
        "q_stage_fc": charge * 1e15,
        "i_unit_ua": unit * 1e6,
        "t_floor_ns": floor * 1e9,
        "i_unit_floor_ua": floor_unit * 1e6,
    }


def block_timing(work, vdd):
    """The timers' timing against the opening at the block deck's two timed codes, for the sweep's window."""
    waves = waveform.read(work / "blocks.txt")
    starts = trim.uniform_starts(len(BLOCKS_CODES), BLOCKS_FIRST, BLOCKS_PERIOD)
    return trim.whole_timing(waves, vdd, [starts[index] for index in BLOCKS_TIMED],
                             [BLOCKS_CODES[index] for index in BLOCKS_TIMED])


# MODEL
def model_delays(work, parameters):
    """The model's opening delay of each code, timed in Icarus from trig to open."""
    binary = work / "model_driver.vvp"
    overrides = {"T_FIXED_NS": parameters["t_fixed_ns"], "Q_STAGE_FC": parameters["q_stage_fc"],
                 "I_UNIT_UA": parameters["i_unit_ua"], "N_BASE": float(N_BASE), "T_FLOOR_NS": parameters["t_floor_ns"]}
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
def sweep_parts():
    """The 32 codes in SWEEP_PARTS transients, each led by an unmeasured period at the code before its first."""
    size = -(-CODES // SWEEP_PARTS)
    return [[(first - 1) % CODES] + list(range(first, min(first + size, CODES))) for first in range(0, CODES, size)]


def sweep_deck(path, vdd, temperature, timing, codes, name):
    starts = trim.schedule(codes, SWEEP_FIRST, SWEEP_PERIOD)
    deck = trim.fill("model_codes.spice", path, temperature)
    deck = deck.replace("@SOURCES@", trim.path_sources(codes, starts, timing, vdd))
    deck = deck.replace("@STOP@", f"{(starts[-1] + trim.TAIL) * 1e9:.0f}n").replace("@WAVES@", f"{name}.txt")
    if "@" in deck:
        raise ModelError("model_codes.spice has a placeholder left")
    return deck


def transistor_delays(work, vdd):
    delays = {}
    for number, codes in enumerate(sweep_parts()):
        waves = waveform.read(work / f"codes{number}.txt")
        starts = trim.schedule(codes, SWEEP_FIRST, SWEEP_PERIOD)
        measured = trim.opening_delays(waves["time"], waveform.signal(waves, "trig"),
                                       waveform.signal(waves, "anode_a0"), vdd, starts[1:])
        delays.update(zip(codes[1:], measured))
    if sorted(delays) != list(range(CODES)):
        raise ModelError(f"the sweep measured {len(delays)} of the {CODES} codes")
    return delays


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
        "simulations (the bench model_blocks, on the schematic), and the delay at the mid code 16 is the model's with "
        "the parameters fitted in that run. Since the block deck times code 16 itself (after code 15, with ref idle "
        "and 20 ps steps), that figure is the opening the deck measured there. The process corners carry "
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

    trim.simulate(work, "blocks", block_deck(top, vdd, temperature))
    parameters = block_parameters(work, vdd)
    for name, value in parameters.items():
        waveform.report(name, value)
    model = model_delays(work, parameters)
    waveform.report("model_untrimmed_ps", model[UNTRIMMED] * 1e12)
    if blocks_only:
        return

    timing = block_timing(work, vdd)
    waveform.report("open_to_window_ps", timing["window_set"] * 1e12)
    waveform.report("window_ns", timing["window"] * 1e9)
    path = opening_path(work)
    trim.simulate_together(work, {f"codes{number}": sweep_deck(path, vdd, temperature, timing, codes, f"codes{number}")
                                  for number, codes in enumerate(sweep_parts())})

    measured = transistor_delays(work, vdd)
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
        waveform.report_cpu()
    except (ModelError, trim.TrimError, waveform.WaveformError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
