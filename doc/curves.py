#!/usr/bin/env python3
"""Writes the datasheet's curves from the records of one sign-off run."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from elbalun import stepped  # noqa: E402
from elbalun.compression import compression  # noqa: E402
from elbalun.power import watts  # noqa: E402
from elbalun.stability import SP_VECTORS, four_port, mixed_mode, rollett  # noqa: E402
from elbalun.wrdata import read_wrdata  # noqa: E402

BAND_HZ = (0.1e9, 10e9)
SIZE = (6.4, 3.6)
DPI = 100


def corner_values(values, row):
    with open(values, newline="") as handle:
        found = [(float(line["value"]), line["where"]) for line in csv.DictReader(handle)
                 if line["row"] == row and line["value"] != ""]
    if not found:
        raise SystemExit(f"error: {values} holds no value of {row}")
    return found


def least_corner(values, row):
    """Corner where a row's value is least, from the run's values.csv."""
    return min(corner_values(values, row))[1]


def largest_corner(values, row):
    """Corner where a row's value is largest, from the run's values.csv."""
    return max(corner_values(values, row))[1]


def record(runs, bench, corner, name):
    path = runs / bench / corner / name
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing, so the run did not keep the {bench} record at {corner}")
    return path


def label(axis, x, y, size=7):
    axis.set_xlabel(x)
    axis.set_ylabel(y)
    axis.legend(fontsize=size)
    axis.grid(True, linewidth=0.3)


def power_sweep(runs, corners, png):
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner in corners:
        levels = stepped.measure_levels(read_wrdata(record(runs, "pcomp", corner, "pcomp.txt"), stepped.vectors()))
        pin = np.array(levels["pin_dbm"])
        pout = np.array(levels["pout_dbm"])
        pae = 100 * (watts(pout) - watts(pin)) / np.array(levels["pdc_w"])
        result = compression(pin, pout)

        line, = power.plot(pin, pout, marker=".", label=f"output power, {corner}")
        power.plot(pin, pout - pin, linestyle="--", color=line.get_color(), label=f"gain, {corner}")
        power.plot(result.ip1db_dbm, result.op1db_dbm, marker="o", color=line.get_color())
        efficiency.plot(pin, pae, marker=".", color=line.get_color(), label=corner)
        efficiency.axvline(result.ip1db_dbm, color=line.get_color(), linewidth=0.5)

    label(power, "available input power (dBm)", "dBm, dB")
    label(efficiency, "available input power (dBm)", "PAE (%)")
    figure.tight_layout()
    figure.savefig(png)


def supply_current(runs, corners, png):
    """Supply current against output power in both modes."""
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    modes = (("pcomp", stepped.LEVELS_DBM, "-", "nominal"), ("pcomp_lp", stepped.LOW_POWER_LEVELS_DBM, "--", "low power"))
    for colour, corner in zip(("C0", "C1"), corners):
        for bench, levels_dbm, style, mode in modes:
            data = read_wrdata(record(runs, bench, corner, "pcomp.txt"), stepped.vectors())
            levels = stepped.measure_levels(data, levels_dbm)
            axis.plot(levels["pout_dbm"], 1e3 * np.array(levels["idd_a"]), color=colour, linestyle=style,
                      marker=".", label=f"{mode}, {corner}")

    axis.axvline(stepped.REFERENCE_OUTPUT_DBM, color="black", linewidth=0.5)
    label(axis, "output power into 50 ohm (dBm)", "supply current, VDD, centre tap and IREF (mA)")
    figure.tight_layout()
    figure.savefig(png)


def stability(runs, corners, png):
    figure, (k_axis, delta_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for colour, corner in zip(("C0", "C1"), corners):
        frequency, s = four_port(read_wrdata(record(runs, "stab", corner, "stab_sp.txt"), SP_VECTORS), BAND_HZ)
        differential, common = mixed_mode(frequency, s)
        band = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
        for mode, two_port, style in (("dm", differential, "-"), ("cm", common, "--")):
            k, delta = rollett(two_port)
            k_axis.semilogy(frequency[band] / 1e9, k[band], color=colour, linestyle=style, label=f"K {mode}, {corner}")
            delta_axis.plot(frequency[band] / 1e9, delta[band], color=colour, linestyle=style,
                            label=f"|delta| {mode}, {corner}")

    k_axis.axhline(1, color="black", linewidth=0.5)
    delta_axis.axhline(1, color="black", linewidth=0.5)
    label(k_axis, "frequency (GHz)", "K", size=6)
    label(delta_axis, "frequency (GHz)", "|delta|", size=6)
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/elbalun_pa/spec", help="the run's bench folders")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()

    # typical, and the corner where each plot's row has least margin
    runs = ROOT / arguments.runs
    values = runs / "values.csv"
    out = ROOT / arguments.out
    power_sweep(runs, ["tt", least_corner(values, "p1db")], out / "power_sweep.png")
    stability(runs, ["tt", least_corner(values, "k_cm")], out / "stability.png")
    supply_current(runs, ["tt", largest_corner(values, "lp_idd_0dbm")], out / "supply_current.png")
    print(f"wrote {out / 'power_sweep.png'}, {out / 'stability.png'} and {out / 'supply_current.png'}")


if __name__ == "__main__":
    main()
