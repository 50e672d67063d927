"""Stepped drive of the compression sweep and the figures of each of its levels."""

import sys
from typing import NamedTuple

import numpy as np

from . import MeasurementError
from .compression import at_output_power, compression
from .picks import largest, least
from .power import load_power_dbm, pae_pct, source_amplitude
from .spectrum import average, tone

FREQUENCY = 2.45e9
PERIOD = 1.0 / FREQUENCY
FINE_STEP_DB = 0.5


def grid(coarse, fine_start, fine_stop, tail):
    """Input levels: coarse ones, fine steps from fine_start to fine_stop, then the tail."""
    count = round((fine_stop - fine_start) / FINE_STEP_DB) + 1
    return [*coarse, *(fine_start + FINE_STEP_DB * step for step in range(count)), *tail]


# the fine steps run from 1 dB below the lowest to 2 dB above the highest input P1dB
# expected at the corners, so a stress read at the first level past P1dB is at most
# one fine step late; the sweep ends at least 3 dB past the highest
# the two lowest stay 1.5 dB apart, because the low-power mode already expands there
LEVELS_DBM = grid([-24.0, -22.5, -19.5, -16.5], -13.0, -4.5, [-3.0, -1.5])
# the low-power mode expands before it compresses, so its 1 dB point lies further up
LOW_POWER_LEVELS_DBM = grid([-24.0, -22.5, -19.5, -16.5, -13.5, -10.5, -7.5, -5.0], -3.0, 6.0, [7.5])
QUIET_CYCLES = 4
LEVEL_CYCLES = 40
# the first level also waits for the tanks and the balun to ring up from rest
FIRST_LEVEL_EXTRA_CYCLES = 24
MEASURE_CYCLES = 12
RAMP = 0.2e-9
SETTLED_DB = 0.1
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
# back-off is this far below the input P1dB, total for two tones
BACKOFF_DB = 5.0
# the output power at which the supply current of both modes is compared
REFERENCE_OUTPUT_DBM = 0.0

# drain, gate, source, body as the deck saves them; vss is the chip's pin, not the board's ground
THIN_DEVICES = {
    "driver p": ("xdut.xdriver.sp", "xdut.gdp", "vss", "vss"),
    "driver n": ("xdut.xdriver.sn", "xdut.gdn", "vss", "vss"),
    "output p": ("xdut.xoutput.dp", "xdut.gop", "csn", "vss"),
    "output n": ("xdut.xoutput.dn", "xdut.gon", "csn", "vss"),
    "bias master": ("iref", "iref", "vss", "vss"),
    "bias pmos feed": ("xdut.xbias.pgate", "xdut.xbias.ngate", "vss", "vss"),
    "bias shift sink": ("xdut.xbias.repg", "xdut.xbias.ngate", "vss", "vss"),
    "replica base": ("xdut.xbias.repx", "xdut.xbias.repg", "vss", "vss"),
    "replica leg 1": ("xdut.xbias.repx", "xdut.xbias.repg", "xdut.xbias.s1", "vss"),
    "replica leg 2": ("xdut.xbias.repx", "xdut.xbias.repg", "xdut.xbias.s2", "vss"),
    "replica leg 4": ("xdut.xbias.repx", "xdut.xbias.repg", "xdut.xbias.s4", "vss"),
    "driver bias diode": ("xdut.xbias.drvg", "xdut.xbias.drvg", "vss", "vss"),
}
THICK_DEVICES = {
    "driver cascode p": ("xdut.dp", "xdut.vcas", "xdut.xdriver.sp", "vss"),
    "driver cascode n": ("xdut.dn", "xdut.vcas", "xdut.xdriver.sn", "vss"),
    "output cascode p": ("outp", "xdut.vcas", "xdut.xoutput.dp", "vss"),
    "output cascode n": ("outn", "xdut.vcas", "xdut.xoutput.dn", "vss"),
    "replica cascode": ("xdut.xbias.repd", "xdut.vcas", "xdut.xbias.repx", "vss"),
    "bias enable inverter": ("xdut.xbias.enb", "en", "vss", "vss"),
    "bias mirror off": ("xdut.xbias.ngate", "xdut.xbias.enb", "vss", "vss"),
    "replica switch 1": ("xdut.xbias.s1", "trim0", "vss", "vss"),
    "replica switch 2": ("xdut.xbias.s2", "trim1", "vss", "vss"),
    "replica switch 4": ("xdut.xbias.s4", "trim2", "vss", "vss"),
    "replica drain off": ("xdut.xbias.repd", "xdut.xbias.enb", "vss", "vss"),
    "replica gate off": ("xdut.xbias.repg", "xdut.xbias.enb", "vss", "vss"),
    "driver bias off": ("xdut.xbias.drvg", "xdut.xbias.enb", "vss", "vss"),
}
DRIVERS = ("driver p", "driver n")
# figures read up to the first level at or past P1dB
STRESS_FIGURES = ("vmax_lv_v", "vmax_hv_v", "driver_vds_min_v")
SUPPLY_CURRENTS = ("i(l.xboard.xsupply.xw1.lw)", "i(l.xboard.xsupply.xw2.lw)", "i(vict)", "i(viref)")


class SafeLevel(NamedTuple):
    level_dbm: float
    held_to_top: bool
    # figures over their limits at the next level up
    broken_by: tuple


def level_start(index):
    lead = FIRST_LEVEL_EXTRA_CYCLES if index > 0 else 0
    return (QUIET_CYCLES + index * LEVEL_CYCLES + lead) * PERIOD


def stop_time(levels_dbm=LEVELS_DBM):
    return level_start(len(levels_dbm))


def envelope_pwl(levels_dbm=LEVELS_DBM):
    """Points of the source envelope, open-circuit peak volts, for the deck's PWL."""
    points = [(0.0, 0.0)]
    previous = 0.0
    for index, level in enumerate(levels_dbm):
        start = level_start(index)
        amplitude = float(source_amplitude(level, SOURCE_OHMS))
        points += [(start, previous), (start + RAMP, amplitude)]
        previous = amplitude
    points.append((stop_time(levels_dbm), previous))
    return points


def level_window(index):
    """Start and end of a level, and the start of the window that measures it."""
    start, stop = level_start(index), level_start(index + 1)
    return start, stop, stop - MEASURE_CYCLES * PERIOD


def checked_drive(time, envelope, index, level):
    """Open-circuit drive of a level over its window, which must be the planned one."""
    _, stop, window = level_window(index)
    drive = average(time, envelope, window, stop)
    planned = float(source_amplitude(level, SOURCE_OHMS))
    if not np.isclose(drive, planned, rtol=1e-3):
        raise MeasurementError(f"level {index} drives {drive:.5g} V instead of {planned:.5g} V")
    return drive


def signal_names(devices):
    return sorted({node for terminals in devices.values() for node in terminals if node != "0"})


def vectors():
    nodes = signal_names(THIN_DEVICES) + signal_names(THICK_DEVICES) + ["rfout", "env", "vbat"]
    return ["time"] + [f"v({node})" for node in sorted(set(nodes))] + list(SUPPLY_CURRENTS)


def node_voltage(data, node):
    if node == "0":
        return np.zeros_like(data["time"])
    if f"v({node})" not in data:
        raise MeasurementError(f"the record has no v({node})")
    return data[f"v({node})"]


def _window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasurementError(f"too few samples between {start:.4g} and {stop:.4g} s")
    return inside


def terminal_stress(data, devices, start, stop):
    """Largest voltage between any two terminals of any device in a window."""
    inside = _window(data["time"], start, stop)
    worst = []
    for terminals in devices.values():
        waves = [node_voltage(data, node)[inside] for node in terminals]
        for first in range(len(waves)):
            for second in range(first + 1, len(waves)):
                worst.append(np.max(np.abs(waves[first] - waves[second])))
    return largest(worst)


def least_vds(data, devices, start, stop):
    inside = _window(data["time"], start, stop)
    return least([np.min(node_voltage(data, drain)[inside] - node_voltage(data, source)[inside])
                  for drain, _, source, _ in devices.values()])


def measure_levels(data, levels_dbm=LEVELS_DBM, load_ohms=LOAD_OHMS, load_node="0"):
    """Drive, output power, supply power and stress of every level.

    The output power is that of the load resistor (load_ohms) from rfout to
    load_node, which is ground for a resistive load and the junction with the
    series inductor or capacitor for a reactive one.
    """
    time = data["time"]
    if time[-1] < stop_time(levels_dbm) * (1 - 1e-9):
        raise MeasurementError(
            f"the run ends at {time[-1]:.4g} s before the sweep does at {stop_time(levels_dbm):.4g} s")

    current = sum(data[name] for name in SUPPLY_CURRENTS)
    supply = data["v(vbat)"] * current
    output = node_voltage(data, "rfout") - node_voltage(data, load_node)
    levels = {name: [] for name in ("pin_dbm", "pout_dbm", "pdc_w", "idd_a", "vmax_lv_v", "vmax_hv_v",
                                    "driver_vds_min_v")}
    for index, level in enumerate(levels_dbm):
        start, stop, window = level_window(index)
        checked_drive(time, data["v(env)"], index, level)

        # the tone must hold still over the last two windows of the level
        amplitude = tone(time, output, FREQUENCY, window, MEASURE_CYCLES)
        earlier = tone(time, output, FREQUENCY, window - MEASURE_CYCLES * PERIOD, MEASURE_CYCLES)
        drift = abs(20 * np.log10(abs(amplitude) / abs(earlier)))
        if drift > SETTLED_DB:
            raise MeasurementError(f"level {index} still moves by {drift:.3f} dB at its end")

        levels["pin_dbm"].append(level)
        levels["pout_dbm"].append(float(load_power_dbm(amplitude, load_ohms)))
        levels["pdc_w"].append(average(time, supply, window, stop))
        levels["idd_a"].append(average(time, current, window, stop))
        levels["vmax_lv_v"].append(terminal_stress(data, THIN_DEVICES, start, stop))
        levels["vmax_hv_v"].append(terminal_stress(data, THICK_DEVICES, start, stop))
        levels["driver_vds_min_v"].append(
            least_vds(data, {name: THIN_DEVICES[name] for name in DRIVERS}, start, stop))
    return levels


def safe_level(levels, limits):
    """Highest input level up to which every level keeps each stress figure within its limit.

    limits maps a figure of measure_levels, such as vmax_lv_v, to its largest
    allowed value. When every level of the sweep holds, the top level is given
    and is only a lower bound. A sweep whose first level is already over a limit
    has no safe level and is refused.
    """
    if not limits:
        raise MeasurementError("no stress limits to hold")
    pin = _per_level(levels, "pin_dbm", None)
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("input levels must rise strictly")
    over = {}
    for name, limit in limits.items():
        try:
            limit = float(limit)
        except (TypeError, ValueError):
            raise MeasurementError(f"the limit of {name} is unreadable") from None
        if not np.isfinite(limit):
            raise MeasurementError(f"the limit of {name} is not a number")
        over[name] = _per_level(levels, name, pin.size) > limit

    broken = np.logical_or.reduce(list(over.values()))
    if broken[0]:
        raise MeasurementError(f"the lowest level, {pin[0]:.2f} dBm, is already over a stress limit")
    if not broken.any():
        return SafeLevel(float(pin[-1]), True, ())
    first = int(np.argmax(broken))
    return SafeLevel(float(pin[first - 1]), False, tuple(name for name in limits if over[name][first]))


def _per_level(levels, name, count):
    if name not in levels:
        raise MeasurementError(f"no per-level {name}")
    try:
        values = np.array(levels[name], dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} holds an unreadable level") from None
    if values.ndim != 1 or values.size == 0 or (count is not None and values.size != count):
        raise MeasurementError(f"{name} does not hold one value a level")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a missing or non-finite level")
    return values


def figures(levels):
    result = compression(levels["pin_dbm"], levels["pout_dbm"])
    supply_w = result.at_p1db(levels["pdc_w"])
    return result, {
        "op1db_dbm": result.op1db_dbm,
        "ip1db_dbm": result.ip1db_dbm,
        "gain_db": result.gain_db,
        "pae_pct": pae_pct(result.op1db_dbm, result.ip1db_dbm, supply_w),
        "pdc_mw": 1e3 * supply_w,
        "vmax_lv_v": result.largest(levels["vmax_lv_v"]),
        "vmax_hv_v": result.largest(levels["vmax_hv_v"]),
        "driver_vds_min_v": result.least(levels["driver_vds_min_v"]),
        "idd_0dbm_ma": 1e3 * at_output_power(levels["pout_dbm"], levels["idd_a"], REFERENCE_OUTPUT_DBM),
    }


def read_past_p1db_db(result, step_db=FINE_STEP_DB):
    """How far past the input P1dB the stress figures are read, refused beyond one fine step."""
    late = float(result.levels_dbm[result.last] - result.ip1db_dbm)
    if late > step_db + 1e-9:
        raise MeasurementError(
            f"the stress is read {late:.2f} dB past the input P1dB of {result.ip1db_dbm:.2f} dBm, "
            f"beyond the {step_db} dB steps of the sweep")
    return late


def judged_figures(levels):
    """figures() for the rows, with the stress figures withheld when they are read past the fine steps.

    P1dB, PAE and the currents stand either way, and a withheld figure leaves its
    rows without a value, so they fail. Returns the figures and the reason for
    withholding, or None.
    """
    result, values = figures(levels)
    try:
        values["read_past_p1db_db"] = read_past_p1db_db(result)
    except MeasurementError as error:
        for name in STRESS_FIGURES:
            del values[name]
        return values, str(error)
    return values, None


def table(levels, stream=sys.stdout):
    print("level  pin_dbm  pout_dbm  gain_db  pdc_mw  idd_ma  vmax_lv_v  vmax_hv_v  driver_vds_min_v", file=stream)
    for index, (pin, pout) in enumerate(zip(levels["pin_dbm"], levels["pout_dbm"])):
        print(f"{index:5d}  {pin:7.2f}  {pout:8.3f}  {pout - pin:7.3f}  {1e3 * levels['pdc_w'][index]:6.2f}"
              f"  {1e3 * levels['idd_a'][index]:6.2f}  {levels['vmax_lv_v'][index]:9.4f}  {levels['vmax_hv_v'][index]:9.4f}"
              f"  {levels['driver_vds_min_v'][index]:16.4f}", file=stream)


def deck_pwl(levels_dbm=LEVELS_DBM):
    """The envelope source as it is written in pcomp.sp and pcomp_lp.sp."""
    points = envelope_pwl(levels_dbm)
    lines = ["venv env 0 pwl(0 0"]
    for (first, low), (second, high) in zip(points[1:-1:2], points[2:-1:2]):
        lines.append(f"+ {first * 1e9:.5f}n {low:.6g} {second * 1e9:.5f}n {high:.6g}")
    lines.append(f"+ {points[-1][0] * 1e9:.5f}n {points[-1][1]:.6g})")
    return "\n".join(lines)
