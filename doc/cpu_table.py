"""Prints the CPU minutes of each bench in signoff's run folders: python3 doc/cpu_table.py build/signoff/meagate ...

A deck prints ngspice's own time as "cpu_ticks USER:SYSTEM" (benches/cpu_time.spice), and a command bench prints
"cpu_seconds = S" for itself and every process that it started. A run folder is one holding run.log or command.log;
its bench is the folder under "spec", and a planted fault's rerun is named beside it."""

import os
import re
import sys
from pathlib import Path

TICKS = re.compile(r"^cpu_ticks (\d+):(\d+)\s*$", re.M)
SECONDS = re.compile(r"^cpu_seconds = ([0-9.]+)\s*$", re.M)
HZ = os.sysconf("SC_CLK_TCK")


def run_seconds(folder):
    total, found = 0.0, False
    for log in sorted(folder.glob("*.log")):
        text = log.read_text(errors="replace")
        for user, system in TICKS.findall(text):
            total, found = total + (int(user) + int(system)) / HZ, True
        for value in SECONDS.findall(text):
            total, found = total + float(value), True
    if not found:
        raise SystemExit(f"{folder}: no CPU time in its logs")
    return total


def runs(top):
    """{bench label: [seconds of each run]} under one signoff output folder."""
    found = {}
    for log in sorted(Path(top).rglob("*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        parts = log.parent.relative_to(top).parts
        if "spec" not in parts or len(parts) < parts.index("spec") + 2:
            continue
        where = parts.index("spec")
        label = parts[where + 1] + (f", fault {parts[1]}" if parts[0] == "faults" and where > 1 else "")
        found.setdefault(label, {})[log.parent] = None
    if not found:
        raise SystemExit(f"{top}: no run folder under a spec folder")
    return {label: [run_seconds(folder) for folder in folders] for label, folders in found.items()}


def table(tops):
    rows = ["| Configuration | Bench | Runs | CPU minutes in all | Longest run |", "|---|---|---|---|---|"]
    total = 0.0
    for top in tops:
        for label, seconds in sorted(runs(top).items()):
            total += sum(seconds)
            rows.append(f"| {Path(top).name} | {label} | {len(seconds)} | {sum(seconds) / 60:.1f} | {max(seconds) / 60:.1f} |")
    rows.append(f"| benches | | | {total / 60:.1f} | |")
    return "\n".join(rows)


if __name__ == "__main__":
    print(table(sys.argv[1:]))
