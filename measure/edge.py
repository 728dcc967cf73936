"""Gate-on anode edge of the 16 anodes, and the margin of off's release over the senses."""

import numpy as np

from .waveform import SIDES, anode, crossings, first_crossing, node, post, read, run_folder, signal, supply


def fall_time(time, value, vdd, start):
    """20 to 80% fall time of the first fall after start.

    An anode that falls through 80% but stalls above 20% for the rest of the run has a fall time longer than what is
    left of the run, and that is returned: it fails the edge's limit instead of leaving the row unmeasured."""
    upper = first_crossing(time, value, 0.8 * vdd, "fall", start)
    lower = crossings(time, value, 0.2 * vdd, "fall", upper)
    return (lower[0] if lower else time[-1]) - upper


def off_margin(waves, vdd, start):
    """Least t(off falls through 50%) - t(s rises through 90%) over the senses; negative means off fell first."""
    time = signal(waves, "time")
    released = first_crossing(time, signal(waves, "xdut.off"), 0.5 * vdd, "fall", start, "off")
    settled = [first_crossing(time, signal(waves, node(pixel, side, "s")), 0.9 * vdd, "rise", start, f"s of {pixel}{side}")
               for pixel, side in SIDES]
    return released - max(settled)


def off_level(waves, vdd, start):
    """The anode furthest from ground, in either direction, as off falls through 50%."""
    time = signal(waves, "time")
    released = first_crossing(time, signal(waves, "xdut.off"), 0.5 * vdd, "fall", start, "off")
    levels = [float(np.interp(released, time, signal(waves, anode(pixel, side)))) for pixel, side in SIDES]
    return max(levels, key=abs)


def opening(waves, vdd):
    time = signal(waves, "time")
    return first_crossing(time, signal(waves, "trig"), 0.5 * vdd, "rise", 0.0, "trig")


def figures(waves, vdd):
    time = signal(waves, "time")
    start = opening(waves, vdd)
    falls = {anode(pixel, side): fall_time(time, signal(waves, anode(pixel, side)), vdd, start) for pixel, side in SIDES}
    worst = max(falls, key=falls.get)
    return {"fall_ps": falls[worst] * 1e12, "fall_best_ps": min(falls.values()) * 1e12,
            "worst_anode": SIDES.index((int(worst[-1]), worst[-2])), "off_margin_ps": off_margin(waves, vdd, start) * 1e12,
            "off_level_mv": abs(off_level(waves, vdd, start)) * 1e3}


def main():
    post(lambda: figures(read(run_folder() / "edge.txt"), supply()))


if __name__ == "__main__":
    main()
