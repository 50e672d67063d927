#!/usr/bin/env python3
"""Output P1dB, PAE and device stress from the stepped transient of pcomp.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from elbalun import stepped  # noqa: E402
from elbalun.wrdata import read_wrdata  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    levels = stepped.measure_levels(read_wrdata(folder / "pcomp.txt", stepped.vectors()))
    stepped.table(levels)
    for name, value in stepped.figures(levels)[1].items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if sys.argv[1:] == ["--pwl"]:
        print(stepped.deck_pwl())
    else:
        main()
