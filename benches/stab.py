#!/usr/bin/env python3
"""Mixed-mode Rollett figures and the common-mode ring-down of stab.sp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from elbalun import MeasurementError  # noqa: E402
from elbalun.picks import largest, least  # noqa: E402
from elbalun.spectrum import average  # noqa: E402
from elbalun.stability import SP_VECTORS, four_port, mixed_mode, rollett  # noqa: E402
from elbalun.wrdata import read_wrdata  # noqa: E402

BAND_HZ = (0.1e9, 10e9)
KICK = 10e-9
BASELINE = 2e-9
FIRST_PEAK = 2e-9
LATER = 20e-9
LATER_WINDOW = 2e-9


def stability_figures(data):
    frequency, s = four_port(data, BAND_HZ)
    differential, common = mixed_mode(frequency, s)
    k_dm, delta_dm = rollett(differential)
    k_cm, delta_cm = rollett(common)
    worst = {
        "k_dm_min": least(k_dm),
        "delta_dm_max": largest(delta_dm),
        "k_cm_min": least(k_cm),
        "delta_cm_max": largest(delta_cm),
    }
    where = {
        "k_dm_min": frequency[np.argmin(k_dm)],
        "delta_dm_max": frequency[np.argmax(delta_dm)],
        "k_cm_min": frequency[np.argmin(k_cm)],
        "delta_cm_max": frequency[np.argmax(delta_cm)],
    }
    return worst, where


def ring_down_db(time, signal):
    """Decay of a ring from its first peak after the kick to LATER after it, dB."""
    baseline = average(time, signal, KICK - BASELINE, KICK)
    deviation = np.abs(signal - baseline)

    first = (time >= KICK) & (time <= KICK + FIRST_PEAK)
    later = (time >= KICK + LATER - LATER_WINDOW / 2) & (time <= KICK + LATER + LATER_WINDOW / 2)
    if np.count_nonzero(first) < 10 or np.count_nonzero(later) < 10:
        raise MeasurementError("the kick record does not cover both windows")
    peak = np.max(deviation[first])
    remainder = np.max(deviation[later])
    if peak <= 0:
        raise MeasurementError("the kick left no mark on the node")
    if remainder <= 0:
        raise MeasurementError("the node is exactly at its baseline, so the decay has no finite value")
    return float(20.0 * np.log10(peak / remainder)), peak, remainder


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst, where = stability_figures(read_wrdata(folder / "stab_sp.txt", SP_VECTORS))

    kick = read_wrdata(folder / "stab_kick.txt", ["time", "v(csn)", "v(xdut.gop)", "v(xdut.gon)"])
    time = kick["time"]
    decay_csn, peak, remainder = ring_down_db(time, kick["v(csn)"])
    decay_gate, _, _ = ring_down_db(time, (kick["v(xdut.gop)"] + kick["v(xdut.gon)"]) / 2)

    for name, value in worst.items():
        print(f"{name} at {where[name] / 1e9:.3f} GHz")
    print(f"csn kick peak {1e3 * peak:.4g} mV, {1e3 * remainder:.4g} mV after {LATER * 1e9:.0f} ns")
    for name, value in worst.items():
        print(f"{name} = {value:.6g}")
    print(f"cm_decay_db = {decay_csn:.6g}")
    print(f"cm_decay_gate_db = {decay_gate:.6g}")


if __name__ == "__main__":
    main()
