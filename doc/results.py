#!/usr/bin/env python3
"""Writes the results tables of README.md and doc/datasheet.md from one sign-off run."""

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
CORNERS_BEGIN = "<!-- corners: written by doc/results.py -->"
CORNERS_END = "<!-- end of corners -->"
BLOCKS = ("pa_driver", "pa_match", "pa_output", "pa_trap", "pa_bias")
# signoff's words for the netlist that made a figure; a run with some blocks drawn and
# others not is called schematic by signoff, and is named here by what was extracted
NETLISTS = {"layout": "extracted layout", "schematic": "schematic"}
# benches with no netlist of the chip, which signoff calls configured
NO_NETLIST = {"logic": ("RTL in Icarus", "no corner"),
              "flow": ("routed pa_ctrl, OpenROAD on sky130hd", "slow and fast libraries")}
DOCUMENTS = ("README.md", "doc/datasheet.md")
MODES_BEGIN = "<!-- modes: written by doc/results.py -->"
MODES_END = "<!-- end of modes -->"


def drawn_cells(config):
    """Blocks that the configuration simulates from their extracted layout."""
    data = tomllib.loads(config.read_text())
    return sorted(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))


def entries(config, key):
    """Tables of one kind from the configuration and its includes, included ones first."""
    data = tomllib.loads(config.read_text())
    found = entries(ROOT / data["include"], key) if "include" in data else []
    return found + data.get(key, [])


def rows(config):
    return entries(config, "spec")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']}{unit}")
    return ", ".join(parts)


def read_values(path, figures, drawn=()):
    """Values of each row with where they were made and their source."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["value"] == "":
                continue
            value = float(record["value"])
            if not math.isfinite(value):
                raise ValueError(f"{path}: row {record['row']} at {record['where']} is not finite")
            if record["row"] not in figures:
                raise ValueError(f"{path}: row {record['row']} is not in the configuration")
            bench = figures[record["row"]].split(".")[0]
            where = record["where"]
            if record["netlist"] == "configured" and bench in NO_NETLIST:
                source, where = NO_NETLIST[bench]
            elif record["netlist"] in NETLISTS:
                source = NETLISTS[record["netlist"]]
                if record["netlist"] == "schematic" and set(drawn) >= set(BLOCKS):
                    source = "core extracted"
                elif record["netlist"] == "schematic" and drawn:
                    source = f"{', '.join(drawn)} extracted"
                if bench == "model":
                    source = f"model fitted on {source}"
            else:
                raise ValueError(f"{path}: row {record['row']} names an unknown netlist {record['netlist']!r}")
            values.setdefault(record["row"], []).append((value, where, source))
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
    lines.append(f"| core, every drawn block | {sum(areas.values()):.0f} |")
    return lines


def table(config, values, run, areas):
    lines = [BEGIN,
             f"Worst value of each row over its corners and samples, from {run}.",
             "",
             "| Row | Figure | Limit | Worst | Where | Source |",
             "|---|---|---|---|---|---|"]
    for row in rows(config):
        measured = values.get(row["name"])
        if not measured:
            status = "stretch, not measured yet" if row.get("stretch") else "not measured yet"
            lines.append(f"| {row['name']} | `{row['figure']}` | {limit_text(row)} | {status} | | |")
            continue
        value, where, netlist = worst(row, measured)
        missed = value < row.get("min", -math.inf) or value > row.get("max", math.inf)
        kind = ", stretch" if row.get("stretch") else ", out of reach" if row.get("out_of_reach") else ""
        note = f" (missed{kind})" if missed else ""
        lines.append(f"| {row['name']} | `{row['figure']}` | {limit_text(row)} | {value:.4g}{note} | {where} | {netlist} |")
    lines += area_table(areas)
    lines.append(END)
    return "\n".join(lines)


def corners(config):
    return [corner["name"] for corner in entries(config, "corner")]


def corner_table(config, values, run):
    """Every row that runs at the corners, one column a corner."""
    names = corners(config)
    lines = [CORNERS_BEGIN,
             f"Value of each row at each corner, from {run}.",
             "",
             "| Row | Limit | " + " | ".join(names) + " |",
             "|---|---|" + "---|" * len(names)]
    for row in rows(config):
        # a row held at conditions of its own ("at") is printed under the corner that its
        # place names first, at its worst over those conditions
        by_corner = {}
        for value, where, source in values.get(row["name"], []):
            corner = where.split(" ", 1)[0] if row.get("at") else where
            by_corner.setdefault(corner, []).append((value, where, source))
        measured = {corner: worst(row, found)[0] for corner, found in by_corner.items()}
        if row.get("samples") or not set(measured) & set(names):
            continue
        cells = [f"{measured[name]:.4g}" if name in measured else "" for name in names]
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    lines.append(CORNERS_END)
    return "\n".join(lines)


def printed(runs, bench, corner, name):
    """A figure that a bench printed at one corner, from its run folder."""
    for log in ("post.log", "run.log", "command.log"):
        path = runs / bench / corner / log
        if path.is_file():
            found = re.findall(rf"^{name} = (\S+)\s*$", path.read_text(), re.MULTILINE)
            if found:
                return float(found[-1])
    raise ValueError(f"{runs / bench / corner} holds no figure {name}")


def extreme(runs, bench, name, pick, names):
    """The least or largest of a printed figure over the corners, with its corner."""
    return pick((printed(runs, bench, corner, name), corner) for corner in names)


def modes_table(config, runs, run):
    rows = [("nominal", "low", "iq", "main", "gain_db", "pcomp"), ("low power", "high", "iq_lp", "main", "gain_lp_db", "pcomp_lp")]
    lines = [MODES_BEGIN,
             f"Figures from {run}, with the core extracted as in the table of electrical characteristics.",
             "",
             "| Mode | LP | Output pair quiescent at tt (mA) | Quiescent supply at tt (mA) | Small-signal gain at tt (dB) "
             "| Output P1dB, least (dBm) | Supply at 0 dBm out, largest (mA) |",
             "|---|---|---|---|---|---|---|"]
    for mode, pin, iq, main, gain, sweep in rows:
        p1db, p1db_at = extreme(runs, sweep, "op1db_dbm", min, corners(config))
        idd, idd_at = extreme(runs, sweep, "idd_0dbm_ma", max, corners(config))
        lines.append(f"| {mode} | {pin} | {printed(runs, iq, 'tt', 'iq_out_ma'):.2f} | {printed(runs, iq, 'tt', 'idd_ma'):.2f} "
                     f"| {printed(runs, main, 'tt', gain):.2f} | {p1db:.2f} ({p1db_at}) | {idd:.2f} ({idd_at}) |")
    lines.append(MODES_END)
    return "\n".join(lines)


def replace(document, begin, end, new):
    text = document.read_text()
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise SystemExit(f"{document.name} has no section {begin} to replace")
    document.write_text(pattern.sub(lambda _: new, text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default="build/signoff/elbalun_pa/spec/values.csv")
    parser.add_argument("--config", default="signoff/elbalun_pa.toml")
    parser.add_argument("--reports", default="build/signoff", help="folder of the drawn blocks' sign-off runs")
    parser.add_argument("--run", required=True, help="words naming the run that made the values")
    arguments = parser.parse_args()

    config = ROOT / arguments.config
    figures = {row["name"]: row["figure"] for row in rows(config)}
    values = read_values(ROOT / arguments.values, figures, drawn_cells(config))
    new = table(config, values, arguments.run, read_areas(ROOT / arguments.reports))

    # the same table in every document, so they cannot come from different runs
    for name in DOCUMENTS:
        replace(ROOT / name, BEGIN, END, new)
    replace(ROOT / DOCUMENTS[1], CORNERS_BEGIN, CORNERS_END, corner_table(config, values, arguments.run))
    runs = (ROOT / arguments.values).parent
    replace(ROOT / DOCUMENTS[1], MODES_BEGIN, MODES_END, modes_table(config, runs, arguments.run))


if __name__ == "__main__":
    main()
