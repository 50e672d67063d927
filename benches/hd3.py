#!/usr/bin/env python3
"""HD3 at back-off with and without the trap, at the input power found by the pcomp sweep."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import pcomp  # noqa: E402
from elbalun import MeasurementError  # noqa: E402
from elbalun.power import source_amplitude  # noqa: E402
from elbalun.spectrum import harmonics, hd3_dbc, tone  # noqa: E402
from elbalun.wrdata import read_wrdata  # noqa: E402

BACKOFF_DB = 5.0
CHIP = ".include benches/chip.inc"
TOP = ".include spice/elbalun_pa.sp"
LEAVES = ".include spice/leaves.inc"
NETLISTS = {"trap": "spice/elbalun_pa.sp", "notrap": "build/notrap/elbalun_pa.sp"}
SETTLE_CYCLES = 60
WINDOW_CYCLES = 16
SETTLED_DB = 0.05
RUN_SECONDS = 1500


class SimulationError(RuntimeError):
    pass


def signoff_file(variable):
    value = os.environ.get(variable)
    if not value:
        raise SimulationError(f"{variable} is not set, so this runs only under signoff")
    if not Path(value).is_file():
        raise SimulationError(f"{variable} names {value}, which is not a file")
    return Path(value).resolve()


def leaf_includes(netlist):
    """Includes of the leaf blocks that signoff's netlist does not already hold."""
    given = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.MULTILINE | re.IGNORECASE))
    lines = []
    for line in (ROOT / LEAVES.split()[1]).read_text().splitlines():
        if not line.startswith(".include "):
            continue
        path = ROOT / line.split()[1]
        names = re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.MULTILINE | re.IGNORECASE)
        if not set(names) & given:
            lines.append(f".include {path}")
    return lines


def deck(template, top, header, netlist, drive=None):
    lines = (ROOT / template).read_text().splitlines()
    if lines.count(CHIP) != 1:
        raise SimulationError(f"{template} must hold '{CHIP}' exactly once")

    # the chip goes in inline, so that its top level can be swapped
    chip = (ROOT / CHIP.split()[1]).read_text().splitlines()
    for required in (TOP, LEAVES):
        if chip.count(required) != 1:
            raise SimulationError(f"{CHIP.split()[1]} must hold '{required}' exactly once")
    at = lines.index(CHIP)
    lines = lines[:at] + chip + lines[at + 1:]

    text = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line == LEAVES:
            text += leaf_includes(netlist)
            continue
        if line == TOP:
            line = f".include {ROOT / top}"
        elif line.startswith(".include ") and not line.split()[1].startswith(("/", "$")):
            line = f".include {ROOT / line.split()[1]}"
        elif drive is not None and line.startswith(".param drive="):
            line = f".param drive={drive:.6g}"
        text.append(line.replace("$ROOT", str(ROOT)))
    if drive is not None and f".param drive={drive:.6g}" not in text:
        raise SimulationError(f"{template} has no '.param drive=' line")
    return "\n".join(text) + "\n"


def simulate(name, text, folder):
    """Run one deck in its own folder and return that folder and its trim code."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
                              timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {RUN_SECONDS} s") from None
    log = done.stdout + done.stderr
    (run / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}): {' | '.join(errors[:3])}")
    codes = re.findall(r"^\s*trim_code\s*=\s*(\d+)\s*$", log, re.MULTILINE)
    if len(codes) != 1:
        raise SimulationError(f"{name}: the trim search printed {len(codes)} codes")
    return run, int(codes[0])


def backoff_figures(run):
    data = read_wrdata(run / "hd3.txt", ["time", "v(rfout)", "v(csn)", "v(xdut.gop)", "v(xdut.gon)"])
    time = data["time"]
    period = pcomp.PERIOD
    first = SETTLE_CYCLES * period
    second = first + WINDOW_CYCLES * period

    # the tone must have settled before the spectrum is taken
    levels = [abs(tone(time, data["v(rfout)"], pcomp.FREQUENCY, start, WINDOW_CYCLES)) for start in (first, second)]
    drift = abs(20 * np.log10(levels[1] / levels[0]))
    if drift > SETTLED_DB:
        raise MeasurementError(f"the output tone still moves by {drift:.3f} dB between windows")

    spectrum = harmonics(time, data["v(rfout)"], pcomp.FREQUENCY, second, WINDOW_CYCLES)
    gates = (data["v(xdut.gop)"] + data["v(xdut.gon)"]) / 2
    return {
        "hd3_dbc": hd3_dbc(spectrum),
        "cm2_gate_mv": 1e3 * abs(tone(time, gates, 2 * pcomp.FREQUENCY, second, 2 * WINDOW_CYCLES)),
        "cm2_csn_mv": 1e3 * abs(tone(time, data["v(csn)"], 2 * pcomp.FREQUENCY, second, 2 * WINDOW_CYCLES)),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/hd3")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = signoff_file("SIGNOFF_HEADER")
    netlist = signoff_file("SIGNOFF_NETLIST")
    for top in NETLISTS.values():
        if not (ROOT / top).is_file():
            raise SimulationError(f"{top} is missing, run make netlists")
    if (ROOT / NETLISTS["notrap"]).stat().st_mtime < (ROOT / NETLISTS["trap"]).stat().st_mtime:
        raise SimulationError(f"{NETLISTS['notrap']} is older than its source, run make netlists")

    # back-off from the product's own sweep
    run, code = simulate("sweep", deck("benches/pcomp.sp", NETLISTS["trap"], header, netlist), folder)
    levels = pcomp.measure_levels(read_wrdata(run / "pcomp.txt", pcomp.vectors()))
    pcomp.table(levels)
    result, _ = pcomp.figures(levels)
    backoff = result.ip1db_dbm - BACKOFF_DB
    drive = float(source_amplitude(backoff, pcomp.SOURCE_OHMS))
    print(f"sweep trim code {code}, input P1dB {result.ip1db_dbm:.3f} dBm, back-off {backoff:.3f} dBm")

    figures = {}
    for name, top in NETLISTS.items():
        run, code = simulate(name, deck("benches/hd3.sp", top, header, netlist, drive), folder)
        figures[name] = backoff_figures(run)
        figures[name]["trim_code"] = code

    print(f"backoff_dbm = {backoff:.6g}")
    print(f"improvement_db = {figures['notrap']['hd3_dbc'] - figures['trap']['hd3_dbc']:.6g}")
    print(f"hd3_trap_dbc = {figures['trap']['hd3_dbc']:.6g}")
    print(f"hd3_notrap_dbc = {figures['notrap']['hd3_dbc']:.6g}")
    print(f"cm2_gate_mv = {figures['trap']['cm2_gate_mv']:.6g}")
    print(f"cm2_csn_mv = {figures['trap']['cm2_csn_mv']:.6g}")
    print(f"cm2_gate_notrap_mv = {figures['notrap']['cm2_gate_mv']:.6g}")
    print(f"cm2_csn_notrap_mv = {figures['notrap']['cm2_csn_mv']:.6g}")
    print(f"trim_code_trap = {figures['trap']['trim_code']}")
    print(f"trim_code_notrap = {figures['notrap']['trim_code']}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"hd3: {error}", file=sys.stderr)
        sys.exit(1)
