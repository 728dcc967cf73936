"""Draws the datasheet's plots from the waveforms of a signoff run: python3 doc/plots.py build/signoff/meagate/spec"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.waveform import SIDES, anode, read, signal  # noqa: E402

HERE = Path(__file__).resolve().parent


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


if __name__ == "__main__":
    runs = Path(sys.argv[1])
    edge(runs)
    period(runs)
