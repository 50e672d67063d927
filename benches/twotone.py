#!/usr/bin/env python3
"""Transistor two-tone IMD at back-off with and without the trap, beside the model's, at one corner."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path.cwd() / "python"))

import model as bench  # noqa: E402
from elbalun import MeasurementError, stepped  # noqa: E402
from elbalun.power import source_amplitude  # noqa: E402
from elbalun.sweep import SimulationError, checked_tops, deck, signoff_file, simulate  # noqa: E402

# a two-tone transient on the extracted core can take past 25 minutes on a loaded machine
TWO_TONE_SECONDS = 5400


def trap_benefit(trap, notrap):
    """IMD without the trap minus IMD with it, in dB, for each order of two mappings of order to dBc."""
    if set(trap) != set(notrap) or not trap:
        raise MeasurementError(f"orders {sorted(trap)} with the trap against {sorted(notrap)} without it")
    benefit = {}
    for order in sorted(trap):
        try:
            with_trap, without_trap = float(trap[order]), float(notrap[order])
        except (TypeError, ValueError):
            raise MeasurementError(f"IMD{order} is unreadable") from None
        if not (np.isfinite(with_trap) and np.isfinite(without_trap)):
            raise MeasurementError(f"IMD{order} is missing or not finite")
        benefit[order] = without_trap - with_trap
    return benefit


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/twotone")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = signoff_file("SIGNOFF_HEADER")
    netlist = signoff_file("SIGNOFF_NETLIST")
    tops = checked_tops()

    # sweep and fit as the model bench runs them
    code, transistors, levels, fitted = bench.characterise(header, netlist, folder)
    bench.coefficient_table(fitted)
    figures = bench.model_figures(code, transistors, levels, fitted)

    # both netlists at one drive, half the back-off power in each tone
    drive = float(source_amplitude(figures["backoff_dbm"] - 10 * np.log10(2), stepped.SOURCE_OHMS))
    imd = {}
    for name, top in tops.items():
        run, tone_code = simulate(f"twotone_{name}", deck("benches/twotone.sp", top, header, netlist, drive), folder,
                                  seconds=TWO_TONE_SECONDS)
        if tone_code != code:
            raise SimulationError(f"the sweep trimmed to code {code} and the two-tone run {name} to {tone_code}")
        imd[name] = dict(zip((3, 5), bench.transistor_two_tone(run)))
    benefit = trap_benefit(imd["trap"], imd["notrap"])

    for name in ("fit_nmse_db", "level_error_db", "p1db_model_dbm", "p1db_transistor_dbm", "p1db_error_db", "ip1db_dbm",
                 "backoff_dbm", "trim_code"):
        print(f"{name} = {figures[name]:.6g}")
    for order in (3, 5):
        print(f"imd{order}_trap_dbc = {imd['trap'][order]:.6g}")
        print(f"imd{order}_notrap_dbc = {imd['notrap'][order]:.6g}")
        print(f"imd{order}_benefit_db = {benefit[order]:.6g}")
        print(f"imd{order}_model_dbc = {figures[f'imd{order}_dbc']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        sys.exit(1)
