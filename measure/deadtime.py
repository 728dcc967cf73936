"""Dead time of the 16 gating drivers from the deadtime bench, and the overlap of precharge and release from the overlap
bench."""

import sys

import numpy as np

from measure import waveform
from measure.waveform import WaveformError

FILE = "deadtime.txt"
OVERLAP_FILE = "overlap.txt"
REARMS = 5
OFF_LEVEL = 0.3
DRIVERS = [f"v(xpixel{pixel}.xdriver_{side}_pug)" for pixel in range(8) for side in "ab"]
ANODES = [f"v(anode_{side}{pixel})" for pixel in range(8) for side in "ab"]
SENSES = [f"v(xpixel{pixel}.s_{side})" for pixel in range(8) for side in "ab"]
TRANSITIONS = ["open_31_short", "holdoff_close", "rearm", "close", "open_0_long", "close_0_long",
               "open_0_short", "close_0_short", "open_31_long", "close_31_long"]


def last_crossing_before(time, value, level, edge, moment):
    found = [t for t in waveform.crossings(time, value, level, edge) if t <= moment]
    return found[-1] if found else None


def both_off(time, pd, pug, vdd, moment, rising):
    """Both-off interval of one driver around one edge of pd through the off level at moment.

    Negative when the pull-up is still on as the pull-down turns on, or is already on as it turns off:
    its magnitude is then the time both are on.
    """
    level = vdd - OFF_LEVEL
    if rising:
        start = last_crossing_before(time, pug, level, "rise", moment)
        if np.interp(moment, time, pug) > level:
            if start is None:
                raise WaveformError(f"pug never rose past {level:.3g} V before {moment * 1e9:.3f} ns")
            return moment - start
        return -(waveform.first_crossing(time, pug, level, "rise", moment, "pug") - moment)
    if np.interp(moment, time, pug) > level:
        return waveform.first_crossing(time, pug, level, "fall", moment, "pug") - moment
    start = last_crossing_before(time, pug, level, "fall", moment)
    return -(moment - start) if start is not None else -(moment - time[0])


def pull_down(waves):
    """Gate of the pull-down as one signal: the strong device on kick and the keeper on pd both count."""
    return np.maximum(waveform.signal(waves, "v(kick)"), waveform.signal(waves, "v(pd)"))


def dead_times(waves, vdd):
    """[(moment, rising, shortest both-off interval over the drivers)] for every edge of the pull-down, in time order."""
    time = waveform.signal(waves, "time")
    pd = pull_down(waves)
    pugs = [waveform.signal(waves, name) for name in DRIVERS]
    edges = sorted([(t, True) for t in waveform.crossings(time, pd, OFF_LEVEL, "rise")]
                   + [(t, False) for t in waveform.crossings(time, pd, OFF_LEVEL, "fall")])
    if len(edges) < 4:
        raise WaveformError(f"the pull-down has {len(edges)} edges, fewer than the 4 of one period")
    if any(rising != (index % 2 == 0) for index, (_, rising) in enumerate(edges)):
        raise WaveformError("the pull-down does not alternate between rising and falling edges")
    return [(moment, rising, min(both_off(time, pd, pug, vdd, moment, rising) for pug in pugs))
            for moment, rising in edges]


def switching(time, value, level, on_edge):
    """(turn-on times, turn-off times, on at the start) of a group whose gate passes level, turning on at on_edge."""
    off_edge = "fall" if on_edge == "rise" else "rise"
    starts_on = value[0] > level if on_edge == "rise" else value[0] < level
    return waveform.crossings(time, value, level, on_edge), waveform.crossings(time, value, level, off_edge), starts_on


def on_intervals(time, group):
    """(start, end) of every interval in which a group from switching is on, up to the end of the run."""
    turned_on, turned_off, starts_on = group
    edges = sorted([(t, True) for t in turned_on] + [(t, False) for t in turned_off])
    intervals, start = [], time[0] if starts_on else None
    for moment, on in edges:
        if on and start is None:
            start = moment
        elif not on and start is not None:
            intervals.append((start, moment))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return intervals


def precharge_and_release(waves, vdd):
    time = waveform.signal(waves, "time")
    precharge = switching(time, waveform.signal(waves, "v(pre_n)"), vdd - OFF_LEVEL, "fall")
    release = switching(time, waveform.signal(waves, "v(rel)"), OFF_LEVEL, "rise")
    return time, precharge, release


def longest_overlap(waves, vdd):
    """Longest interval with the precharge pfets and the release nfets both on.

    It is taken between interpolated crossings, since an overlap shorter than the simulator's step can fall between
    two rows of the table.
    """
    time, precharge, release = precharge_and_release(waves, vdd)
    overlaps = [min(pre_end, rel_end) - max(pre_start, rel_start)
                for pre_start, pre_end in on_intervals(time, precharge)
                for rel_start, rel_end in on_intervals(time, release)]
    return max([0.0, *overlaps])


def handover_gaps(waves, vdd):
    """At every turn-on of the precharge pfets or the release nfets, the time since the other group turned off.

    Negative when the other group is still on: its magnitude is then the time until it turns off. A turn-on while
    the other group has never been on is no handover and gives nothing.
    """
    time, precharge, release = precharge_and_release(waves, vdd)
    gaps = []
    for (turned_on, _, _), (other_ons, other_offs, other_starts_on) in ((precharge, release), (release, precharge)):
        for moment in turned_on:
            last_on = max([t for t in other_ons if t <= moment], default=time[0] if other_starts_on else None)
            last_off = max([t for t in other_offs if t <= moment], default=None)
            if last_on is None:
                continue
            if last_off is not None and last_off > last_on:
                gaps.append(moment - last_off)
            else:
                later = [t for t in other_offs if t > moment]
                gaps.append(moment - (later[0] if later else time[-1]))
    return sorted(gaps)


def off_timing(waves, vdd, open_edge):
    """From the opening at open_edge: the fall of off after the last anode at 50%, and off's lead over the senses.

    Returns (off after anodes, least margin of off's fall after a sense output passes 90% of vdd).
    """
    time = waveform.signal(waves, "time")
    off = waveform.signal(waves, "v(off)")
    off_fall = waveform.first_crossing(time, off, vdd / 2, "fall", open_edge, "off")
    anode = max(waveform.first_crossing(time, waveform.signal(waves, name), vdd / 2, "fall", open_edge, name)
                for name in ANODES)
    sense = max(waveform.first_crossing(time, waveform.signal(waves, name), 0.9 * vdd, "rise", open_edge, name)
                for name in SENSES)
    return off_fall - anode, off_fall - sense


def rearm_latency(waves, vdd):
    """From the end of the first hold-off to the last anode at 50% of vdd, the sequencer's share of photon to re-armed."""
    time = waveform.signal(waves, "time")
    holdoff = waveform.signal(waves, "v(holdoff)")
    start = waveform.first_crossing(time, holdoff, vdd / 2, "rise", 0.0, "holdoff")
    end = waveform.first_crossing(time, holdoff, vdd / 2, "fall", start, "holdoff")
    armed = max(waveform.first_crossing(time, waveform.signal(waves, name), vdd / 2, "fall", end, name)
                for name in ANODES)
    return armed - end


def handover_dips(waves, vdd):
    """Falls of the pull-down from the first opening until the first hold-off, when trig_early hands over to the window."""
    time = waveform.signal(waves, "time")
    pd = pull_down(waves)
    start = waveform.first_crossing(time, pd, vdd / 2, "rise", 0.0, "pull-down")
    holdoff = waveform.first_crossing(time, waveform.signal(waves, "v(holdoff)"), vdd / 2, "rise", start, "holdoff")
    return len([t for t in waveform.crossings(time, pd, vdd / 2, "fall", start) if t < holdoff])


def overlap():
    vdd = waveform.supply()
    waves = waveform.read(waveform.run_folder() / OVERLAP_FILE)
    time = waveform.signal(waves, "time")
    precharges = waveform.crossings(time, waveform.signal(waves, "v(pre_n)"), vdd - OFF_LEVEL, "fall")
    releases = waveform.crossings(time, waveform.signal(waves, "v(rel)"), OFF_LEVEL, "rise")
    if len(precharges) < REARMS or len(releases) < REARMS:
        raise WaveformError(f"{len(precharges)} precharges and {len(releases)} releases, fewer than the {REARMS} "
                            "re-arms of the bench")
    gaps = handover_gaps(waves, vdd)
    if not gaps:
        raise WaveformError("precharge and release never hand over")
    waveform.report("overlap_ps", longest_overlap(waves, vdd) * 1e12)
    waveform.report("gap_ps", gaps[0] * 1e12)


def main():
    if sys.argv[1:] == ["overlap"]:
        overlap()
        return
    vdd = waveform.supply()
    waves = waveform.read(waveform.run_folder() / FILE)
    edges = dead_times(waves, vdd)
    if len(edges) < len(TRANSITIONS):
        raise WaveformError(f"the pull-down has {len(edges)} edges, fewer than the {len(TRANSITIONS)} of the bench")
    off_after_anode, off_after_sense = off_timing(waves, vdd, edges[0][0])

    waveform.report("dead_ps", min(dead for _, _, dead in edges) * 1e12)
    for name, (_, _, dead) in zip(TRANSITIONS, edges):
        waveform.report(f"{name}_ps", dead * 1e12)
    waveform.report("off_after_anode_ps", off_after_anode * 1e12)
    waveform.report("off_after_sense_ps", off_after_sense * 1e12)
    waveform.report("rearm_latency_ps", rearm_latency(waves, vdd) * 1e12)
    waveform.report("handover_dips", handover_dips(waves, vdd))


if __name__ == "__main__":
    main()
