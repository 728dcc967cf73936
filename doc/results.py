"""Pastes a signoff run's results table and the CPU minutes per bench into README.md:
python3 doc/results.py 'words naming the run' 'words naming CI's wall and CPU time' RESULTS_FOLDER [FOLDER ...]

The results table comes from the first folder, and the CPU minutes from every folder given."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cpu_table import table as minutes_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RESULTS = "<!-- results from signoff -->", "<!-- end of results -->"
MINUTES = "<!-- minutes from signoff -->", "<!-- end of minutes -->"


def paste(text, markers, block):
    start, end = markers
    if start not in text:
        raise SystemExit(f"README.md has no {start}")
    return re.sub(re.escape(start) + ".*?" + re.escape(end), lambda _: f"{start}\n{block}\n{end}", text, flags=re.S)


def main(named, wall, *folders):
    spec = Path(folders[0]) / "spec"
    readme = ROOT / "README.md"
    text = paste(readme.read_text(), RESULTS, f"{named}\n\n{(spec / 'table.md').read_text().strip()}")
    text = paste(text, MINUTES, f"{wall}\n\n{minutes_table(folders)}")
    readme.write_text(text)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
