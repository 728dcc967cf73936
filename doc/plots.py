"""Draws the datasheet's plots from a signoff run's waveforms and values: python3 doc/plots.py build/signoff/meagate/spec"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.skew import delay  # noqa: E402
from measure.waveform import SIDES, anode, read, signal  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = [("tt", 1.8, "tab:blue"), ("ss_cold", 1.62, "tab:red"), ("ff_hot", 1.98, "tab:green")]


def edge(folder):
    waves = read(folder / "edge" / "tt" / "edge.txt")
    time = signal(waves, "time") * 1e9
    start = time[signal(waves, "trig") > 0.9][0]
    shown = (time > start - 0.2) & (time < start + 2.5)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time[shown] - start, signal(waves, "trig")[shown], color="0.6", label="trig")
    for pixel, side in SIDES:
        axes.plot(time[shown] - start, signal(waves, anode(pixel, side))[shown], lw=0.8, color="tab:blue",
                  label="16 anodes" if (pixel, side) == (0, "a") else None)
    axes.plot(time[shown] - start, signal(waves, "xdut.off")[shown], color="tab:red", label="off")
    axes.set_xlabel("time from trig (ns)")
    axes.set_ylabel("V")
    axes.set_title("Gate opening at tt")
    axes.legend(loc="center right", fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "edge_tt.png")


def period(folder):
    waves = read(folder / "top" / "tt" / "top.txt")
    time = signal(waves, "time") * 1e9
    names = [("trig", "trig"), ("anode_a0", "anode a0"), ("xdut.off", "off"), ("xdut.window", "window"),
             ("xdut.holdoff", "hold-off"), ("out", "out")]
    figure, axes = plt.subplots(len(names), 1, sharex=True, figsize=(7, 5.5), dpi=100)
    for axis, (name, label) in zip(axes, names):
        axis.plot(time, signal(waves, name), lw=0.8)
        axis.set_ylabel(label, rotation=0, ha="right", fontsize=8)
        axis.set_yticks([])
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title("Three periods at tt: short trigger, a photon pair, a photon after the close")
    figure.tight_layout()
    figure.savefig(HERE / "top_tt.png")


def skew(folder):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    names = [anode(pixel, side)[len("anode_"):] for pixel, side in SIDES]
    for corner, vdd, colour in CORNERS:
        waves = read(folder / "skew" / corner / "skew.txt")
        delays = [delay(waves, f"ph_{name}", vdd) * 1e12 for name in names]
        axes.plot(range(len(names)), [value - min(delays) for value in delays], "o-", color=colour, label=corner)
    axes.set_xticks(range(len(names)), names, fontsize=7)
    axes.set_xlabel("SPAD")
    axes.set_ylabel("photon to out, less the fastest (ps)")
    axes.set_title("Detection-to-output skew, nominal devices")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "skew.png")


def timers(folder):
    values = {}
    with open(folder / "values.csv") as table:
        for row in csv.DictReader(table):
            if row["row"] in ("window", "holdoff", "rearm"):
                values.setdefault((row["row"], row["where"]), []).append(float(row["value"]))
    figure, axes = plt.subplots(1, 3, figsize=(7, 3), dpi=100)
    for axis, (name, label, low, high) in zip(axes, [("window", "window (ns)", 11.0, 13.0),
                                                    ("holdoff", "hold-off (ns)", 7.2, None),
                                                    ("rearm", "photon to re-armed (ns)", None, 9.5)]):
        for index, (corner, _, colour) in enumerate(CORNERS):
            found = values.get((name, corner), [])
            axis.plot([index] * len(found), found, "o", color=colour, alpha=0.7)
        for limit in (low, high):
            if limit is not None:
                axis.axhline(limit, color="0.4", ls="--", lw=0.8)
        axis.set_xticks(range(len(CORNERS)), [corner for corner, _, _ in CORNERS], fontsize=7)
        axis.set_title(label, fontsize=9)
    figure.suptitle("Every window and hold-off of the short whole-circuit run", fontsize=10)
    figure.tight_layout()
    figure.savefig(HERE / "timers.png")


def delay_code(folder):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner, _, colour in CORNERS:
        found = re.findall(r"^code\s+(\d+): model\s+(\S+) ps, transistors\s+(\S+) ps",
                           (folder / "model" / corner / "command.log").read_text(), flags=re.M)
        if len(found) != 32:
            raise SystemExit(f"the model run at {corner} printed {len(found)} of the 32 codes")
        codes = [int(code) for code, _, _ in found]
        axes.plot(codes, [float(value) for _, _, value in found], "o", ms=3, color=colour, label=f"{corner} transistors")
        axes.plot(codes, [float(value) for _, value, _ in found], "-", color=colour, lw=1, label=f"{corner} model")
    axes.axhline(1000, color="0.5", ls="--", lw=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("trig to anode_a0 at 50% (ps)")
    axes.set_title("Gate-opening delay against code")
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(HERE / "delay_code.png")


if __name__ == "__main__":
    runs = Path(sys.argv[1])
    edge(runs)
    period(runs)
    skew(runs)
    timers(runs)
    delay_code(runs)
