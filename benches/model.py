#!/usr/bin/env python3
"""Memory-polynomial model fitted on the transistors at one corner, its P1dB against theirs and its two-tone IMD."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path.cwd() / "python"))

from elbalun import MeasurementError, model, stepped  # noqa: E402
from elbalun.power import source_amplitude  # noqa: E402
from elbalun.spectrum import average, intermodulation_dbc, tone_pair  # noqa: E402
from elbalun.sweep import SimulationError, deck, signoff_file, simulate  # noqa: E402
from elbalun.wrdata import read_wrdata  # noqa: E402

TOP = "spice/elbalun_pa.sp"
SPACING = 2e6
GRID_STEP_DB = 0.05
# the fit record peaks 3.7 to 6.4 dB above the input P1dB of the five corners, and the
# sweep is compared with the model up to the same level
FIT_TOP_DBM = -4.5

# fit record: an envelope of random tones up to 40 MHz, one PWL point a carrier period,
# scaled to the top of the fit at its peak and faded in from rest
MULTITONE_SEED = 11
MULTITONE_CYCLES = 216
MULTITONE_TOP_HZ = 40e6
FADE_CYCLES = 8

# transistor two-tone of the twotone bench, outside CI
TWO_TONE_SETTLE = 0.5e-6
TWO_TONE_WINDOW = 1e-6
TWO_TONE_SETTLED_DB = 0.05


def multitone_pwl():
    """Points of the fit record's envelope, open-circuit peak volts, for the deck's PWL."""
    draw = np.random.default_rng(MULTITONE_SEED)
    length = MULTITONE_CYCLES * stepped.PERIOD
    since = np.arange(MULTITONE_CYCLES + 1) * stepped.PERIOD
    envelope = np.zeros(since.size)
    for harmonic in range(1, int(MULTITONE_TOP_HZ * length) + 1):
        weight = draw.normal()
        phase = draw.uniform(0, 2 * np.pi)
        envelope += weight * np.cos(2 * np.pi * harmonic * since / length + phase)
    envelope *= source_amplitude(FIT_TOP_DBM, stepped.SOURCE_OHMS) / np.max(np.abs(envelope))
    envelope *= np.clip(since / (FADE_CYCLES * stepped.PERIOD), 0, 1)
    start = stepped.QUIET_CYCLES * stepped.PERIOD
    return [(0.0, 0.0)] + [(start + time, float(value)) for time, value in zip(since, envelope)]


def multitone_stop():
    return multitone_pwl()[-1][0]


def deck_pwl():
    """The envelope source as it is written in model.sp."""
    points = multitone_pwl()
    lines = ["venv env 0 pwl(0 0"] + [f"+ {time * 1e9:.5f}n {value:.6g}" for time, value in points[1:]]
    return "\n".join(lines) + ")"


def envelopes(data, stop):
    time = data["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the run ends at {time[-1]:.4g} s before its drive does at {stop:.4g} s")
    return (model.drive_envelope(time, data["v(env)"], stepped.FREQUENCY, 0.0, stop),
            model.envelope(time, data["v(rfout)"], stepped.FREQUENCY, 0.0, stop))


def characterise(header, netlist, folder):
    """The sweep and the fit record on the transistors, the sweep's compression and the fitted model."""
    run, code = simulate("sweep", deck("benches/pcomp.sp", TOP, header, netlist), folder)
    sweep = read_wrdata(run / "pcomp.txt", stepped.vectors())
    levels = stepped.measure_levels(sweep)
    stepped.table(levels)
    transistors, _ = stepped.figures(levels)

    # both records must be taken at one bias
    run, multitone_code = simulate("multitone", deck("benches/model.sp", TOP, header, netlist), folder)
    if multitone_code != code:
        raise SimulationError(f"the sweep trimmed to code {code} and the fit record to {multitone_code}")
    multitone = read_wrdata(run / "model.txt", ["time", "v(env)", "v(rfout)"])

    # the sweep is held out, so its P1dB tests the model rather than the fit
    fitted = model.fit([envelopes(multitone, multitone_stop())], stepped.PERIOD)
    return code, transistors, levels, fitted


def coefficient_table(fitted, stream=sys.stdout):
    print("order  tap  real           imaginary      standard_error", file=stream)
    for order in range(fitted.orders):
        for tap in range(fitted.memory):
            value, error = fitted.coefficients[order, tap], fitted.errors[order, tap]
            print(f"{order + 1:5d}  {tap:3d}  {value.real:13.6e}  {value.imag:13.6e}  {error:13.6e}", file=stream)


def level_error_db(fitted, levels):
    """Largest difference between the model's steady output power and the sweep's, up to the fit's top."""
    compared = [index for index, level in enumerate(levels["pin_dbm"]) if level <= FIT_TOP_DBM + 1e-9]
    if len(compared) < 2:
        raise MeasurementError("the sweep holds too few levels below the top of the fit")
    predicted = model.steady_power_dbm(fitted, [levels["pin_dbm"][index] for index in compared])
    return float(max(abs(power - levels["pout_dbm"][index]) for power, index in zip(predicted, compared)))


def model_figures(code, transistors, levels, fitted):
    grid = np.arange(stepped.LEVELS_DBM[0], FIT_TOP_DBM + GRID_STEP_DB / 2, GRID_STEP_DB)
    compressed = model.p1db(fitted, grid)
    backoff = transistors.ip1db_dbm - stepped.BACKOFF_DB
    imd3, imd5 = model.two_tone(fitted, backoff, SPACING)
    return {
        "fit_nmse_db": fitted.nmse_db,
        "level_error_db": level_error_db(fitted, levels),
        "p1db_model_dbm": compressed.op1db_dbm,
        "p1db_transistor_dbm": transistors.op1db_dbm,
        "p1db_error_db": abs(compressed.op1db_dbm - transistors.op1db_dbm),
        "ip1db_dbm": transistors.ip1db_dbm,
        "ip1db_model_dbm": compressed.ip1db_dbm,
        "backoff_dbm": backoff,
        "imd3_dbc": imd3,
        "imd5_dbc": imd5,
        "trim_code": code,
    }


def transistor_two_tone(run):
    data = read_wrdata(run / "twotone.txt", ["time", "v(rfout)"])
    time, output = data["time"], data["v(rfout)"]

    # each half of the window is one beat, and their mean output powers must agree
    beat = 1 / SPACING
    halves = [average(time, output ** 2, TWO_TONE_SETTLE + index * beat, TWO_TONE_SETTLE + (index + 1) * beat)
              for index in range(2)]
    drift = abs(10 * np.log10(halves[1] / halves[0]))
    if drift > TWO_TONE_SETTLED_DB:
        raise MeasurementError(f"the two-tone output power still moves by {drift:.3f} dB between beats")

    amplitudes = tone_pair(time, output, stepped.FREQUENCY, SPACING, TWO_TONE_SETTLE, TWO_TONE_WINDOW)
    return intermodulation_dbc(amplitudes, 3), intermodulation_dbc(amplitudes, 5)


def under_signoff():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = signoff_file("SIGNOFF_HEADER")
    netlist = signoff_file("SIGNOFF_NETLIST")

    code, transistors, levels, fitted = characterise(header, netlist, folder)
    coefficient_table(fitted)
    for name, value in model_figures(code, transistors, levels, fitted).items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pwl", action="store_true", help="print the envelope source of model.sp")
    arguments = parser.parse_args()
    if arguments.pwl:
        print(deck_pwl())
    else:
        under_signoff()


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
