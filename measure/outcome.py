"""Outputs of the whole circuit held against the photons that the bench placed."""

import re
from dataclasses import dataclass

from .waveform import WaveformError, crossings, first_crossing, read, signal

LATEST_NS = 1.0
SUPPLY_LOWEST = 1.62  # the specification's lowest supply; out is judged once vdd has reached it
V_EX = 1.5  # the bench SPAD's excess bias: it is armed once its anode falls below this
PHOTON = re.compile(r"^\s*photon\s+(\w+)\s+([01])\s*$", re.M)


@dataclass
class Photon:
    time: float
    spad: str
    expected: bool
    outcome: str = "missed"


def schedule(log_text, waves):
    """Photons in the order that the deck's control section echoes them, 'photon SPAD EXPECTED', each timed by the
    next rising edge of its control node ph_SPAD in the waveforms."""
    wanted = PHOTON.findall(log_text)
    if not wanted:
        raise WaveformError("the log names no photon")
    time, found = signal(waves, "time"), []
    for spad in dict.fromkeys(spad for spad, _ in wanted):
        edges = crossings(time, signal(waves, f"ph_{spad}"), 0.5, "rise")
        expected = [flag == "1" for name, flag in wanted if name == spad]
        if len(edges) != len(expected):
            raise WaveformError(f"ph_{spad} has {len(edges)} photon edges, and the log names {len(expected)}")
        found += [Photon(edge, spad, flag, "missed" if flag else "ok") for edge, flag in zip(edges, expected)]
    return sorted(found, key=lambda photon: photon.time)


def judge(photons, edges):
    """Give each photon its outcome; return the output edges that no photon explains."""
    unexplained, answered = [], set()
    for edge in edges:
        before = [photon for photon in photons if photon.time <= edge]
        if not before or id(before[-1]) in answered:
            unexplained.append(edge)
            continue
        photon = before[-1]
        answered.add(id(photon))
        if edge - photon.time > LATEST_NS * 1e-9:
            photon.outcome = "late"
        else:
            photon.outcome = "ok" if photon.expected else "spurious"
    return unexplained


def errors(photons, unexplained):
    return sum(photon.outcome != "ok" for photon in photons) + len(unexplained)


def pulses(time, value, vdd, start=0.0):
    """(rise, fall) of every complete high pulse after start."""
    rises = crossings(time, value, 0.5 * vdd, "rise", start)
    falls = crossings(time, value, 0.5 * vdd, "fall", start)
    found = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            found.append((rise, later[0]))
    return found


def timing(waves, vdd, photons, prefix=""):
    """Window and hold-off lengths, photon to re-armed, and anode_a0 armed (below V_EX) to off released, in each
    period.

    A re-arm that the window's close cuts short, with off still high when the window ends, has no photon-to-re-armed
    time. It is counted in rearm_cut_short instead.
    """
    time = signal(waves, "time")
    start = first_crossing(time, signal(waves, "trig"), 0.5 * vdd, "rise", 0.0, "trig")
    off = signal(waves, prefix + "off")
    windows = pulses(time, signal(waves, prefix + "window"), vdd, start)
    holdoffs = pulses(time, signal(waves, prefix + "holdoff"), vdd, start)
    found = {"window_ns": [(fall - rise) * 1e9 for rise, fall in windows],
             "holdoff_ns": [(fall - rise) * 1e9 for rise, fall in holdoffs], "rearm_ns": [], "off_delay_ps": [],
             "rearm_cut_short": 0}
    for rise, fall in holdoffs:
        cause = [photon.time for photon in photons if photon.time <= rise]
        inside = [window for window in windows if window[0] < fall < window[1]]
        if cause and inside:
            released = [edge for edge in crossings(time, off, 0.5 * vdd, "fall", fall) if edge < inside[0][1]]
            if released:
                found["rearm_ns"].append((released[0] - cause[-1]) * 1e9)
            else:
                found["rearm_cut_short"] += 1
    anode = signal(waves, "anode_a0")
    for rise, _ in windows:
        armed = first_crossing(time, anode, V_EX, "fall", rise - 1e-9, "anode_a0")
        found["off_delay_ps"].append((first_crossing(time, off, 0.5 * vdd, "fall", armed, "off") - armed) * 1e12)
    return found


def powered(waves):
    """The moment the supply ramp reaches the lowest supply of the specification."""
    return first_crossing(signal(waves, "time"), signal(waves, "vdd"), SUPPLY_LOWEST - 1e-3, "rise", 0.0, "vdd")


def judged(folder, table, vdd):
    """The waveforms, the photons of the run's log with their outcomes, the output edges that no photon explains,
    and the output edges seen while the supply was still below its specified range."""
    waves = read(folder / table)
    photons = schedule((folder / "run.log").read_text(errors="replace"), waves)
    edges = crossings(signal(waves, "time"), signal(waves, "out"), 0.5 * vdd, "rise")
    valid = powered(waves)
    return waves, photons, judge(photons, [edge for edge in edges if edge >= valid]), [edge for edge in edges if edge < valid]
