"""Compile and run one Icarus bench of the trim logic, and pass on its figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# BENCHES
# Each bench lists its sources in compile order and names the figure that it must print once.
BENCHES = {
    "sar_bench": (["tb/sar_case.sv", "tb/sar_bench.sv", "rtl/trim_sar.sv", "model/meagate_model.sv"], "failures"),
    "sar_reset": (["tb/sar_reset.sv", "rtl/trim_sar.sv"], "unknown_outputs"),
    "trim_short_trigger": (["tb/sar_case.sv", "tb/trim_short_trigger.sv", "rtl/trim_sar.sv",
                            "model/meagate_model.sv"], "mismatches"),
}


class BenchError(RuntimeError):
    """A bench that did not compile, did not finish or left its figure out."""


def work_folder(name):
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def run(name):
    """The bench's printed lines, after checking that it ran to its own end and printed its figure once."""
    if name not in BENCHES:
        raise BenchError(f"no bench named {name}")
    sources, figure = BENCHES[name]
    paths = [ROOT / source for source in sources]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path}: no such source")

    image = work_folder(name) / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in paths],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    lines = result.stdout.splitlines()
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}")

    # Icarus reports the bench's own $finish; without it the run stopped for want of events.
    if not any("$finish called" in line for line in lines):
        raise BenchError("the bench ended without its $finish")
    values = [line for line in lines if re.fullmatch(rf"{figure} = \d+", line.strip())]
    if len(values) != 1:
        raise BenchError(f"expected one line '{figure} = N', found {len(values)}")
    return lines


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: icarus.py BENCH")
    try:
        lines = run(sys.argv[1])
    except (BenchError, OSError) as error:
        print(f"{sys.argv[1]}: {error}", file=sys.stderr)
        sys.exit(1)
    for line in lines:
        if "$finish called" not in line:
            print(line)
    times = os.times()
    print(f"cpu_seconds = {times.user + times.system + times.children_user + times.children_system:.1f}")


if __name__ == "__main__":
    main()
