"""Gain compression: small-signal gain, P1dB and the figures taken up to it."""

from dataclasses import dataclass

import numpy as np

from . import MeasurementError, picks


@dataclass(frozen=True)
class Compression:
    levels_dbm: np.ndarray
    gain_db: float
    ip1db_dbm: float
    op1db_dbm: float
    last: int

    def at_p1db(self, values):
        """A per-level quantity interpolated linearly in input dBm at the input P1dB."""
        values = _checked(values, len(self.levels_dbm), "values")
        return float(np.interp(self.ip1db_dbm, self.levels_dbm, values))

    def largest(self, values):
        """Largest of a per-level quantity over every level up to the first at or above P1dB."""
        return picks.largest(_checked(values, len(self.levels_dbm), "values")[: self.last + 1])

    def least(self, values):
        """Least of a per-level quantity over the same levels as largest()."""
        return picks.least(_checked(values, len(self.levels_dbm), "values")[: self.last + 1])


def compression(pin_dbm, pout_dbm, small_levels=2, flat_db=0.25):
    """Find P1dB from input levels (available power) and output powers, both in dBm.

    The small-signal gain is the mean gain of the lowest small_levels levels,
    which must agree within flat_db. P1dB is where the gain first falls 1 dB
    below it, by linear interpolation in input dBm between two levels.
    """
    pin = _checked(pin_dbm, None, "input levels")
    pout = _checked(pout_dbm, len(pin), "output powers")
    if len(pin) < small_levels + 2:
        raise MeasurementError(f"{len(pin)} levels are too few for a compression sweep")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("input levels must rise strictly")

    gain = pout - pin
    small = gain[:small_levels]
    if np.ptp(small) > flat_db:
        raise MeasurementError(
            f"the lowest levels differ in gain by {np.ptp(small):.2f} dB, so the sweep starts too high")
    gain_db = float(np.mean(small))

    drop = gain_db - gain
    beyond = np.flatnonzero(drop[small_levels:] >= 1.0)
    if beyond.size == 0:
        raise MeasurementError(
            f"the gain never falls 1 dB below {gain_db:.2f} dB up to {pin[-1]:.2f} dBm input, "
            "so the sweep does not bracket P1dB")
    upper = small_levels + int(beyond[0])
    lower = upper - 1

    share = (1.0 - drop[lower]) / (drop[upper] - drop[lower])
    ip1db = float(pin[lower] + share * (pin[upper] - pin[lower]))
    last = int(np.flatnonzero(pin >= ip1db)[0])
    return Compression(pin, gain_db, ip1db, ip1db + gain_db - 1.0, last)


def at_output_power(pout_dbm, values, target_dbm):
    """A per-level quantity interpolated linearly in output dBm where the output first reaches target_dbm."""
    pout = _checked(pout_dbm, None, "output powers")
    values = _checked(values, len(pout), "values")
    reached = np.flatnonzero(pout >= target_dbm)
    if reached.size == 0:
        raise MeasurementError(f"the output never reaches {target_dbm:g} dBm (largest {pout.max():.2f} dBm)")
    upper = int(reached[0])
    if upper == 0:
        raise MeasurementError(f"the lowest level already gives {pout[0]:.2f} dBm, above {target_dbm:g} dBm")
    lower = upper - 1
    share = (target_dbm - pout[lower]) / (pout[upper] - pout[lower])
    return float(values[lower] + share * (values[upper] - values[lower]))


def _checked(values, length, what):
    if values is None:
        raise MeasurementError(f"no {what}")
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} hold a missing or unreadable level") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{what} must be a list of numbers")
    if length is not None and array.size != length:
        raise MeasurementError(f"{what} give {array.size} levels where {length} were swept")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what} hold a missing or non-finite level")
    return array
