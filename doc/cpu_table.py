"""Prints the minutes each bench took in a signoff run: python3 doc/cpu_table.py build/signoff/meagate/spec

A run's minutes are the time from its first file to its last, one ngspice thread a run, so they stand for CPU minutes
while the machine is not oversubscribed."""

import sys
from pathlib import Path


def run_minutes(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    return (max(times) - min(times)) / 60 if times else None


def table(spec):
    rows = ["| Bench | Runs | Minutes in all | Longest run |", "|---|---|---|---|"]
    total = 0.0
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        minutes = [m for m in (run_minutes(run) for run in bench.iterdir() if run.is_dir()) if m is not None]
        if not minutes:
            raise SystemExit(f"{bench}: no run folder with files")
        total += sum(minutes)
        rows.append(f"| {bench.name} | {len(minutes)} | {sum(minutes):.1f} | {max(minutes):.1f} |")
    rows.append(f"| all | | {total:.1f} | |")
    return "\n".join(rows)


if __name__ == "__main__":
    print(table(sys.argv[1]))
