#!/usr/bin/env python3
"""Output P1dB, PAE and device stress from the stepped transient of pcomp.sp."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from elbalun import stepped  # noqa: E402
from elbalun.wrdata import read_wrdata  # noqa: E402


def main(levels_dbm):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    levels = stepped.measure_levels(read_wrdata(folder / "pcomp.txt", stepped.vectors()), levels_dbm)
    stepped.table(levels)
    figures, withheld = stepped.judged_figures(levels)
    if withheld:
        print(f"stress figures withheld: {withheld}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--low-power", action="store_true", help="the longer sweep of the low-power mode")
    parser.add_argument("--offset", type=float, default=0.0, help="every level moved by this many dB")
    parser.add_argument("--pwl", action="store_true", help="print the envelope source of the deck")
    arguments = parser.parse_args()
    levels_dbm = stepped.LOW_POWER_LEVELS_DBM if arguments.low_power else stepped.LEVELS_DBM
    levels_dbm = [level + arguments.offset for level in levels_dbm]
    if arguments.pwl:
        print(stepped.deck_pwl(levels_dbm))
        print(f".param sweep_stop={stepped.stop_time(levels_dbm) * 1e9 + 0.02:.2f}n")
    else:
        main(levels_dbm)
