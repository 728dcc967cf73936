import io
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from measure import deadtime
from measure.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PS = 1e-12
NS = 1e-9
EDGE = 20 * PS

END = 50 * NS
KICK_HIGH = 1 * NS

# pd rises (open), falls (hold-off close), rises (re-arm) and falls (window close), then three more openings and closes
PD_EDGES = [2 * NS, 5 * NS, 13 * NS, 14.5 * NS, 20 * NS, 25 * NS, 30 * NS, 35 * NS, 40 * NS, 45 * NS]
REST = [300 * PS] * 6


def ramp_points(edges, low, high, start_high=False):
    """Corner points of a signal with straight edges of EDGE centred on each time in edges."""
    points = [(0.0, high if start_high else low)]
    level = start_high
    for moment in edges:
        points.append((moment - EDGE / 2, high if level else low))
        level = not level
        points.append((moment + EDGE / 2, high if level else low))
    points.append((END, high if level else low))
    return points


def crossing(edge_centre, level, rising, low=0.0, high=VDD):
    """Where a straight edge of EDGE centred on edge_centre passes level."""
    fraction = (level - low) / (high - low)
    if not rising:
        fraction = 1 - fraction
    return edge_centre - EDGE / 2 + fraction * EDGE


def kick_edges(lead=0.0):
    """kick rises lead before each rise of pd and falls KICK_HIGH after it."""
    return [edge for rise in PD_EDGES[::2] for edge in (rise - lead, rise + KICK_HIGH)]


def waves_for(pug_edges, pre_n_edges=None, rel_edges=None, kick_lead=0.0):
    """A bench table: pd on PD_EDGES, kick from each rise of pd, one pug per driver with its own edges."""
    kick = kick_edges(kick_lead)
    breaks = sorted({p for e in [PD_EDGES, kick, *pug_edges] for m in e for p in (m - EDGE / 2, m + EDGE / 2)})
    time = np.unique(np.round(np.union1d(np.arange(0, END, 5 * PS), breaks), 16))
    waves = {"time": time}

    def draw(points):
        return np.interp(time, [p[0] for p in points], [p[1] for p in points])

    waves["v(pd)"] = draw(ramp_points(PD_EDGES, 0.0, VDD))
    waves["v(kick)"] = draw(ramp_points(kick, 0.0, VDD))
    for name, edges in zip(deadtime.DRIVERS, pug_edges):
        waves[name] = draw(ramp_points(edges, 0.0, VDD))
    waves["v(pre_n)"] = draw(ramp_points(pre_n_edges or [1 * NS, 3 * NS], 0.0, VDD, start_high=True))
    waves["v(rel)"] = draw(ramp_points(rel_edges or [0.8 * NS, 6 * NS], 0.0, VDD, start_high=True))
    return waves


def pug_edges_with(dead):
    """pug edges that give each of the four transitions the both-off interval dead[i] at the off levels."""
    edges = []
    for index, pd_edge in enumerate(PD_EDGES):
        rising = index % 2 == 0
        pd_off = crossing(pd_edge, deadtime.OFF_LEVEL, rising)
        # the pug edge whose vdd - 0.3 V crossing is dead away from pd's 0.3 V crossing
        offset = crossing(0.0, VDD - deadtime.OFF_LEVEL, rising)
        edges.append(pd_off - dead[index] - offset if rising else pd_off + dead[index] - offset)
    return edges


def table_text(waves):
    names = list(waves)
    rows = [" ".join(names)]
    rows += [" ".join(f"{waves[n][i]:.15e}" for n in names) for i in range(len(waves["time"]))]
    return "\n".join(rows) + "\n"


def run_main(folder, monkeypatch, post=deadtime.main):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    out = io.StringIO()
    with redirect_stdout(out):
        post()
    return dict(line.split(" = ") for line in out.getvalue().splitlines())


# KNOWN ANSWERS

def test_each_transition_gives_its_own_dead_time():
    dead = [300 * PS, 120 * PS, 80 * PS, 150 * PS] + REST
    waves = waves_for([pug_edges_with(dead)] * 16)
    found = [value for _, _, value in deadtime.dead_times(waves, VDD)]
    assert found == pytest.approx(dead, abs=0.5 * PS)


def test_kick_ahead_of_pd_sets_the_opening():
    dead = [300 * PS, 120 * PS, 80 * PS, 150 * PS] + REST
    waves = waves_for([pug_edges_with(dead)] * 16, kick_lead=40 * PS)
    found = [value for _, _, value in deadtime.dead_times(waves, VDD)]
    assert found[0] == pytest.approx(260 * PS, abs=0.5 * PS)
    assert found[1] == pytest.approx(120 * PS, abs=0.5 * PS)


def test_pull_up_still_on_gives_negative_dead_time():
    dead = [-40 * PS, 120 * PS, 80 * PS, 150 * PS] + REST
    waves = waves_for([pug_edges_with(dead)] * 16)
    found = [value for _, _, value in deadtime.dead_times(waves, VDD)]
    assert found[0] == pytest.approx(-40 * PS, abs=0.5 * PS)


def test_pull_up_on_early_at_close_gives_negative_dead_time():
    dead = [300 * PS, -60 * PS, 80 * PS, 150 * PS] + REST
    waves = waves_for([pug_edges_with(dead)] * 16)
    found = [value for _, _, value in deadtime.dead_times(waves, VDD)]
    assert found[1] == pytest.approx(-60 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("short_driver", [0, 15])
def test_shortest_driver_is_picked_in_either_place(short_driver):
    normal = pug_edges_with([300 * PS, 120 * PS, 80 * PS, 150 * PS] + REST)
    short = pug_edges_with([300 * PS, 45 * PS, 80 * PS, 150 * PS] + REST)
    edges = [short if index == short_driver else normal for index in range(16)]
    found = [value for _, _, value in deadtime.dead_times(waves_for(edges), VDD)]
    assert found[1] == pytest.approx(45 * PS, abs=0.5 * PS)
    assert found[2] == pytest.approx(80 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("first, second", [(200 * PS, 90 * PS), (90 * PS, 200 * PS)])
def test_report_takes_shortest_transition(tmp_path, monkeypatch, first, second):
    edges = pug_edges_with([300 * PS, first, second, 150 * PS] + REST)
    (tmp_path / deadtime.FILE).write_text(table_text(add_row_signals(waves_for([edges] * 16))))
    figures = run_main(tmp_path, monkeypatch)
    assert float(figures["dead_ps"]) == pytest.approx(90, abs=0.5)
    assert float(figures["holdoff_close_ps"]) == pytest.approx(first / PS, abs=0.5)
    assert float(figures["rearm_ps"]) == pytest.approx(second / PS, abs=0.5)


@pytest.mark.parametrize("widths", [(150 * PS, 50 * PS), (50 * PS, 150 * PS)])
def test_longest_overlap_of_precharge_and_release(widths):
    # rel is high from 7.9 ns on, and pre_n dips twice below vdd - 0.3 V while it is
    pre_n_edges = [1 * NS, 3 * NS, 8 * NS, 8 * NS + widths[0], 10 * NS, 10 * NS + widths[1]]
    waves = waves_for([pug_edges_with([300 * PS] * 10)] * 16, pre_n_edges, [0.8 * NS, 7.9 * NS])
    both_on = [crossing(pre_n_edges[i + 1], VDD - 0.3, True) - crossing(pre_n_edges[i], VDD - 0.3, False)
               for i in (2, 4)]
    assert max(both_on) == pytest.approx(150 * PS + 13.3 * PS, abs=0.1 * PS)
    assert deadtime.longest_overlap(waves, VDD) == pytest.approx(max(both_on), abs=0.1 * PS)


def test_overlap_between_two_rows_is_found():
    # rows 50 ps apart: pre_n passes 1.5 V 20 ps after the row at 1 ns, rel passes 0.3 V 8.3 ps after it
    time = np.array([0.0, 0.5, 0.95, 1.0, 1.05, 1.1, 2.0]) * NS
    waves = {"time": time, "v(pre_n)": np.array([VDD, 0.0, 0.0, 1.3, 1.8, VDD, VDD]),
             "v(rel)": np.array([0.0, 0.0, 0.0, 0.0, 1.8, 1.8, 1.8])}
    assert deadtime.longest_overlap(waves, VDD) == pytest.approx(20 * PS - 50 * PS / 6, abs=0.01 * PS)


def test_no_overlap_gives_zero():
    waves = waves_for([pug_edges_with([300 * PS] * 10)] * 16)
    assert deadtime.longest_overlap(waves, VDD) == 0.0


# OVERLAP BENCH

def rearm_waves(gaps):
    """One re-arm every 5 ns: pre_n low for 1 ns, then rel high for 1 ns from gaps[i] after pre_n's release."""
    pre_n_edges, rel_edges = [], []
    # centre of rel's edge that puts its 0.3 V crossing gap after pre_n's vdd - 0.3 V crossing
    lag = crossing(0.0, VDD - deadtime.OFF_LEVEL, True) - crossing(0.0, deadtime.OFF_LEVEL, True)
    for index, gap in enumerate(gaps):
        precharge = 1 * NS + 5 * NS * index
        pre_n_edges += [precharge, precharge + 1 * NS]
        rel_edges += [precharge + 1 * NS + gap + lag, precharge + 2 * NS + gap + lag]
    breaks = sorted({m + side * EDGE / 2 for m in pre_n_edges + rel_edges for side in (-1, 1)})
    time = np.unique(np.round(np.union1d(np.arange(0, END, 5 * PS), breaks), 16))

    def draw(points):
        return np.interp(time, [p[0] for p in points], [p[1] for p in points])

    return {"time": time, "v(pre_n)": draw(ramp_points(pre_n_edges, 0.0, VDD, start_high=True)),
            "v(rel)": draw(ramp_points(rel_edges, 0.0, VDD))}


@pytest.mark.parametrize("gaps", [[900 * PS, 400 * PS, 60 * PS, 30 * PS, 120 * PS],
                                  [30 * PS, 120 * PS, 60 * PS, 400 * PS, 900 * PS]])
def test_shortest_handover_in_either_place(gaps):
    found = deadtime.handover_gaps(rearm_waves(gaps), VDD)
    assert found[0] == pytest.approx(30 * PS, abs=0.1 * PS)
    assert found[1] == pytest.approx(60 * PS, abs=0.1 * PS)
    # the next precharge starts about 3 ns after rel falls, so its four handovers come last
    assert len(found) == 9
    assert found[5] > 1.9 * NS


def test_release_before_precharge_ends_is_negative():
    waves = rearm_waves([900 * PS, 400 * PS, -40 * PS, 30 * PS, 120 * PS])
    assert deadtime.handover_gaps(waves, VDD)[0] == pytest.approx(-40 * PS, abs=0.1 * PS)
    assert deadtime.longest_overlap(waves, VDD) == pytest.approx(40 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("gaps, overlap_ps, gap_ps", [([900 * PS, 400 * PS, 60 * PS, 30 * PS, 120 * PS], 0, 30),
                                                     ([900 * PS, -70 * PS, 60 * PS, -20 * PS, 120 * PS], 70, -70)])
def test_overlap_report(tmp_path, monkeypatch, gaps, overlap_ps, gap_ps):
    (tmp_path / deadtime.OVERLAP_FILE).write_text(table_text(rearm_waves(gaps)))
    figures = run_main(tmp_path, monkeypatch, deadtime.overlap)
    assert float(figures["overlap_ps"]) == pytest.approx(overlap_ps, abs=0.5)
    assert float(figures["gap_ps"]) == pytest.approx(gap_ps, abs=0.5)


# BAD INPUT

def add_row_signals(waves):
    """off, anodes, senses and holdoff so that the whole report can run.

    off falls 410 ps after the anodes; the hold-off rises at 4.8 ns, ends at 12.5 ns, and the anodes fall again 700 ps
    later.
    """
    time = waves["time"]
    waves["v(off)"] = np.interp(time, [0, 2.6 * NS, 2.62 * NS, END], [VDD, VDD, 0, 0])
    waves["v(holdoff)"] = np.interp(time, [0, 4.7 * NS, 4.9 * NS, 12.4 * NS, 12.6 * NS, END], [0, 0, VDD, VDD, 0, 0])
    for name in deadtime.ANODES:
        waves[name] = np.interp(time, [0, 2.1 * NS, 2.3 * NS, 8 * NS, 9 * NS, 13.1 * NS, 13.3 * NS, END],
                                [VDD, VDD, 0, 0, VDD, VDD, 0, 0])
    for name in deadtime.SENSES:
        waves[name] = np.interp(time, [0, 2.3 * NS, 2.5 * NS, END], [0, 0, VDD, VDD])
    return waves


def test_off_timing_known():
    waves = add_row_signals(waves_for([pug_edges_with([300 * PS] * 10)] * 16))
    after_anode, after_sense = deadtime.off_timing(waves, VDD, 1.9 * NS)
    assert after_anode == pytest.approx(2.61 * NS - 2.2 * NS, abs=1 * PS)
    assert after_sense == pytest.approx(2.61 * NS - 2.48 * NS, abs=1 * PS)


def test_rearm_latency_known():
    waves = add_row_signals(waves_for([pug_edges_with([300 * PS] * 10)] * 16))
    late = deadtime.ANODES[9]
    waves[late] = np.interp(waves["time"], [0, 2.1 * NS, 2.3 * NS, 8 * NS, 9 * NS, 13.3 * NS, 13.5 * NS, END],
                            [VDD, VDD, 0, 0, VDD, VDD, 0, 0])
    assert deadtime.rearm_latency(waves, VDD) == pytest.approx(13.4 * NS - 12.5 * NS, abs=1 * PS)


@pytest.mark.parametrize("dip, expected", [(False, 0), (True, 1)])
def test_handover_dip_is_counted(dip, expected):
    waves = add_row_signals(waves_for([pug_edges_with([300 * PS] * 10)] * 16))
    if dip:
        notch = (waves["time"] > 3.0 * NS) & (waves["time"] < 3.1 * NS)
        for name in ("v(pd)", "v(kick)"):
            waves[name] = np.where(notch, 0.4, waves[name])
    assert deadtime.handover_dips(waves, VDD) == expected


def test_missing_file_fails(tmp_path, monkeypatch):
    with pytest.raises(WaveformError):
        run_main(tmp_path, monkeypatch)


def test_missing_overlap_file_fails(tmp_path, monkeypatch):
    (tmp_path / deadtime.FILE).write_text(table_text(rearm_waves([300 * PS] * 5)))
    with pytest.raises(WaveformError):
        run_main(tmp_path, monkeypatch, deadtime.overlap)


def test_garbled_overlap_file_fails(tmp_path, monkeypatch):
    (tmp_path / deadtime.OVERLAP_FILE).write_text((CASES / "deadtime_garbled.txt").read_text())
    with pytest.raises(WaveformError):
        run_main(tmp_path, monkeypatch, deadtime.overlap)


def test_overlap_without_release_fails(tmp_path, monkeypatch):
    waves = rearm_waves([300 * PS] * 5)
    del waves["v(rel)"]
    (tmp_path / deadtime.OVERLAP_FILE).write_text(table_text(waves))
    with pytest.raises(WaveformError):
        run_main(tmp_path, monkeypatch, deadtime.overlap)


def test_overlap_with_too_few_rearms_fails(tmp_path, monkeypatch):
    waves = rearm_waves([300 * PS] * 5)
    for name in ("v(pre_n)", "v(rel)"):
        waves[name] = np.where(waves["time"] > 13 * NS, waves[name][0], waves[name])
    (tmp_path / deadtime.OVERLAP_FILE).write_text(table_text(waves))
    with pytest.raises(WaveformError):
        run_main(tmp_path, monkeypatch, deadtime.overlap)


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / deadtime.FILE).write_text((CASES / "deadtime_garbled.txt").read_text())
    with pytest.raises(WaveformError):
        run_main(tmp_path, monkeypatch)


def test_missing_driver_fails():
    waves = waves_for([pug_edges_with([300 * PS] * 10)] * 16)
    del waves[deadtime.DRIVERS[7]]
    with pytest.raises(WaveformError):
        deadtime.dead_times(waves, VDD)


def test_pd_without_a_full_period_fails():
    waves = waves_for([pug_edges_with([300 * PS] * 10)] * 16)
    for name in ("v(pd)", "v(kick)"):
        waves[name] = np.where(waves["time"] > 3 * NS, 0.0, waves[name])
    with pytest.raises(WaveformError):
        deadtime.dead_times(waves, VDD)


def test_missing_kick_fails():
    waves = waves_for([pug_edges_with([300 * PS] * 10)] * 16)
    del waves["v(kick)"]
    with pytest.raises(WaveformError):
        deadtime.dead_times(waves, VDD)


def test_report_with_too_few_openings_fails(tmp_path, monkeypatch):
    waves = add_row_signals(waves_for([pug_edges_with([300 * PS] * 10)] * 16))
    for name in ("v(pd)", "v(kick)"):
        waves[name] = np.where(waves["time"] > 16 * NS, 0.0, waves[name])
    (tmp_path / deadtime.FILE).write_text(table_text(waves))
    with pytest.raises(WaveformError):
        run_main(tmp_path, monkeypatch)


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        deadtime.main()
