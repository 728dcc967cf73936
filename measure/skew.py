"""Detection-to-output skew over the 16 SPAD positions, one photon a period."""

import numpy as np

from .waveform import SIDES, WaveformError, crossings, first_crossing, post, read, run_folder, signal, supply


def photons(waves):
    """(SPAD, time of its photon's edge) in the order the photons arrive."""
    time = signal(waves, "time")
    found = []
    for pixel, side in SIDES:
        photon = f"ph_{side}{pixel}"
        found.append((f"{side}{pixel}", first_crossing(time, signal(waves, photon), 0.5, "rise", 0.0, photon)))
    return sorted(found, key=lambda item: item[1])


def delays(waves, vdd):
    """Photon to out rising through 50% for each SPAD.

    out must be low at each photon and rise exactly once before the next one, so a false output, a tree that has not
    reset or a photon that was lost fails the run instead of borrowing another period's edge.
    """
    time, out = signal(waves, "time"), signal(waves, "out")
    arrivals = photons(waves)
    rises = crossings(time, out, 0.5 * vdd, "rise")
    if rises and rises[0] < arrivals[0][1]:
        raise WaveformError(f"out rises at {rises[0] * 1e9:.3f} ns, before the first photon")

    found = {}
    for index, (name, edge) in enumerate(arrivals):
        end = arrivals[index + 1][1] if index + 1 < len(arrivals) else np.inf
        if np.interp(edge, time, out) > 0.5 * vdd:
            raise WaveformError(f"out is still high at the photon on {name}")
        outputs = [moment for moment in rises if edge <= moment < end]
        if len(outputs) != 1:
            raise WaveformError(f"out rises {len(outputs)} times after the photon on {name}, not once")
        found[name] = outputs[0] - edge
    return found


def delay(waves, photon, vdd):
    """Photon to out for the SPAD whose photon node is named, such as ph_a0."""
    found = delays(waves, vdd)
    name = photon.removeprefix("ph_")
    if name not in found:
        raise WaveformError(f"no SPAD {name}")
    return found[name]


def figures(waves, vdd):
    found = delays(waves, vdd)
    slowest, fastest = max(found, key=found.get), min(found, key=found.get)
    values = {"skew_ps": (found[slowest] - found[fastest]) * 1e12, "slowest_ps": found[slowest] * 1e12,
              "fastest_ps": found[fastest] * 1e12,
              "ab_ps": max(abs(found[f"a{pixel}"] - found[f"b{pixel}"]) for pixel in range(8)) * 1e12}
    for pixel, side in SIDES:
        values[f"delay_{side}{pixel}_ps"] = found[f"{side}{pixel}"] * 1e12
    return values


def main():
    post(lambda: figures(read(run_folder() / "skew.txt"), supply()))


if __name__ == "__main__":
    main()
