"""One pixel under mismatch: photons detected, with the analog figures behind the count."""

import sys

import numpy as np

from .outcome import LATEST_NS, errors, judged, timing
from .top import trim_state
from .waveform import WaveformError, crossings, first_crossing, post, read, run_folder, signal, supply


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


def rise_past_trip(waves, vdd, photon, anode="anode_a0", sense="xpixel0.s_a"):
    """From the anode leaving ground (through 50 mV) after the photon to its sense output falling through 50%."""
    time = signal(waves, "time")
    left = first_crossing(time, signal(waves, anode), 0.05, "rise", photon, anode)
    tripped = first_crossing(time, signal(waves, sense), 0.5 * vdd, "fall", photon, sense)
    if tripped < left:
        raise WaveformError(f"{sense} fell before {anode} left ground")
    return tripped - left


def figures(folder, vdd):
    waves, photons, unexplained, ramping = judged(folder, "pixel_mc.txt", vdd)
    time = signal(waves, "time")
    first = photons[0].time
    latency = first_crossing(time, signal(waves, "out"), 0.5 * vdd, "rise", first, "out") - first
    values = {"detected": [sum(photon.expected and photon.outcome == "ok" for photon in photons)],
              "errors": [errors(photons, unexplained)], "ramp_outputs": [len(ramping)],
              "latency_ps": [latency * 1e12], "hold_minus_trip_mv": [hold_minus_trip(waves, vdd, first) * 1e3],
              "rise_ps": [rise_past_trip(waves, vdd, first) * 1e12]}
    start = first_crossing(time, signal(waves, "trig"), 0.5 * vdd, "rise", 0.0, "trig")
    released = first_crossing(time, signal(waves, "off"), 0.5 * vdd, "fall", start, "off")
    settled = max(first_crossing(time, signal(waves, f"xpixel0.s_{side}"), 0.9 * vdd, "rise", start, f"s_{side}") for side in "ab")
    values["off_margin_ps"] = [(released - settled) * 1e12]
    return values | timing(waves, vdd, photons)


def detection(waves, vdd):
    """A weak SPAD's one photon after off's release: detected within 1 ns, the anode's peak and its rise."""
    time = signal(waves, "time")
    photon = first_crossing(time, signal(waves, "ph_weak"), 0.5, "rise", 0.0, "ph_weak")
    start = first_crossing(time, signal(waves, "trig"), 0.5 * vdd, "rise", 0.0, "trig")
    released = first_crossing(time, signal(waves, "xdut.off"), 0.5 * vdd, "fall", start, "off")
    if released > photon:
        raise WaveformError("the photon came before off's release")
    anode = signal(waves, "anode_a0")
    after = (time >= photon) & (time <= photon + LATEST_NS * 1e-9)
    outputs = crossings(time, signal(waves, "out"), 0.5 * vdd, "rise", photon)
    values = {"detected": int(bool(outputs) and outputs[0] - photon <= LATEST_NS * 1e-9),
              "anode_peak_mv": float(anode[after].max()) * 1e3}
    if values["detected"]:
        values["latency_ps"] = (outputs[0] - photon) * 1e12
        values["rise_ps"] = rise_past_trip(waves, vdd, photon, "anode_a0", "xdut.xpixel0.s_a") * 1e12
    values["code"], values["cal_done"] = trim_state(waves, photon, vdd)
    return values


def main():
    if sys.argv[1:] == ["detect"]:
        post(lambda: detection(read(run_folder() / "detect.txt"), supply()))
    else:
        post(lambda: figures(run_folder(), supply()))


if __name__ == "__main__":
    main()
