"""One pixel under mismatch: photons detected, with the analog figures behind the count."""

import numpy as np

from .outcome import errors, judged, timing
from .waveform import WaveformError, first_crossing, post, run_folder, signal, supply


def hold_minus_trip(waves, vdd, photon):
    """Anode hold during the avalanche minus the anode voltage at which the sense output falls through 50%."""
    time, anode = signal(waves, "time"), signal(waves, "anode_a0")
    tripped = first_crossing(time, signal(waves, "xpixel0.s_a"), 0.5 * vdd, "fall", photon, "s_a")
    trip = float(np.interp(tripped, time, anode))
    closed = first_crossing(time, signal(waves, "pd"), 0.5 * vdd, "fall", photon, "pd")
    inside = (time >= tripped) & (time <= closed)
    if not inside.any():
        raise WaveformError("the pull-down fell before the sense tripped")
    return anode[inside].max() - trip


def figures(folder, vdd):
    waves, photons, unexplained, ramping = judged(folder, "pixel_mc.txt", vdd)
    time = signal(waves, "time")
    first = photons[0].time
    latency = first_crossing(time, signal(waves, "out"), 0.5 * vdd, "rise", first, "out") - first
    values = {"detected": [sum(photon.expected and photon.outcome == "ok" for photon in photons)],
              "errors": [errors(photons, unexplained)], "ramp_outputs": [len(ramping)],
              "latency_ps": [latency * 1e12], "hold_minus_trip_mv": [hold_minus_trip(waves, vdd, first) * 1e3]}
    start = first_crossing(time, signal(waves, "trig"), 0.5 * vdd, "rise", 0.0, "trig")
    released = first_crossing(time, signal(waves, "off"), 0.5 * vdd, "fall", start, "off")
    settled = max(first_crossing(time, signal(waves, f"xpixel0.s_{side}"), 0.9 * vdd, "rise", start, f"s_{side}") for side in "ab")
    values["off_margin_ps"] = [(released - settled) * 1e12]
    return values | timing(waves, vdd, photons)


def main():
    post(lambda: figures(run_folder(), supply()))


if __name__ == "__main__":
    main()
