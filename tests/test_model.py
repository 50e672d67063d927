import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
from elbalun import MeasurementError, model  # noqa: E402
from elbalun.power import load_power_dbm, source_amplitude  # noqa: E402
from elbalun.spectrum import intermodulation_dbc  # noqa: E402
from elbalun.wrdata import read_wrdata  # noqa: E402

F0 = 2.45e9
PERIOD = 1 / F0
CASES = ROOT / "tests/cases"


def written_out(x, coefficients):
    """The memory polynomial summed term by term, zero before the first sample."""
    orders, memory = coefficients.shape
    y = np.zeros(x.size, dtype=complex)
    for n in range(x.size):
        for order in range(1, orders + 1):
            for tap in range(memory):
                if n - tap >= 0:
                    past = x[n - tap]
                    y[n] += coefficients[order - 1, tap] * past * abs(past) ** (order - 1)
    return y


def known(coefficients, step=PERIOD):
    coefficients = np.array(coefficients, dtype=complex)
    return model.MemoryPolynomial(coefficients, np.zeros(coefficients.shape), step, -np.inf)


def drive(count, seed=3):
    draw = np.random.default_rng(seed)
    return 0.4 * (draw.normal(size=count) + 1j * draw.normal(size=count)) / np.sqrt(2)


def carrier(envelope_at, stop, seed=5):
    """Carrier record A(t) cos(2 pi f t + phi(t)) on irregular steps, as a simulator leaves them."""
    draw = np.random.default_rng(seed)
    step = PERIOD / 40
    time = np.cumsum(draw.uniform(0.3, 1.0, int(stop / step * 1.6)) * step)
    time = np.concatenate(([0.0], time[time < stop], [stop]))
    value = envelope_at(time)
    return time, np.abs(value) * np.cos(2 * np.pi * F0 * time + np.angle(value))


COEFFICIENTS = [[3.0 - 1.0j, 0.6 + 0.2j, -0.1j],
                [0.2 + 0.1j, -0.3, 0.05 + 0.05j],
                [-2.0 + 0.7j, 0.4 - 0.3j, 0.2]]


def test_model_is_its_equation():
    x = drive(40)
    assert model.evaluate(known(COEFFICIENTS), x) == pytest.approx(written_out(x, np.array(COEFFICIENTS)),
                                                                   rel=1e-12, abs=1e-12)


def test_known_polynomial_with_memory_is_recovered():
    x = drive(400)
    y = written_out(x, np.array(COEFFICIENTS))
    fitted = model.fit([(x[:250], y[:250]), (x[250:], y[250:])], PERIOD, orders=3, memory=3)
    assert fitted.coefficients == pytest.approx(np.array(COEFFICIENTS), rel=1e-9, abs=1e-9)
    assert fitted.nmse_db < -150
    assert np.all(fitted.errors < 1e-9)


def test_standard_errors_follow_the_residual():
    x = drive(2000)
    noise = 1e-3 * drive(2000, seed=11)
    fitted = model.fit([(x, written_out(x, np.array(COEFFICIENTS)) + noise)], PERIOD, orders=3, memory=3)
    spread = np.abs(fitted.coefficients - np.array(COEFFICIENTS)) / fitted.errors
    assert 1e-4 < np.median(fitted.errors) < 1e-1
    assert np.max(spread) < 4.5
    assert 0.3 < np.sqrt(np.mean(spread ** 2)) < 1.5


def test_nmse_of_a_known_error():
    x = drive(1000)
    y = 2 * x
    fitted = model.fit([(x, y + 0.1 * drive(1000, seed=8))], PERIOD, orders=1, memory=1)
    assert fitted.nmse_db == pytest.approx(20 * np.log10(0.1 / 2), abs=0.5)


def cubic_p1db(first, third):
    """Input amplitude squared where |first + third u| falls 1 dB below |first|."""
    share = 10 ** (-1 / 20)
    roots = np.roots([abs(third) ** 2, 2 * (first * np.conj(third)).real, abs(first) ** 2 * (1 - share ** 2)])
    return min(root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0)


@pytest.mark.parametrize("third", [-60.0, -45.0 + 25.0j])
def test_cubic_p1db_is_analytic(third):
    first = 5.0 + 1.0j
    fitted = known([[first], [0.0], [third]])
    result = model.p1db(fitted, np.arange(-60.0, 6.0, 0.02))
    squared = cubic_p1db(first, third)
    expected_in = 10 * np.log10(squared / (8 * 50) / 1e-3)
    expected_out = load_power_dbm(abs(first + third * squared) * np.sqrt(squared), 50)
    assert result.ip1db_dbm == pytest.approx(expected_in, abs=0.02)
    assert result.op1db_dbm == pytest.approx(expected_out, abs=0.02)


@pytest.mark.parametrize("third", [-60.0, 30.0 - 20.0j])
def test_cubic_imd3_is_analytic(third):
    first = 5.0 + 1.0j
    total = -14.0
    amplitude = source_amplitude(total - 10 * np.log10(2))
    expected = 20 * np.log10(abs(third) * amplitude ** 2 / abs(first + 3 * third * amplitude ** 2))
    imd3, imd5 = model.two_tone(known([[first], [0.0], [third]]), total, 2e6)
    assert imd3 == pytest.approx(expected, abs=0.01)
    assert imd5 < -200


def test_quintic_imd5_is_analytic():
    first, fifth = 4.0, -900.0 + 300.0j
    total = -12.0
    amplitude = source_amplitude(total - 10 * np.log10(2))
    expected = 20 * np.log10(abs(fifth) * amplitude ** 4 / abs(first + 10 * fifth * amplitude ** 4))
    _, imd5 = model.two_tone(known([[first], [0.0], [0.0], [0.0], [fifth]]), total, 2e6)
    assert imd5 == pytest.approx(expected, abs=0.01)


def sides(coefficients, amplitude, omega):
    """Lower and upper IM3 against their own tones for first- and third-order taps."""
    taps = np.arange(len(coefficients[0]))
    first, third = np.array(coefficients[0]), np.array(coefficients[2])
    ratios = []
    for side in (-1, 1):
        turn = np.exp(-1j * side * omega * taps)
        tone = np.sum((first + 3 * third * amplitude ** 2) * turn)
        product = amplitude ** 2 * np.sum(third * turn ** 3)
        ratios.append(20 * np.log10(abs(product) / abs(tone)))
    return ratios


def test_two_tone_takes_the_worse_side_of_a_model_with_memory():
    # a spacing of 1/49 of the sample rate turns the taps far enough to make the sides differ
    coefficients = [[5.0, 1.0 + 2.0j], [0.0, 0.0], [-40.0 + 10.0j, 30.0 - 25.0j]]
    spacing = 2 / (98 * PERIOD)
    total = -10.0
    amplitude = source_amplitude(total - 10 * np.log10(2))
    lower, upper = sides(coefficients, amplitude, np.pi * spacing * PERIOD)
    assert abs(lower - upper) > 3
    imd3, _ = model.two_tone(known(coefficients), total, spacing)
    mirrored, _ = model.two_tone(known(np.conj(coefficients)), total, spacing)
    assert imd3 == pytest.approx(max(lower, upper), abs=0.01)
    assert mirrored == pytest.approx(imd3, abs=0.01)


@pytest.mark.parametrize("amplitudes, order, expected", [
    ({-1: 1.0, 1: 1.0, -3: 0.1, 3: 0.01}, 3, -20.0),
    ({-1: 1.0, 1: 1.0, -3: 0.01, 3: 0.1}, 3, -20.0),
    ({-1: 1.0, 1: 0.5, -3: 0.01, 3: 0.01}, 3, -33.979),
    ({-1: 0.5, 1: 1.0, -5: 0.002, 5: 0.002}, 5, -47.959),
    ({-1: 1.0, 1: 0.5, -5: 0.002, 5: 0.002}, 5, -47.959),
])
def test_intermodulation_takes_the_worse_side_against_its_own_tone(amplitudes, order, expected):
    assert intermodulation_dbc(amplitudes, order) == pytest.approx(expected, abs=1e-3)


def test_intermodulation_refuses_missing_or_zero_amplitudes():
    with pytest.raises(MeasurementError):
        intermodulation_dbc({-1: 1.0, 1: 1.0, -3: 0.1}, 3)
    with pytest.raises(MeasurementError):
        intermodulation_dbc({-1: 1.0, 1: 0.0, -3: 0.1, 3: 0.1}, 3)
    with pytest.raises(MeasurementError):
        intermodulation_dbc({-1: 1.0, 1: 1.0, -3: np.nan, 3: 0.1}, 3)


def test_envelope_of_a_steady_carrier():
    time, signal = carrier(lambda time: np.full(time.size, 0.7 * np.exp(-0.5j)), 20 * PERIOD)
    values = model.envelope(time, signal, F0, 0.0, 20 * PERIOD)
    assert values.size == 20
    assert np.abs(values) == pytest.approx(np.full(20, 0.7), rel=2e-3)
    assert np.angle(values) == pytest.approx(np.full(20, -0.5), abs=5e-3)


def test_envelope_samples_start_on_their_own_period():
    # the step falls on the start of period 6, so period 5 holds the low level and period 6 the high one
    time, signal = carrier(lambda time: np.where(time < 6 * PERIOD, 0.2, 0.8) * np.exp(1.0j), 12 * PERIOD)
    values = model.envelope(time, signal, F0, 0.0, 12 * PERIOD)
    assert abs(values[5]) == pytest.approx(0.2, rel=5e-3)
    assert abs(values[6]) == pytest.approx(0.8, rel=5e-3)
    assert model.envelope(time, signal, F0, 0.0, 12 * PERIOD, samples_per_period=2).size == 23


def test_drive_envelope_of_a_sine_source():
    time = np.linspace(0, 10 * PERIOD, 31)
    amplitude = np.where(time < 4 * PERIOD, 0.1, 0.3)
    values = model.drive_envelope(time, amplitude, F0, 0.0, 10 * PERIOD)
    assert values[1] == pytest.approx(-0.1j, abs=1e-3)
    assert values[8] == pytest.approx(-0.3j, abs=1e-3)
    negative = model.drive_envelope(time, -amplitude, F0, 0.0, 10 * PERIOD)
    assert negative[8] == pytest.approx(0.3j, abs=1e-3)


def test_short_or_garbled_record_fails():
    time, signal = carrier(lambda time: np.full(time.size, 0.5 + 0j), 10 * PERIOD)
    with pytest.raises(MeasurementError):
        model.envelope(time, signal, F0, 0.0, 12 * PERIOD)
    with pytest.raises(MeasurementError):
        model.envelope(time[:-1], signal, F0, 0.0, 10 * PERIOD)
    with pytest.raises(MeasurementError):
        model.envelope(time[:1], signal[:1], F0, 0.0, 10 * PERIOD)
    with pytest.raises(MeasurementError):
        model.envelope(None, signal, F0, 0.0, 10 * PERIOD)
    broken = signal.copy()
    broken[40] = np.inf
    with pytest.raises(MeasurementError):
        model.envelope(time, broken, F0, 0.0, 10 * PERIOD)
    with pytest.raises(MeasurementError):
        model.drive_envelope(time, np.full(time.size, 0.5), F0, 0.0, 12 * PERIOD)


def test_fit_refuses_bad_records():
    x = drive(200)
    y = written_out(x, np.array(COEFFICIENTS))
    with pytest.raises(MeasurementError):
        model.fit([(x, y[:-1])], PERIOD, orders=3, memory=3)
    with pytest.raises(MeasurementError):
        model.fit([(x[:10], y[:10])], PERIOD, orders=3, memory=3)
    with pytest.raises(MeasurementError):
        model.fit([], PERIOD, orders=3, memory=3)
    with pytest.raises(MeasurementError):
        model.fit([(x, None)], PERIOD, orders=3, memory=3)
    broken = y.copy()
    broken[50] = np.nan
    with pytest.raises(MeasurementError):
        model.fit([(x, broken)], PERIOD, orders=3, memory=3)
    with pytest.raises(MeasurementError):
        model.fit([(np.zeros(200), y)], PERIOD, orders=3, memory=3)


def test_two_tone_needs_a_whole_envelope_period():
    with pytest.raises(MeasurementError):
        model.two_tone(known([[5.0], [0.0], [-60.0]]), -14.0, 2.1e6)


def test_bench_reads_a_record_it_wrote():
    data = read_wrdata(CASES / "model_record.txt", ["time", "v(env)", "v(rfout)"])
    x, y = bench.envelopes(data, 8 * PERIOD)
    assert x.size == 8
    assert x[5] == pytest.approx(-0.2j, abs=2e-3)
    assert y[5] == pytest.approx(-0.8j * np.exp(0.3j), abs=5e-3)


@pytest.mark.parametrize("case", ["model_record_short.txt", "model_record_garbled.txt", "model_record_absent.txt"])
def test_bench_refuses_a_short_garbled_or_missing_record(case):
    with pytest.raises(MeasurementError):
        data = read_wrdata(CASES / case, ["time", "v(env)", "v(rfout)"])
        bench.envelopes(data, 8 * PERIOD)


def write_two_tone(folder, growth=0.0):
    time = np.arange(0.499e-6, 1.5005e-6, PERIOD / 24)
    products = {-1: 0.6, 1: 0.6, -3: 0.006, 3: 0.012, -5: 0.003, 5: 0.0015}
    signal = sum(amplitude * np.cos(2 * np.pi * (F0 + offset * 1e6) * time) for offset, amplitude in products.items())
    signal = signal * (1 + growth * (time - time[0]) / (time[-1] - time[0]))
    rows = "\n".join(f"{t:.12e} {v:.9e}" for t, v in zip(time, signal))
    (folder / "twotone.txt").write_text("time v(rfout)\n" + rows + "\n")


def test_transistor_two_tone_takes_each_worse_side(tmp_path):
    write_two_tone(tmp_path)
    imd3, imd5 = bench.transistor_two_tone(tmp_path)
    assert imd3 == pytest.approx(-34.0, abs=0.05)
    assert imd5 == pytest.approx(-46.0, abs=0.1)


def test_transistor_two_tone_that_still_moves_fails(tmp_path):
    write_two_tone(tmp_path, growth=0.02)
    with pytest.raises(MeasurementError):
        bench.transistor_two_tone(tmp_path)
