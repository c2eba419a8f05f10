"""Writes the results table of the README and the characteristics table of the datasheet
from the report.json files of one sign-off run, between their marker lines."""

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ["dco", "core", "tail_dac", "fine_array"]

# SOURCE OF EACH BENCH'S NETLISTS
DRAWN = "extracted core, tail DAC and fine array; other blocks schematic"
SOURCE = {
    "trip": "schematic",
    "fine_dnl": "extracted fine array",
    "model": "model, from block runs of the extracted core, tail DAC and fine array and schematic others",
    "logic": "RTL in Icarus",
    "flow": "ORFS routed layout of the search logic",
}
BLOCK_SOURCE = {
    "core": "extracted core and fine array; other blocks schematic",
    "tail_dac": "extracted tail DAC and fine array; other blocks schematic",
    "fine_array": "extracted fine array (all of Magic's wiring); other blocks schematic",
}


def rows_of(config):
    """Every [[spec]] row of a configuration and the files that it includes."""
    rows = {}
    path = ROOT / "signoff" / f"{config}.toml"
    pending = [path]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = row
        if "include" in data:
            pending.append(ROOT / data["include"])
    return rows


def limit_text(row):
    unit = row.get("unit", "")
    unit = "" if unit == "count" else f" {unit}"
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + unit


def parse(text):
    """Worst figure, where it was found, and the least and greatest values of a spec item."""
    worst = re.match(r"(-?[\d.e+-]+) ", text)
    spread = re.search(r"values from (-?[\d.e+-]+) to (-?[\d.e+-]+)", text)
    place = re.search(r"\) at (.*?)(;|$)", text)
    if not worst:
        return None
    value = float(worst.group(1))
    least, greatest = (float(spread.group(1)), float(spread.group(2))) if spread else (value, value)
    return value, place.group(1) if place else "", least, greatest


def items(report_dir):
    for config in CONFIGS:
        report = json.loads((report_dir / config / "report.json").read_text())
        rows = rows_of(config)
        for item in report["checks"]["spec"]["items"]:
            if item["name"] not in rows:
                continue
            row = rows[item["name"]]
            bench = row["figure"].split(".")[0]
            source = BLOCK_SOURCE[config] if config != "dco" else SOURCE.get(bench, DRAWN)
            yield config, row, item, parse(item["text"]), source


def status(row, item):
    stretch = " (stretch)" if row.get("stretch") else ""
    if item["status"] == "pass":
        return "met" + stretch
    if "no [[bench]]" in item["text"] or "not built" in item["text"]:
        return "not built yet" + stretch
    return "missed" + stretch


def readme_table(report_dir):
    lines = ["| Configuration | Row | Limit | Worst | At | Netlists | Status |", "|---|---|---|---|---|---|---|"]
    for config, row, item, figures, source in items(report_dir):
        unit = row.get("unit", "")
        unit = "" if unit == "count" else f" {unit}"
        worst, place = (f"{figures[0]:.5g}{unit}", figures[1]) if figures else ("none", "")
        about = row["about"].replace("|", "\\|")
        lines.append(f"| {config} | {about} | {limit_text(row)} | {worst} | {place} | {source} | {status(row, item)} |")
    return "\n".join(lines)


def datasheet_table(report_dir):
    lines = [".. list-table:: Characteristics over the corners", "   :header-rows: 1", "",
             "   * - Parameter", "     - Least", "     - Greatest", "     - Unit", "     - Limit", "     - Netlists"]
    for config, row, item, figures, source in items(report_dir):
        if config != "dco" or not figures:
            continue
        lines += [f"   * - {row['about']}", f"     - {figures[2]:.5g}", f"     - {figures[3]:.5g}",
                  f"     - {row.get('unit', '')}", f"     - {limit_text(row)}", f"     - {source}"]
    return "\n".join(lines)


def replace_between(path, begin, end, text):
    content = path.read_text()
    start = content.index(begin) + len(begin)
    stop = content.index(end, start)
    path.write_text(content[:start] + "\n" + text + "\n" + content[stop:])


def main(report_dir):
    report_dir = Path(report_dir)
    replace_between(ROOT / "README.md", "<!-- results: written by doc/tables.py -->", "<!-- end of results -->",
                    readme_table(report_dir))
    replace_between(ROOT / "doc" / "datasheet.rst", ".. characteristics: written by doc/tables.py",
                    ".. end of characteristics", "\n" + datasheet_table(report_dir) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: tables.py BUILD/SIGNOFF")
    main(sys.argv[1])
