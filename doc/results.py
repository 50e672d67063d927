#!/usr/bin/env python3
"""Writes the results table of README.md from a sign-off run's spec/values.csv."""

import argparse
import csv
import json
import math
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- results: written by doc/results.py -->"
END = "<!-- end of results -->"
BLOCKS = ("pa_output", "pa_trap", "pa_bias")
# signoff's words for the netlist that made a figure; a run with some blocks drawn and
# others not is called schematic by signoff, and is named here by what was extracted
NETLISTS = {"layout": "extracted layout", "schematic": "schematic"}


def drawn_cells(config):
    """Blocks that the configuration simulates from their extracted layout."""
    data = tomllib.loads(config.read_text())
    return sorted(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))


def rows(config):
    """Rows of the configuration and its includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    if "include" in data:
        found += rows(ROOT / data["include"])
    return found + data.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']}{unit}")
    return ", ".join(parts)


def read_values(path, drawn=()):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["value"] == "":
                continue
            value = float(record["value"])
            if not math.isfinite(value):
                raise ValueError(f"{path}: row {record['row']} at {record['where']} is not finite")
            if record["netlist"] not in NETLISTS:
                raise ValueError(f"{path}: row {record['row']} names an unknown netlist {record['netlist']!r}")
            netlist = NETLISTS[record["netlist"]]
            if record["netlist"] == "schematic" and drawn:
                netlist = f"{', '.join(drawn)} extracted"
            values.setdefault(record["row"], []).append((value, record["where"], netlist))
    return values


def read_areas(folder):
    """Drawn area of each block from its own configuration's report."""
    areas = {}
    for block in BLOCKS:
        report = folder / block / "report.json"
        if not report.is_file():
            raise FileNotFoundError(f"{report} is missing, run signoff on signoff/{block}.toml first")
        figure = json.loads(report.read_text())["figures"].get(f"{block}.area_um2")
        if figure is None:
            raise ValueError(f"{report} has no {block}.area_um2")
        areas[block] = float(figure)
    return areas


def worst(row, measured):
    """The value nearest to failing its limit, with where and how it was made."""
    if "min" in row and "max" in row:
        low = min(measured, key=lambda item: item[0] - row["min"])
        high = min(measured, key=lambda item: row["max"] - item[0])
        return low if low[0] - row["min"] <= row["max"] - high[0] else high
    if "min" in row:
        return min(measured, key=lambda item: item[0])
    return max(measured, key=lambda item: item[0])


def area_table(areas):
    lines = ["", "| Block | Drawn area (um2) |", "|---|---|"]
    lines += [f"| {block} | {area:.0f} |" for block, area in areas.items()]
    lines.append(f"| core, the three drawn blocks | {sum(areas.values()):.0f} |")
    return lines


def table(config, values, run, areas):
    lines = [BEGIN,
             f"Worst value of each row over its corners and samples, from {run}.",
             "",
             "| Row | Figure | Limit | Worst | Where | Netlist |",
             "|---|---|---|---|---|---|"]
    for row in rows(config):
        measured = values.get(row["name"])
        if not measured:
            status = "stretch, not measured yet" if row.get("stretch") else "not measured yet"
            lines.append(f"| {row['name']} | `{row['figure']}` | {limit_text(row)} | {status} | | |")
            continue
        value, where, netlist = worst(row, measured)
        lines.append(f"| {row['name']} | `{row['figure']}` | {limit_text(row)} | {value:.4g} | {where} | {netlist} |")
    lines += area_table(areas)
    lines.append(END)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default="build/signoff/elbalun_pa/spec/values.csv")
    parser.add_argument("--config", default="signoff/elbalun_pa.toml")
    parser.add_argument("--reports", default="build/signoff", help="folder of the drawn blocks' sign-off runs")
    parser.add_argument("--run", required=True, help="words naming the run that made the values")
    arguments = parser.parse_args()

    readme = ROOT / "README.md"
    text = readme.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise SystemExit("README.md has no results section to replace")
    config = ROOT / arguments.config
    new = table(config, read_values(ROOT / arguments.values, drawn_cells(config)), arguments.run,
                read_areas(ROOT / arguments.reports))
    readme.write_text(pattern.sub(lambda _: new, text))


if __name__ == "__main__":
    main()
