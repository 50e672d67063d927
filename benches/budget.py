#!/usr/bin/env python3
"""Gain change of each stage and least thin-oxide drain voltage at every level of a pcomp record."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from elbalun import MeasurementError, stepped  # noqa: E402
from elbalun.budget import STAGES, THIN_PAIRS, budget  # noqa: E402
from elbalun.compression import compression  # noqa: E402
from elbalun.wrdata import read_wrdata  # noqa: E402


def report(data, levels_dbm=stepped.LEVELS_DBM, stream=sys.stdout):
    result = budget(data, levels_dbm)
    levels = stepped.measure_levels(data, levels_dbm)
    p1db = compression(levels["pin_dbm"], levels["pout_dbm"])

    small = ", ".join(f"{stage} {gain:.2f} dB" for stage, gain in result.small_signal_db.items())
    print(f"small-signal gain: {small}", file=stream)
    columns = ["pin_dbm"] + [f"{stage}_db" for stage in STAGES] + ["sum_db", "chain_db"]
    columns += [f"{stage}_vds_min_v" for stage in THIN_PAIRS]
    print("  ".join(columns), file=stream)
    for index, level in enumerate(result.levels_dbm):
        cells = [f"{level:7.2f}"]
        cells += [f"{result.changes_db[stage][index]:{len(stage) + 3}.3f}" for stage in STAGES]
        cells += [f"{result.stage_sum_db[index]:6.3f}", f"{result.changes_db['chain'][index]:8.3f}"]
        cells += [f"{result.least_drain_v[stage][index]:{len(stage) + 10}.4f}" for stage in THIN_PAIRS]
        mark = "  *" if index == p1db.last else ""
        print("  ".join(cells) + mark, file=stream)
    print(f"ip1db_dbm = {p1db.ip1db_dbm:.3f}", file=stream)
    print("* first level at or above the input P1dB", file=stream)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="pcomp.txt written by the pcomp or pcomp_lp deck")
    parser.add_argument("--low-power", action="store_true", help="the longer sweep of the low-power mode")
    parser.add_argument("--levels", help="the sweep's input levels in dBm, comma separated, for a record of another grid")
    arguments = parser.parse_args()
    levels_dbm = stepped.LOW_POWER_LEVELS_DBM if arguments.low_power else stepped.LEVELS_DBM
    if arguments.levels:
        try:
            levels_dbm = [float(level) for level in arguments.levels.split(",")]
        except ValueError:
            print(f"budget: unreadable levels {arguments.levels}", file=sys.stderr)
            sys.exit(1)
    try:
        report(read_wrdata(arguments.record, stepped.vectors()), levels_dbm)
    except MeasurementError as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
