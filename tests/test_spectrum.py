import numpy as np
import pytest

from elbalun import MeasurementError
from elbalun.spectrum import average, harmonics, hd3_dbc, intermodulation_dbc, tone, tone_pair

F0 = 2.45e9


def record(amplitude, phase, third=0.0, offset=0.0, step=None, stop=20 / F0):
    # irregular steps, as a simulator would leave them
    rng = np.random.default_rng(7)
    step = step or 1 / F0 / 40
    time = np.cumsum(rng.uniform(0.3, 1.0, int(stop / step * 1.6)) * step)
    time = np.concatenate(([0.0], time[time < stop], [stop]))
    signal = (offset + amplitude * np.cos(2 * np.pi * F0 * time + phase)
              + third * np.cos(2 * np.pi * 3 * F0 * time))
    return time, signal


def test_tone_amplitude_and_phase():
    time, signal = record(0.7, -0.5)
    value = tone(time, signal, F0, start=4 / F0, cycles=12)
    assert abs(value) == pytest.approx(0.7, rel=2e-3)
    assert np.angle(value) == pytest.approx(-0.5, abs=5e-3)


def test_tone_ignores_other_harmonics_and_dc():
    time, signal = record(1.0, 0.0, third=0.2, offset=0.9)
    assert abs(tone(time, signal, F0, 2 / F0, 10)) == pytest.approx(1.0, rel=2e-3)
    assert abs(tone(time, signal, 2 * F0, 2 / F0, 20)) < 1e-3


def test_hd3_of_known_spectrum():
    time, signal = record(1.0, 0.3, third=0.01, offset=0.2)
    spectrum = harmonics(time, signal, F0, 2 / F0, 12)
    assert spectrum[0].real == pytest.approx(0.2, abs=1e-3)
    assert hd3_dbc(spectrum) == pytest.approx(-40.0, abs=0.1)


def test_window_outside_record_fails():
    time, signal = record(1.0, 0.0, stop=10 / F0)
    with pytest.raises(MeasurementError):
        tone(time, signal, F0, start=2 / F0, cycles=9)


def test_fractional_cycles_fail():
    time, signal = record(1.0, 0.0)
    with pytest.raises(MeasurementError):
        tone(time, signal, F0, start=0.0, cycles=2.5)


def test_garbled_samples_fail():
    time, signal = record(1.0, 0.0)
    signal[30] = np.nan
    with pytest.raises(MeasurementError):
        tone(time, signal, F0, 0.0, 4)
    with pytest.raises(MeasurementError):
        tone(time[:-1], signal, F0, 0.0, 4)


def test_average_of_a_step():
    time = np.array([0.0, 1.0, 1.0, 3.0])
    signal = np.array([1.0, 1.0, 3.0, 3.0])
    assert average(time, signal, 0.0, 2.0) == pytest.approx(2.0)
    assert average(time, signal, 0.5, 3.0) == pytest.approx((0.5 + 6.0) / 2.5)
    with pytest.raises(MeasurementError):
        average(time, signal, 0.0, 4.0)


def two_tones(products, start=0.5e-6, stop=1.5e-6, growth=0.0):
    """Tones at F0 -+ 1 MHz with odd-order products, peak amplitudes keyed by offset in MHz."""
    time = np.arange(start, stop, 1 / F0 / 48)
    signal = np.zeros(time.size)
    for offset, amplitude in products.items():
        signal += amplitude * np.cos(2 * np.pi * (F0 + offset * 1e6) * time + 0.1 * offset)
    return time, signal * (1 + growth * (time - start) / (stop - start))


def test_tone_pair_of_known_products():
    time, signal = two_tones({-1: 0.8, 1: 0.4, -3: 0.008, 3: 0.008, -5: 0.004, 5: 0.001})
    amplitudes = tone_pair(time, signal, F0, 2e6, 0.5e-6, 1e-6)
    assert sorted(amplitudes) == [-5, -3, -1, 1, 3, 5]
    assert abs(amplitudes[-1]) == pytest.approx(0.8, rel=5e-3)
    assert abs(amplitudes[5]) == pytest.approx(0.001, rel=0.05)
    assert np.angle(amplitudes[3]) == pytest.approx(0.3, abs=0.01)
    assert intermodulation_dbc(amplitudes, 3) == pytest.approx(20 * np.log10(0.008 / 0.4), abs=0.05)
    assert intermodulation_dbc(amplitudes, 5) == pytest.approx(20 * np.log10(0.004 / 0.8), abs=0.1)


def test_tone_pair_needs_whole_cycles():
    time, signal = two_tones({-1: 1.0, 1: 1.0})
    with pytest.raises(MeasurementError):
        tone_pair(time, signal, F0, 2e6, 0.5e-6, 0.9e-6 + 0.1e-9)
