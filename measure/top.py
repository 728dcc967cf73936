"""Errors of the whole-circuit benches, window by window."""

from .outcome import errors, judged, timing
from .waveform import post, run_folder, supply


def figures(folder, vdd):
    waves, photons, unexplained, ramping = judged(folder, "top.txt", vdd)
    for edge in ramping:
        print(f"output at {edge * 1e9:.3f} ns while the supply ramps, not judged")
    for photon in photons:
        print(f"photon at {photon.time * 1e9:.3f} ns on {photon.spad}: {photon.outcome}")
    for edge in unexplained:
        print(f"output at {edge * 1e9:.3f} ns with no photon")
    return {"errors": errors(photons, unexplained), "ramp_outputs": len(ramping)} | timing(waves, vdd, photons, "xdut.")


def main():
    post(lambda: figures(run_folder(), supply()))


if __name__ == "__main__":
    main()
