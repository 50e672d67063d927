#!/usr/bin/env python3
"""Device stress of the chain driven past P1dB into a 3:1 load at four phases and into 50 ohm, in both modes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path.cwd() / "python"))

from elbalun import MeasurementError, stepped  # noqa: E402
from elbalun.sweep import SimulationError, deck, signoff_file, simulate  # noqa: E402
from elbalun.wrdata import read_wrdata  # noqa: E402

TOP = "spice/elbalun_pa.sp"
TEMPLATE = "benches/stress.sp"
# pcomp's levels carried on to +10.5 dBm available
LEVELS_DBM = [-24.0 + 1.5 * step for step in range(24)]
REFERENCE_OHMS = 50.0
# reflection of each load against 50 ohm at 2.45 GHz
LOADS = {
    "matched": 0,
    "mismatch0": 0.5,
    "mismatch90": 0.5j,
    "mismatch180": -0.5,
    "mismatch270": -0.5j,
}
# a short at 2.45 GHz (65 uohm)
SHORT_FARAD = 1e-6
MODES = {"nominal": 0, "low_power": 1}
LIMITS = {"vmax_lv_v": 1.98, "vmax_hv_v": 5.5}


def load_impedance(reflection):
    reflection = complex(reflection)
    if not np.isfinite(reflection.real) or not np.isfinite(reflection.imag) or abs(reflection) >= 1:
        raise MeasurementError(f"reflection {reflection} is not that of a passive load")
    return REFERENCE_OHMS * (1 + reflection) / (1 - reflection)


def load_elements(reflection, frequency=stepped.FREQUENCY):
    """Series resistor, inductor and capacitor that give a reflection against 50 ohm at one frequency.

    Only one of the inductor and the capacitor is needed, and the other is
    left a short, 0 H or SHORT_FARAD.
    """
    impedance = load_impedance(reflection)
    omega = 2 * np.pi * frequency
    reactance = impedance.imag if abs(impedance.imag) > 1e-9 * abs(impedance) else 0.0
    return {
        "load_ohms": impedance.real,
        "load_henry": reactance / omega if reactance > 0 else 0.0,
        "load_farad": -1 / (omega * reactance) if reactance < 0 else SHORT_FARAD,
    }


def deck_pwl():
    """The envelope source and the sweep's end as they are written in stress.sp."""
    return (stepped.deck_pwl(LEVELS_DBM) + "\n"
            + f".param sweep_stop={stepped.stop_time(LEVELS_DBM) * 1e9 + 0.02:.2f}n")


def least_safe(safe):
    """Name and level of the lowest safe level, from a mapping of run name to level in dBm."""
    if not safe:
        raise MeasurementError("no safe levels to pick from")
    names = list(safe)
    levels = np.array([safe[name] for name in names], dtype=float)
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a safe level is missing or not finite")
    worst = int(np.argmin(levels))
    return names[worst], float(levels[worst])


def stress_run(name, params, header, netlist, folder):
    run, code = simulate(name, deck(TEMPLATE, TOP, header, netlist, params=params), folder)
    data = read_wrdata(run / "stress.txt", stepped.vectors() + ["v(load)"])
    levels = stepped.measure_levels(data, LEVELS_DBM, load_ohms=params["load_ohms"], load_node="load")
    return code, levels


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/stress")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = signoff_file("SIGNOFF_HEADER")
    netlist = signoff_file("SIGNOFF_NETLIST")

    safe, topped, codes = {}, [], set()
    for mode, lp_mode in MODES.items():
        for load, reflection in LOADS.items():
            elements = load_elements(reflection)
            name = f"{mode}_{load}"
            code, levels = stress_run(name, {"lp_mode": lp_mode, **elements}, header, netlist, folder)
            codes.add(code)

            impedance = load_impedance(reflection)
            print(f"{mode} mode into {load} ({impedance.real:.1f}{impedance.imag:+.1f}j ohm), trim code {code}")
            stepped.table(levels)
            result = stepped.safe_level(levels, LIMITS)
            safe[name] = result.level_dbm
            if result.held_to_top:
                topped.append(name)
                print(f"both limits held up to {result.level_dbm:.2f} dBm, the top of the sweep")
            else:
                print(f"both limits held up to {result.level_dbm:.2f} dBm, the next level breaks "
                      f"{' and '.join(result.broken_by)}")
            print()

    # the load hangs on the transformer secondary, which carries no DC, so every search must find one code
    if len(codes) != 1:
        raise SimulationError(f"the trim searches of one corner found codes {sorted(codes)}")

    for name, level in safe.items():
        print(f"safe_pin_dbm_{name} = {level:.6g}")
    worst, level = least_safe(safe)
    print(f"safe_pin_dbm = {level:.6g}")
    print(f"trim_code = {codes.pop()}")
    print(f"least safe level in {worst}")
    for name in topped:
        print(f"{name} held both limits up to the top of the sweep, so its safe level is a lower bound")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pwl", action="store_true", help="print the envelope source of stress.sp")
    arguments = parser.parse_args()
    try:
        if arguments.pwl:
            print(deck_pwl())
        else:
            main()
    except (SimulationError, MeasurementError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
