"""Tone amplitudes by single-bin DFT over whole periods."""

import numpy as np

from . import MeasurementError


def tone(time, signal, frequency, start, cycles, points_per_cycle=64):
    """Complex peak amplitude A*exp(j*phi) of A*cos(2*pi*f*t + phi)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("non-finite samples")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    if frequency <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasurementError("need a positive frequency and a whole number of cycles")

    period = 1.0 / frequency
    stop = start + cycles * period
    slack = 1e-6 * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s is outside the record {time[0]:.4g} to {time[-1]:.4g} s")

    # resample onto a uniform grid, since ngspice steps are not uniform
    count = int(cycles) * int(points_per_cycle)
    grid = start + np.arange(count) * (period / points_per_cycle)
    samples = np.interp(grid, time, signal)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


def harmonics(time, signal, fundamental, start, cycles, orders=3, points_per_cycle=64):
    """Complex amplitudes indexed by harmonic order, the DC value at index 0."""
    spectrum = np.zeros(orders + 1, dtype=complex)
    spectrum[0] = average(time, signal, start, start + cycles / fundamental)
    for order in range(1, orders + 1):
        spectrum[order] = tone(time, signal, order * fundamental, start, order * cycles,
                               points_per_cycle)
    return spectrum


def hd3_dbc(spectrum):
    """Third harmonic against the fundamental, dBc."""
    spectrum = np.asarray(spectrum)
    if spectrum.size < 4:
        raise MeasurementError("spectrum does not reach the third harmonic")
    fundamental, third = abs(spectrum[1]), abs(spectrum[3])
    if not (np.isfinite(fundamental) and np.isfinite(third)) or fundamental <= 0 or third <= 0:
        raise MeasurementError("fundamental or third harmonic is zero or not finite")
    return 20.0 * np.log10(third / fundamental)


def tone_pair(time, signal, centre, spacing, start, window, orders=5, points_per_cycle=64):
    """Complex amplitudes of two tones at centre -+ spacing/2 and their odd-order products.

    The keys are offsets from the centre in half spacings, so the tones are at
    -1 and 1 and the third-order products at -3 and 3. The window must hold a
    whole number of cycles of every one of them.
    """
    amplitudes = {}
    for offset in range(-orders, orders + 1, 2):
        frequency = centre + offset * spacing / 2
        cycles = frequency * window
        if abs(cycles - round(cycles)) > 1e-6 * cycles:
            raise MeasurementError(f"a {window:.4g} s window holds {cycles:.6g} cycles of {frequency:.6g} Hz")
        amplitudes[offset] = tone(time, signal, frequency, start, int(round(cycles)), points_per_cycle)
    return amplitudes


def intermodulation_dbc(amplitudes, order):
    """Worse side of an intermodulation product against the tone on its own side, dBc.

    amplitudes is keyed by offset in half spacings, as tone_pair gives it.
    """
    ratios = []
    for side in (-1, 1):
        if side not in amplitudes or side * order not in amplitudes:
            raise MeasurementError(f"no amplitude for the tone at {side} or the product at {side * order}")
        tone_amplitude, product = abs(amplitudes[side]), abs(amplitudes[side * order])
        if not (np.isfinite(tone_amplitude) and np.isfinite(product)) or tone_amplitude <= 0 or product <= 0:
            raise MeasurementError(f"the tone or the order-{order} product at side {side} is zero or not finite")
        ratios.append(product / tone_amplitude)
    return float(20.0 * np.log10(max(ratios)))


def average(time, signal, start, stop):
    """Time average over a window, trapezoidal on the simulator's own steps."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("unequal or non-finite samples")
    slack = 1e-9 * (time[-1] - time[0])
    if stop <= start or start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    return _mean(time, signal, start, stop)


def _mean(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]))
    return np.trapezoid(values, points) / (stop - start)
