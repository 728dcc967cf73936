"""Droop of the held pull-up gates over the window."""

import numpy as np

from .edge import opening
from .waveform import SIDES, WaveformError, first_crossing, held_gate, post, read, run_folder, signal, supply


def held_interval(waves, vdd):
    """From pre_n's release (through 90%) to the close (off rising through 50%)."""
    time = signal(waves, "time")
    start = opening(waves, vdd)
    precharge = first_crossing(time, signal(waves, "xdut.pre_n"), 0.5 * vdd, "fall", start, "pre_n")
    released = first_crossing(time, signal(waves, "xdut.pre_n"), 0.9 * vdd, "rise", precharge, "pre_n")
    closed = first_crossing(time, signal(waves, "xdut.off"), 0.5 * vdd, "rise", released, "off")
    return released, closed


def droop(time, value, released, closed):
    """The largest fall of the held node below its own highest value so far, between the release and the close."""
    inside = (time >= released) & (time <= closed)
    if not inside.any():
        raise WaveformError("no sample between the release and the close")
    held = value[inside]
    return float((np.maximum.accumulate(held) - held).max())


def figures(waves, vdd):
    time = signal(waves, "time")
    released, closed = held_interval(waves, vdd)
    gates = [signal(waves, held_gate(pixel, side)) for pixel, side in SIDES]
    drops = [droop(time, gate, released, closed) for gate in gates]
    inside = (time >= released) & (time <= closed)
    lowest = min(gate[inside].min() for gate in gates)
    return {"droop_mv": max(drops) * 1e3, "pug_margin_mv": (lowest - (vdd - 0.3)) * 1e3, "held_ns": (closed - released) * 1e9}


def main():
    post(lambda: figures(read(run_folder() / "droop.txt"), supply()))


if __name__ == "__main__":
    main()
