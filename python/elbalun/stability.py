"""Rollett stability figures, single-ended and mixed mode."""

import numpy as np
import skrf

from . import MeasurementError

PORTS = 4
SP_VECTORS = ["frequency"] + [f"s_{row}_{column}" for row in range(1, PORTS + 1) for column in range(1, PORTS + 1)]


def four_port(data, band_hz):
    """Frequencies and the (n, 4, 4) S-matrix stack of an S-parameter record that spans the band."""
    frequency = data["frequency"].real
    if frequency.min() > band_hz[0] * (1 + 1e-6) or frequency.max() < band_hz[1] * (1 - 1e-6):
        raise MeasurementError(f"the sweep covers {frequency.min():.4g} to {frequency.max():.4g} Hz only")
    s = np.empty((frequency.size, PORTS, PORTS), dtype=complex)
    for row in range(PORTS):
        for column in range(PORTS):
            name = f"s_{row + 1}_{column + 1}"
            if name not in data:
                raise MeasurementError(f"{name} is missing")
            s[:, row, column] = data[name]
    return frequency, s


def rollett(s):
    """K and |delta| at each frequency of a stack of two-port S-matrices."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"need an (n, 2, 2) S-matrix stack, got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise MeasurementError("S-parameters are not finite")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasurementError("S12*S21 is zero, so K is undefined")
    k = (1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2.0 * loop)
    return k, delta


def mixed_mode(frequency_hz, s, z0=50.0):
    """Differential and common-mode two-ports of a four-port.

    Single-ended ports are in the order INP, INN, OUTP, OUTN. The mixed-mode
    references are 2*z0 differential and z0/2 common mode.
    """
    s = np.asarray(s, dtype=complex)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if s.ndim != 3 or s.shape[1:] != (4, 4) or s.shape[0] != frequency_hz.size:
        raise MeasurementError(f"need an (n, 4, 4) S-matrix stack for {frequency_hz.size} frequencies, got {s.shape}")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(frequency_hz))):
        raise MeasurementError("S-parameters are not finite")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency_hz, unit="hz"), s=s, z0=z0)
    network.se2gmm(p=2)
    return network.s[:, 0:2, 0:2], network.s[:, 2:4, 2:4]
