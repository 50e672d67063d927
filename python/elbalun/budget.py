from dataclasses import dataclass

import numpy as np

from . import MeasurementError, stepped
from .power import load_power_dbm
from .spectrum import tone

# differential pairs at the stage edges, "0" for ground
EDGES = {
    "driver gate": ("xdut.gdp", "xdut.gdn"),
    "driver drain": ("xdut.dp", "xdut.dn"),
    "output gate": ("xdut.gop", "xdut.gon"),
    "primary": ("outp", "outn"),
    "load": ("rfout", "0"),
}
STAGES = {
    "input": ("source", "driver gate"),
    "driver": ("driver gate", "driver drain"),
    "match": ("driver drain", "output gate"),
    "output": ("output gate", "primary"),
    "transformer": ("primary", "load"),
}
THIN_PAIRS = {
    "driver": stepped.DRIVERS,
    "output": ("output p", "output n"),
}
# the small-signal gain is the mean of the lowest levels, as compression() takes it
SMALL_LEVELS = 2
# a wider time step inside a level means rows of the record are lost
LARGEST_STEP = stepped.PERIOD / 4


@dataclass(frozen=True)
class Budget:
    levels_dbm: np.ndarray
    amplitudes_v: dict
    gains_db: dict
    small_signal_db: dict
    changes_db: dict
    least_drain_v: dict

    @property
    def stage_sum_db(self):
        return sum(self.changes_db[stage] for stage in STAGES)


def needed_vectors():
    nodes = {node for pair in EDGES.values() for node in pair}
    for names in THIN_PAIRS.values():
        for name in names:
            drain, _, source, _ = stepped.THIN_DEVICES[name]
            nodes |= {drain, source}
    nodes.discard("0")
    return ["time", "v(env)"] + [f"v({node})" for node in sorted(nodes)]


def budget(data, levels_dbm=stepped.LEVELS_DBM):
    """Fundamental at every stage edge and every stage's gain change against small signal, level by level.

    The input stage runs from the source's open-circuit drive to the driver's
    gates, so the stage changes add up to the chain's change from the source's
    available power to the load.
    """
    levels = _levels(levels_dbm)
    _check_record(data)
    time = data["time"]
    stop_time = stepped.stop_time(list(levels))
    if time[-1] < stop_time * (1 - 1e-9):
        raise MeasurementError(f"the record ends at {time[-1]:.4g} s before the sweep does at {stop_time:.4g} s")
    if time[-1] > stop_time + stepped.PERIOD:
        raise MeasurementError(
            f"the record runs on to {time[-1]:.4g} s past the end of a {levels.size}-level sweep at "
            f"{stop_time:.4g} s, so levels are missing from the list")

    waves = {edge: stepped.node_voltage(data, positive) - stepped.node_voltage(data, negative)
             for edge, (positive, negative) in EDGES.items()}
    amplitudes = {edge: [] for edge in ["source", *EDGES]}
    least_drain = {stage: [] for stage in THIN_PAIRS}
    for index, level in enumerate(levels):
        start, stop, window = stepped.level_window(index)
        _check_samples(time, start, stop, index, level)
        amplitudes["source"].append(stepped.checked_drive(time, data["v(env)"], index, level))

        for edge, wave in waves.items():
            amplitude = abs(tone(time, wave, stepped.FREQUENCY, window, stepped.MEASURE_CYCLES))
            if not np.isfinite(amplitude) or amplitude <= 0:
                raise MeasurementError(f"no tone at the {edge} at level {index} ({level:.2f} dBm)")
            amplitudes[edge].append(amplitude)

        for stage, names in THIN_PAIRS.items():
            devices = {name: stepped.THIN_DEVICES[name] for name in names}
            least_drain[stage].append(stepped.least_vds(data, devices, start, stop))

    amplitudes = {edge: np.array(values) for edge, values in amplitudes.items()}
    gains = {stage: 20 * np.log10(amplitudes[output] / amplitudes[source])
             for stage, (source, output) in STAGES.items()}
    gains["chain"] = load_power_dbm(amplitudes["load"], stepped.LOAD_OHMS) - levels
    small = {stage: float(np.mean(gain[:SMALL_LEVELS])) for stage, gain in gains.items()}
    return Budget(
        levels_dbm=levels,
        amplitudes_v=amplitudes,
        gains_db=gains,
        small_signal_db=small,
        changes_db={stage: gain - small[stage] for stage, gain in gains.items()},
        least_drain_v={stage: np.array(values) for stage, values in least_drain.items()},
    )


def _levels(levels_dbm):
    try:
        levels = np.array(levels_dbm, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the level list holds an unreadable level") from None
    if levels.ndim != 1 or levels.size < SMALL_LEVELS:
        raise MeasurementError(f"a budget needs a list of at least {SMALL_LEVELS} levels")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("the level list holds a non-finite level")
    return levels


def _check_record(data):
    missing = [name for name in needed_vectors() if name not in data]
    if missing:
        raise MeasurementError(f"the record has no {', '.join(missing)}")
    size = np.shape(data["time"])
    for name in needed_vectors():
        values = np.asarray(data[name])
        if values.shape != size or values.ndim != 1:
            raise MeasurementError(f"{name} is not as long as the time vector")
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} holds a non-finite value")
    if np.any(np.diff(data["time"]) < 0):
        raise MeasurementError("time runs backwards in the record")


def _check_samples(time, start, stop, index, level):
    inside = time[(time > start) & (time < stop)]
    steps = np.diff(np.concatenate(([start], inside, [stop])))
    if steps.max() > LARGEST_STEP:
        raise MeasurementError(
            f"level {index} ({level:.2f} dBm) misses samples, the record steps {steps.max() * 1e12:.1f} ps")
