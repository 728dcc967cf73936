"""Pastes the rows of a signoff run into doc/datasheet.md, each with where its figure comes from:
python3 doc/datasheet.py RUN_FOLDER PIXEL_RUN_FOLDER 'words naming the run'"""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MARKERS = "<!-- results from signoff -->", "<!-- end of results -->"
LOGIC = {"sar_bench": "RTL in Icarus, around the model", "sar_reset": "RTL in Icarus",
         "sar_violations": "routed logic", "sar_setup_slack": "routed logic", "sar_hold_slack": "routed logic"}


def rows(table):
    """The rows of a signoff spec/table.md, as lists of cells."""
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"{table} has no rows")
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]


def source(name, status):
    if name in ("model_error", "model_error_typ"):
        return "model against the schematic"
    if name in LOGIC:
        return LOGIC[name]
    if "on the schematic" in status:
        return "schematic, pixel extracted"
    return "extracted layout"


def names(config):
    """Row names in the order that signoff tables them: the included limits first, then the configuration's own."""
    text = tomllib.loads((ROOT / "signoff" / config).read_text())
    found = []
    for included in [text["include"]] if isinstance(text.get("include"), str) else text.get("include", []):
        found += [row["name"] for row in tomllib.loads((ROOT / included).read_text()).get("spec", [])]
    return found + [row["name"] for row in text.get("spec", [])]


def main(folder, pixel_folder, named):
    lines = ["| Row | Limit | Worst | Unit | Where | From | Status |", "|---|---|---|---|---|---|---|"]
    for config, run in (("meagate.toml", folder), ("pixel.toml", pixel_folder)):
        found = rows(Path(run) / "spec" / "table.md")
        keys = names(config)
        if len(keys) != len(found):
            raise SystemExit(f"{config} names {len(keys)} rows and {run} has {len(found)}")
        for key, (about, limit, worst, unit, where, _, _, status) in zip(keys, found):
            lines.append(f"| {about} | {limit} | {worst} | {unit} | {where} | {source(key, status)} | {status} |")
    datasheet = ROOT / "doc" / "datasheet.md"
    start, end = MARKERS
    block = f"{start}\n{named}\n\n" + "\n".join(lines) + f"\n{end}"
    text = datasheet.read_text()
    if start not in text:
        raise SystemExit("doc/datasheet.md has no results markers")
    datasheet.write_text(re.sub(re.escape(start) + ".*?" + re.escape(end), lambda _: block, text, flags=re.S))


if __name__ == "__main__":
    main(*sys.argv[1:4])
