import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"


def write_table(path, time, signals):
    """A table in the form that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""
    names = ["time", *(name if name.startswith(("v(", "i(")) else f"v({name})" for name in signals)]
    rows = np.column_stack([time, *signals.values()])
    lines = [" ".join(f"{name:>16}" for name in names)] + [" ".join(f"{value: .8e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def ramp(time, start, duration, high, low):
    """A straight edge from high to low (or low to high) between start and start + duration."""
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return high + (low - high) * share
