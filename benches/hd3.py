#!/usr/bin/env python3
"""HD3 at back-off with and without the trap, at the input power found by the pcomp sweep."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path.cwd() / "python"))

from elbalun import MeasurementError, stepped  # noqa: E402
from elbalun.power import source_amplitude  # noqa: E402
from elbalun.spectrum import harmonics, hd3_dbc, tone  # noqa: E402
from elbalun.sweep import SimulationError, checked_tops, deck, signoff_file, simulate  # noqa: E402
from elbalun.wrdata import read_wrdata  # noqa: E402

SETTLE_CYCLES = 60
WINDOW_CYCLES = 16
SETTLED_DB = 0.05


def backoff_figures(run):
    data = read_wrdata(run / "hd3.txt", ["time", "v(rfout)", "v(csn)", "v(xdut.gop)", "v(xdut.gon)"])
    time = data["time"]
    period = stepped.PERIOD
    first = SETTLE_CYCLES * period
    second = first + WINDOW_CYCLES * period

    # the tone must have settled before the spectrum is taken
    levels = [abs(tone(time, data["v(rfout)"], stepped.FREQUENCY, start, WINDOW_CYCLES))
              for start in (first, second)]
    drift = abs(20 * np.log10(levels[1] / levels[0]))
    if drift > SETTLED_DB:
        raise MeasurementError(f"the output tone still moves by {drift:.3f} dB between windows")

    spectrum = harmonics(time, data["v(rfout)"], stepped.FREQUENCY, second, WINDOW_CYCLES)
    gates = (data["v(xdut.gop)"] + data["v(xdut.gon)"]) / 2
    return {
        "hd3_dbc": hd3_dbc(spectrum),
        "cm2_gate_mv": 1e3 * abs(tone(time, gates, 2 * stepped.FREQUENCY, second, 2 * WINDOW_CYCLES)),
        "cm2_csn_mv": 1e3 * abs(tone(time, data["v(csn)"], 2 * stepped.FREQUENCY, second, 2 * WINDOW_CYCLES)),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/hd3")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = signoff_file("SIGNOFF_HEADER")
    netlist = signoff_file("SIGNOFF_NETLIST")
    tops = checked_tops()

    # back-off from the product's own sweep
    run, code = simulate("sweep", deck("benches/pcomp.sp", tops["trap"], header, netlist), folder)
    levels = stepped.measure_levels(read_wrdata(run / "pcomp.txt", stepped.vectors()))
    stepped.table(levels)
    result, _ = stepped.figures(levels)
    backoff = result.ip1db_dbm - stepped.BACKOFF_DB
    drive = float(source_amplitude(backoff, stepped.SOURCE_OHMS))
    print(f"sweep trim code {code}, input P1dB {result.ip1db_dbm:.3f} dBm, back-off {backoff:.3f} dBm")

    figures = {}
    for name, top in tops.items():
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
