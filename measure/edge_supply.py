"""The gate-on edge with the macro's rails behind bond wires: the edge, the rails' bounce and the senses' lowest level."""

import numpy as np

from . import edge
from .waveform import SIDES, WaveformError, anode, first_crossing, node, post, read, run_folder, signal, supply

SPAN = 3e-9  # from trig, past the opening and off's release at every corner


def on_die(waves):
    """The anodes and sense outputs measured against the die's own vss, as the circuit sees them."""
    vss = signal(waves, "vss")
    shifted = dict(waves)
    for pixel, side in SIDES:
        for name in (anode(pixel, side), node(pixel, side, "s")):
            shifted[f"v({name})"] = signal(waves, name) - vss
    return shifted


def lowest_sense(time, waves, vdd, start, stop):
    """The lowest level of any sense output, against the die's vss, from its rise through 90% until stop."""
    levels = []
    for pixel, side in SIDES:
        sense = signal(waves, node(pixel, side, "s"))
        settled = first_crossing(time, sense, 0.9 * vdd, "rise", start, f"s of {pixel}{side}")
        after = (time >= settled) & (time <= stop)
        if not after.any():
            raise WaveformError(f"s of {pixel}{side} settled after {stop * 1e9:.2f} ns")
        levels.append(float(sense[after].min()))
    return min(levels)


def figures(waves, vdd):
    die = on_die(waves)
    time = signal(waves, "time")
    start = edge.opening(waves, vdd)
    stop = start + SPAN
    if stop > time[-1]:
        raise WaveformError("the run ends before the edge's span")
    span = (time >= start) & (time <= stop)
    rails = signal(waves, "vdd") - signal(waves, "vss")
    current = np.abs(signal(waves, "i(vvdd_macro)"))
    return edge.figures(die, vdd) | {
        "rail_bounce_mv": float(np.abs(rails[span] - vdd).max()) * 1e3,
        "vss_bounce_mv": float(np.abs(signal(waves, "vss")[span]).max()) * 1e3,
        "sense_low_v": lowest_sense(time, die, vdd, start, stop),
        "peak_current_ma": float(current[span].max()) * 1e3,
    }


def main():
    post(lambda: figures(read(run_folder() / "edge_supply.txt"), supply()))


if __name__ == "__main__":
    main()
