"""Pastes a signoff run's results table into README.md: python3 doc/results.py RUN_FOLDER 'words naming the run'"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
START, END = "<!-- results from signoff -->", "<!-- end of results -->"


def main(folder, named):
    table = (Path(folder) / "spec" / "table.md").read_text().strip()
    readme = ROOT / "README.md"
    text = readme.read_text()
    block = f"{START}\n{named}\n\n{table}\n{END}"
    if START in text:
        text = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S)
    else:
        text = text.replace("RESULTS_TABLE", block)
    readme.write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:3])
