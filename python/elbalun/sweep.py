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
# the whole chain and the same source with the trap instance deleted by make netlists
TOPS = {"trap": "spice/elbalun_pa.sp", "notrap": "build/notrap/elbalun_pa.sp"}


class SimulationError(RuntimeError):
    pass


def checked_tops():
    """Both top levels, refused when the one without the trap is missing or older than its source."""
    for top in TOPS.values():
        if not (ROOT / top).is_file():
            raise SimulationError(f"{top} is missing, run make netlists")
    if (ROOT / TOPS["notrap"]).stat().st_mtime < (ROOT / TOPS["trap"]).stat().st_mtime:
        raise SimulationError(f"{TOPS['notrap']} is older than its source, run make netlists")
    return dict(TOPS)


def signoff_file(variable):
    value = os.environ.get(variable)
    if not value:
        raise SimulationError(f"{variable} is not set, so this runs only under signoff")
    if not Path(value).is_file():
        raise SimulationError(f"{variable} names {value}, which is not a file")
    return Path(value).resolve()


def leaf_includes(netlist):
    """Includes of the leaf blocks that signoff's netlist, if any, does not already hold."""
    given = set()
    if netlist is not None:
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


def bench_lines(template):
    """Lines of a bench deck, with the body that it shares with its low-power twin put in."""
    lines = (ROOT / template).read_text().splitlines()
    text = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] == ".include" and words[1].startswith("benches/"):
            body = (ROOT / words[1]).read_text().splitlines()
            if CHIP in body:
                text += body
                continue
        text.append(line)
    return text


def deck(template, top, header, netlist, drive=None, params=None):
    """A runnable deck from a template, its top level swapped for top.

    drive and every entry of params replace the value of the template's own
    .param line of that name, which must be there.
    """
    settings = dict(params or {})
    if drive is not None:
        settings["drive"] = drive
    lines = bench_lines(template)
    if lines.count(CHIP) != 1:
        raise SimulationError(f"{template} must hold '{CHIP}' exactly once")

    # the chip goes in inline, so that its top level can be swapped
    chip = (ROOT / CHIP.split()[1]).read_text().splitlines()
    for required in (TOP, LEAVES):
        if chip.count(required) != 1:
            raise SimulationError(f"{CHIP.split()[1]} must hold '{required}' exactly once")
    at = lines.index(CHIP)
    lines = lines[:at] + chip + lines[at + 1:]

    text = [lines[0], f".include {header}"] + ([f".include {netlist}"] if netlist is not None else [])
    for line in lines[1:]:
        if line == LEAVES:
            text += leaf_includes(netlist)
            continue
        if line == TOP:
            line = f".include {ROOT / top}"
        elif line.startswith(".include ") and not line.split()[1].startswith(("/", "$")):
            line = f".include {ROOT / line.split()[1]}"
        elif re.fullmatch(r"\.param (\w+)=\S+", line) and line[7:].split("=")[0] in settings:
            name = line[7:].split("=")[0]
            line = f".param {name}={settings[name]:.6g}"
        text.append(line.replace("$ROOT", str(ROOT)))
    for name, value in settings.items():
        if f".param {name}={value:.6g}" not in text:
            raise SimulationError(f"{template} has no '.param {name}=' line")
    return "\n".join(text) + "\n"


def simulate(name, text, folder, seconds=RUN_SECONDS):
    """Run one deck in its own folder, stopping ngspice after seconds, and return that folder and its trim code."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
                              timeout=seconds)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {seconds} s") from None
    log = done.stdout + done.stderr
    (run / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}): {' | '.join(errors[:3])}")
    codes = re.findall(r"^\s*trim_code\s*=\s*(\d+)\s*$", log, re.MULTILINE)
    if len(codes) != 1:
        raise SimulationError(f"{name}: the trim search printed {len(codes)} codes")
    return run, int(codes[0])
