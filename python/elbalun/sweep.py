"""Decks built from the bench templates and run in ngspice, for command benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path.cwd()
CHIP = ".include benches/chip.inc"
TOP = ".include spice/elbalun_pa.sp"
LEAVES = ".include spice/leaves.inc"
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
