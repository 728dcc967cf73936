"""Reading the tables that ngspice's wrdata writes, and finding crossings in them."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, garbled or lacks a signal."""


def read(path):
    """{name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: rows do not match the {len(names)} names of its header")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise WaveformError(f"{path}: time does not rise")
    return {name: table[:, column] for column, name in enumerate(names)}


def signal(waves, name):
    """A node's voltage by its name, written by wrdata as v(name)."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise WaveformError(f"no signal {name} among {', '.join(sorted(waves))}")


def anode(pixel, side):
    return f"anode_{side}{pixel}"


def node(pixel, side, name):
    """A net of side a or b inside pixel i of the top cell, such as the sense output s."""
    return f"xdut.xpixel{pixel}.{name}_{side}"


def held_gate(pixel, side):
    """The held pull-up gate of the driver of side a or b in pixel i of the top cell."""
    return f"xdut.xpixel{pixel}.xdriver_{side}_pug"


SIDES = [(pixel, side) for pixel in range(8) for side in "ab"]


def crossings(time, value, level, edge="either", start=0.0):
    """Times at which value crosses level after start, by linear interpolation. edge: rise, fall or either."""
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        if edge == "rise" and not rising or edge == "fall" and rising:
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if moment >= start:
            found.append(moment)
    return found


def first_crossing(time, value, level, edge, start=0.0, what="signal"):
    found = crossings(time, value, level, edge, start)
    if not found:
        raise WaveformError(f"{what} never {edge}s through {level:.3g} after {start * 1e9:.3f} ns")
    return found[0]


def run_folder():
    """The bench's run folder: $SIGNOFF_DIR under signoff, else the current folder."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def supply():
    value = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(value):
        raise WaveformError("SIGNOFF_VDD is not set, so the supply of the run is unknown")
    return value


def report(name, value):
    """One figure in the form that signoff reads."""
    print(f"{name} = {value:.6g}")


def report_cpu():
    """This process's and its children's user plus system time, for doc/cpu_table.py."""
    times = os.times()
    report("cpu_seconds", times.user + times.system + times.children_user + times.children_system)


def post(figures):
    """Print what figures() returns as a bench's figures, or fail the bench with the reason."""
    try:
        values = figures()
    except (WaveformError, OSError) as error:
        sys.exit(f"error: {error}")
    for name, value in values.items():
        for number in value if isinstance(value, list) else [value]:
            report(name, number)
