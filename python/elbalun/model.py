"""Memory polynomial of the amplifier on complex baseband envelopes.

    y(n) = sum over k = 1..K and m = 0..M-1 of a[k, m] * x(n - m) * |x(n - m)|^(k - 1)

x is the envelope of the open-circuit source voltage and y that of the load
voltage, both complex peak volts at the carrier, sampled at a fixed step of one
carrier period or a fraction of it.
"""

from dataclasses import dataclass

import numpy as np

from . import MeasurementError
from .compression import compression
from .power import load_power_dbm, source_amplitude
from .spectrum import intermodulation_dbc, tone

# 7 orders and 4 taps (1.6 ns) fitted on the random-envelope record predict the held-out
# sweep's level powers within 0.16 dB at the five corners, the least of orders 5 to 9 and 1 to 6 taps
ORDERS = 7
MEMORY = 4
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
POINTS_PER_PERIOD = 64


@dataclass(frozen=True)
class MemoryPolynomial:
    coefficients: np.ndarray
    errors: np.ndarray
    step: float
    nmse_db: float

    @property
    def orders(self):
        return self.coefficients.shape[0]

    @property
    def memory(self):
        return self.coefficients.shape[1]

    def __call__(self, x):
        return evaluate(self, x)


def envelope(time, signal, frequency, start, stop, samples_per_period=1):
    """Complex envelope of a carrier record from start to stop, one value a step.

    Each value is the single-bin DFT of the carrier period that begins at its
    sample time, so the value at n stands for the period from n on.
    """
    time = _record(time, "time")
    signal = _record(signal, "signal")
    if time.shape != signal.shape:
        raise MeasurementError("time and signal differ in length")
    if samples_per_period < 1 or int(samples_per_period) != samples_per_period:
        raise MeasurementError("samples_per_period must be a whole number of at least 1")

    period = 1.0 / frequency
    step = period / samples_per_period
    count = int(np.floor((stop - start - period) / step + 1e-6)) + 1
    if count < 2:
        raise MeasurementError(f"{start:.4g} to {stop:.4g} s holds less than two envelope samples")
    return np.array([tone(time, signal, frequency, start + index * step, 1, POINTS_PER_PERIOD)
                     for index in range(count)])


def drive_envelope(time, amplitude, frequency, start, stop, samples_per_period=1):
    """Envelope of the source amplitude(t) * sin(2 pi f t), from its amplitude record."""
    time = _record(time, "time")
    amplitude = _record(amplitude, "source amplitude")
    if time.shape != amplitude.shape:
        raise MeasurementError("time and source amplitude differ in length")

    # the carrier is exact on the DFT's own grid, so only the amplitude is interpolated
    period = 1.0 / frequency
    grid = start + np.arange(int(round((stop - start) / period * POINTS_PER_PERIOD)) + 1) * (
        period / POINTS_PER_PERIOD)
    if grid[-1] > time[-1] + 1e-6 * period or start < time[0] - 1e-6 * period:
        raise MeasurementError(f"{start:.4g} to {stop:.4g} s is outside the record")
    source = np.interp(grid, time, amplitude) * np.sin(2 * np.pi * frequency * grid)
    return envelope(grid, source, frequency, start, stop, samples_per_period)


def basis(x, orders, memory):
    """Columns x(n - m) |x(n - m)|^(k - 1) in the order of a[k, m] flattened, rows from n = memory - 1 on."""
    x = np.asarray(x, dtype=complex)
    if orders < 1 or memory < 1:
        raise MeasurementError("the model needs at least one order and one tap")
    rows = x.size - memory + 1
    if rows < 1:
        raise MeasurementError(f"{x.size} samples are fewer than the {memory} taps")

    delayed = np.stack([x[memory - 1 - tap:memory - 1 - tap + rows] for tap in range(memory)], axis=1)
    powers = np.abs(delayed)[:, None, :] ** np.arange(orders)[None, :, None]
    return (delayed[:, None, :] * powers).reshape(rows, orders * memory)


def fit(records, step, orders=ORDERS, memory=MEMORY):
    """Least-squares fit to (x, y) records, each with its own history.

    The first memory - 1 samples of each record serve only as history. The
    standard error of each coefficient is sqrt(s2 * diag((B^H B)^-1)), with
    s2 the residual power over the degrees of freedom left.
    """
    matrices, targets = [], []
    for x, y in records:
        x = _envelope(x, "input")
        y = _envelope(y, "output")
        if x.shape != y.shape:
            raise MeasurementError(f"input and output envelopes hold {x.size} and {y.size} samples")
        matrices.append(basis(x, orders, memory))
        targets.append(y[memory - 1:])
    if not matrices:
        raise MeasurementError("no records to fit")
    matrix = np.concatenate(matrices)
    target = np.concatenate(targets)
    unknowns = orders * memory
    if target.size <= 2 * unknowns:
        raise MeasurementError(f"{target.size} samples are too few for {unknowns} coefficients")

    # columns are solved at unit norm, because the highest orders of a drive below 0.38 V
    # are 1e-4 of x and would otherwise fall under the rank threshold
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise MeasurementError("the records leave a column of the basis at zero")
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    if rank < unknowns:
        raise MeasurementError(f"the records excite only {rank} of {unknowns} coefficients")
    solution = solution / scale

    residual = target - matrix @ solution
    nmse_db = 10 * np.log10(np.sum(np.abs(residual) ** 2) / np.sum(np.abs(target) ** 2))
    variance = np.sum(np.abs(residual) ** 2) / (target.size - unknowns)
    _, upper = np.linalg.qr(matrix / scale)
    inverse = np.linalg.inv(upper)
    errors = np.sqrt(variance * np.sum(np.abs(inverse) ** 2, axis=1)) / scale
    return MemoryPolynomial(solution.reshape(orders, memory), errors.reshape(orders, memory), step,
                            float(nmse_db))


def evaluate(model, x):
    """Output envelope for an input envelope that was zero before its first sample."""
    x = _envelope(x, "input")
    history = np.concatenate((np.zeros(model.memory - 1, dtype=complex), x))
    return basis(history, model.orders, model.memory) @ model.coefficients.ravel()


def steady_output(model, amplitude):
    """Output envelope once a constant drive has filled every tap."""
    return evaluate(model, np.full(model.memory, amplitude, dtype=complex))[-1]


def steady_power_dbm(model, levels_dbm):
    """Output power into the load under CW drive at each available input power."""
    levels = np.asarray(levels_dbm, dtype=float)
    output = [steady_output(model, amplitude) for amplitude in source_amplitude(levels, SOURCE_OHMS)]
    return load_power_dbm(np.array(output), LOAD_OHMS)


def p1db(model, levels_dbm):
    """Compression of the model under CW drive at each available input power."""
    return compression(levels_dbm, steady_power_dbm(model, levels_dbm))


def two_tone(model, total_dbm, spacing):
    """IMD3 and IMD5 in dBc of two equal tones whose available powers add up to total_dbm.

    The FFT spans one period of the envelope, 2 / spacing, so its bins are half
    a spacing apart and the tones fall on bins -1 and 1.
    """
    samples = 2.0 / (spacing * model.step)
    least = max(12, model.memory)
    if abs(samples - round(samples)) > 1e-6 * samples or round(samples) < least:
        raise MeasurementError(f"the envelope period is {samples:.6g} steps, not a whole number of at least {least}")
    samples = int(round(samples))

    # one period of history in front, so the window is in steady state
    amplitude = float(source_amplitude(total_dbm - 10 * np.log10(2), SOURCE_OHMS))
    time = np.arange(-samples, samples) * model.step
    x = amplitude * (np.exp(-1j * np.pi * spacing * time) + np.exp(1j * np.pi * spacing * time))
    y = evaluate(model, x)[samples:]

    spectrum = np.fft.fft(y) / samples
    amplitudes = {offset: spectrum[offset] for offset in (-5, -3, -1, 1, 3, 5)}
    return intermodulation_dbc(amplitudes, 3), intermodulation_dbc(amplitudes, 5)


def _record(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} is unreadable") from None
    if array.ndim != 1 or array.size < 2:
        raise MeasurementError(f"{what} must be a one-dimensional record of at least two samples")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what} holds non-finite samples")
    return array


def _envelope(values, what):
    if values is None:
        raise MeasurementError(f"no {what} envelope")
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} envelope is unreadable") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{what} envelope must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what} envelope holds non-finite samples")
    return array
