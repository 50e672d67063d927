"""Decks built from the bench templates and run in ngspice, for command benches."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path.cwd()
CHIP = ".include benches/chip.inc"
TOP = ".include spice/elbalun_pa.sp"
LEAVES = ".include spice/leaves.inc"
RUN_SECONDS = 1500
CONFIGURATION = "signoff/elbalun_pa.toml"
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
# the start-up lines that signoff gives every sky130 run
START_UP = ["set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class SimulationError(RuntimeError):
    pass


def signoff_file(variable):
    value = os.environ.get(variable)
    if not value:
        raise SimulationError(f"{variable} is not set, so this runs only under signoff")
    if not Path(value).is_file():
        raise SimulationError(f"{variable} names {value}, which is not a file")
    return Path(value).resolve()


def plain_header(folder, corner="tt"):
    """Header and start-up file of a plain deck on the kit's own library, for runs outside signoff.

    The corner's supply and temperature and the extra model files are read from
    the configuration, so a plain run sees what signoff would give the schematic.
    """
    kit = os.environ.get("PDK_ROOT")
    if not kit or not (Path(kit) / KIT_LIBRARY).is_file():
        raise SimulationError(f"PDK_ROOT names no kit with {KIT_LIBRARY}")
    configuration = tomllib.loads((ROOT / CONFIGURATION).read_text())
    limits = tomllib.loads((ROOT / configuration["include"]).read_text())
    found = [entry for entry in limits["corner"] if entry["name"] == corner]
    if len(found) != 1:
        raise SimulationError(f"the configuration has no corner {corner}")
    if found[0].get("res") or found[0].get("cap") or found[0].get("params"):
        raise SimulationError(f"corner {corner} sets passives or parameters that a plain header does not")

    lines = [f".lib {Path(kit) / KIT_LIBRARY} {found[0]['process']}", f".temp {found[0]['temp']}",
             f".param vdd={found[0]['vdd']}"]
    lines += [f".include {path.replace('$PDK_ROOT', kit)}" for path in configuration["spice"]["include"]]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("\n".join(START_UP + configuration["spice"]["init"]) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())
    return header.resolve()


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


def deck(template, top, header, netlist, drive=None):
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
