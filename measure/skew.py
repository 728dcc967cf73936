"""Detection-to-output skew over the 16 SPAD positions, one photon a period."""

from .waveform import SIDES, anode, first_crossing, post, read, run_folder, signal, supply


def delay(waves, photon, vdd):
    """From the photon's edge to out rising through 50%."""
    time = signal(waves, "time")
    edge = first_crossing(time, signal(waves, photon), 0.5, "rise", 0.0, photon)
    return first_crossing(time, signal(waves, "out"), 0.5 * vdd, "rise", edge, "out") - edge


def figures(waves, vdd):
    delays = {}
    for pixel, side in SIDES:
        name = anode(pixel, side)[len("anode_"):]
        delays[name] = delay(waves, f"ph_{name}", vdd)
    slowest, fastest = max(delays, key=delays.get), min(delays, key=delays.get)
    return {"skew_ps": (delays[slowest] - delays[fastest]) * 1e12, "slowest_ps": delays[slowest] * 1e12,
            "fastest_ps": delays[fastest] * 1e12, "ab_ps": max(abs(delays[f"a{i}"] - delays[f"b{i}"]) for i in range(8)) * 1e12}


def main():
    post(lambda: figures(read(run_folder() / "skew.txt"), supply()))


if __name__ == "__main__":
    main()
