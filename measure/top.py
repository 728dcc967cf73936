"""Errors of the whole-circuit benches, window by window."""

import re

from .outcome import errors, judged, timing
from .waveform import WaveformError, first_crossing, post, run_folder, signal, supply

SEARCH = re.compile(r"^\s*trim search ends by\s+(\S+)\s*$", re.M)


def trim_state(waves, moment, vdd):
    """The code and cal_done at a moment, each bit within a tenth of vdd from a rail."""
    time, levels = signal(waves, "time"), []
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"{moment * 1e9:.1f} ns is outside the run")
    for name in ["code0", "code1", "code2", "code3", "code4", "cal_done"]:
        sample = float(signal(waves, name)[time.searchsorted(moment)])
        if min(abs(sample), abs(vdd - sample)) > 0.1 * vdd:
            raise WaveformError(f"{name} is undecided at {moment * 1e9:.1f} ns ({sample:.2f} V)")
        levels.append(sample > vdd / 2)
    return sum(int(bit) << k for k, bit in enumerate(levels[:5])), int(levels[5])


def opening(waves, after, vdd):
    """Gate-opening delay of the first trigger after a moment: trig at 50% to anode_a0 at 50%."""
    time = signal(waves, "time")
    rise = first_crossing(time, signal(waves, "trig"), vdd / 2, "rise", after, "trig")
    return first_crossing(time, signal(waves, "anode_a0"), vdd / 2, "fall", rise, "anode_a0") - rise


def search(folder, waves, vdd):
    """Code, cal_done and the next opening after a trim search that the deck announces; none if it has none."""
    found = SEARCH.findall((folder / "run.log").read_text(errors="replace"))
    if not found:
        return {}
    end = float(found[0])
    code, done = trim_state(waves, end, vdd)
    if not done:
        raise WaveformError(f"the trim search did not raise cal_done by {end * 1e9:.1f} ns (code {code})")
    return {"code": code, "cal_done": done, "opening_ps": opening(waves, end, vdd) * 1e12}


def figures(folder, vdd):
    waves, photons, unexplained, ramping = judged(folder, "top.txt", vdd)
    for edge in ramping:
        print(f"output at {edge * 1e9:.3f} ns while the supply ramps, not judged")
    for photon in photons:
        print(f"photon at {photon.time * 1e9:.3f} ns on {photon.spad}: {photon.outcome}")
    for edge in unexplained:
        print(f"output at {edge * 1e9:.3f} ns with no photon")
    trimmed = search(folder, waves, vdd)
    return ({"errors": errors(photons, unexplained), "ramp_outputs": len(ramping)} | trimmed
            | timing(waves, vdd, photons, "xdut."))


def main():
    post(lambda: figures(run_folder(), supply()))


if __name__ == "__main__":
    main()
