import numpy as np
import pytest

from elbalun import MeasurementError, stepped
from elbalun.compression import at_output_power, compression

LEVELS = [-20.0, -17.0, -14.0, -12.0, -10.0, -9.0, -8.0, -7.0, -6.0, -5.0, -4.0, -3.0, -2.0, -1.0, 0.0]


def sweep(gains):
    return np.array(LEVELS[: len(gains)]), np.array(LEVELS[: len(gains)]) + np.array(gains)


def test_expansion_then_compression():
    gains = [13.0, 13.0, 13.1, 13.3, 13.5, 13.4, 13.0, 12.5, 12.0, 11.0, 10.0, 9.0, 8.0, 7.0, 6.0]
    result = compression(*sweep(gains))
    assert result.gain_db == pytest.approx(13.0)
    # the gain is 12.5 dB at -7 dBm and 12.0 dB at -6 dBm, so the 1 dB point is at -6 dBm
    assert result.ip1db_dbm == pytest.approx(-6.0)
    assert result.op1db_dbm == pytest.approx(6.0)
    assert result.last == 8


def test_crossing_between_interpolated_levels():
    gains = [13.0, 13.0, 13.0, 13.0, 13.0, 12.9, 12.8, 12.7, 12.6, 12.5, 12.4, 12.3, 12.2, 12.1, 11.6]
    result = compression(*sweep(gains))
    # 0.9 dB down at -1 dBm and 1.4 dB at 0 dBm, a fifth of the way between them
    assert result.ip1db_dbm == pytest.approx(-0.8)
    assert result.op1db_dbm == pytest.approx(-0.8 + 12.0)
    assert result.last == 14


def test_small_signal_gain_is_from_the_lowest_levels():
    gains = [14.0, 14.2, 13.0, 13.0, 13.0, 13.0, 13.0, 13.0, 13.0, 12.0, 12.0, 12.0, 12.0, 12.0, 12.0]
    result = compression(*sweep(gains))
    assert result.gain_db == pytest.approx(14.1)
    assert result.ip1db_dbm == pytest.approx(-14.0 - 3.0 * 0.1 / 1.2, abs=1e-9)


def test_never_compresses_fails():
    gains = [13.0] * 10 + [12.5, 12.3, 12.2, 12.1, 12.05]
    with pytest.raises(MeasurementError, match="bracket"):
        compression(*sweep(gains))


def test_missing_level_fails():
    pin, pout = sweep([13.0] * 8 + [11.0] * 7)
    with pytest.raises(MeasurementError):
        compression(pin, pout[:-1])
    pout[5] = np.nan
    with pytest.raises(MeasurementError):
        compression(pin, pout)
    with pytest.raises(MeasurementError):
        compression(pin, [None if i == 3 else value for i, value in enumerate(pin + 13.0)])


def test_sweep_starting_in_compression_fails():
    gains = [13.0, 12.0, 11.0] + [10.0] * 12
    with pytest.raises(MeasurementError, match="starts too high"):
        compression(*sweep(gains))


def test_unsorted_levels_fail():
    pin, pout = sweep([13.0] * 8 + [11.0] * 7)
    pin[[3, 4]] = pin[[4, 3]]
    with pytest.raises(MeasurementError):
        compression(pin, pout)


@pytest.fixture
def compressed():
    gains = [13.0, 13.0, 13.0, 13.0, 13.0, 13.0, 12.8, 12.5, 12.0, 11.0, 10.0, 9.0, 8.0, 7.0, 6.0]
    return compression(*sweep(gains))


def test_stress_is_taken_up_to_the_first_level_at_p1db(compressed):
    assert compressed.ip1db_dbm == pytest.approx(-6.0)
    assert compressed.last == 8
    rising = np.linspace(1.0, 2.4, 15)
    assert compressed.largest(rising) == pytest.approx(rising[8])
    assert compressed.least(rising) == pytest.approx(1.0)
    falling = rising[::-1].copy()
    assert compressed.largest(falling) == pytest.approx(falling[0])
    assert compressed.least(falling) == pytest.approx(falling[8])


def test_stress_ignores_levels_past_p1db(compressed):
    values = np.full(15, 1.0)
    values[4] = 1.5
    values[12] = 3.0
    assert compressed.largest(values) == pytest.approx(1.5)
    values[8] = 1.7
    assert compressed.largest(values) == pytest.approx(1.7)


def test_interpolation_at_p1db():
    gains = [13.0] * 8 + [12.5, 11.5] + [10.0] * 5
    result = compression(*sweep(gains))
    assert result.ip1db_dbm == pytest.approx(-5.5)
    power = np.arange(15.0)
    assert result.at_p1db(power) == pytest.approx(8.5)
    with pytest.raises(MeasurementError):
        result.at_p1db(power[:-1])


def test_value_at_an_output_power():
    pout = [-6.0, -3.0, -1.0, 1.0, 3.0]
    current = [4.0, 4.5, 5.0, 6.0, 7.5]
    # 0 dBm lies halfway between -1 and 1 dBm out
    assert at_output_power(pout, current, 0.0) == pytest.approx(5.5)
    assert at_output_power(pout, current, 2.0) == pytest.approx(6.75)


def test_value_at_the_first_crossing_of_a_sweep_that_falls_back():
    pout = [-4.0, -1.0, 2.0, 1.0, 0.5]
    values = [1.0, 2.0, 8.0, 9.0, 10.0]
    # the output first reaches 0 dBm a third of the way from -1 to 2 dBm
    assert at_output_power(pout, values, 0.0) == pytest.approx(4.0)


def test_output_power_never_reached_fails():
    with pytest.raises(MeasurementError):
        at_output_power([-6.0, -4.0, -2.0], [1.0, 2.0, 3.0], 0.0)


def test_output_power_below_the_sweep_fails():
    with pytest.raises(MeasurementError):
        at_output_power([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 0.0)


def test_output_power_with_a_missing_level_fails():
    with pytest.raises(MeasurementError):
        at_output_power([-2.0, float("nan"), 2.0], [1.0, 2.0, 3.0], 0.0)
    with pytest.raises(MeasurementError):
        at_output_power([-2.0, 0.5, 2.0], [1.0, 2.0], 0.0)


def sweep_compressing_at(ip1db_dbm, levels_dbm):
    # flat 20 dB, then 1 dB less for every dB of drive past ip1db_dbm - 1
    pin = np.array(levels_dbm)
    return pin, pin + 20.0 - np.clip(pin - (ip1db_dbm - 1.0), 0.0, None)


@pytest.mark.parametrize("ip1db_dbm, late_db", [(-8.2, 0.2), (-8.0, 0.0), (-7.6, 0.1)])
def test_stress_read_within_a_fine_step(ip1db_dbm, late_db):
    levels = stepped.grid([-24.0, -22.5], -13.0, -4.5, [-3.0, -1.5])
    result = compression(*sweep_compressing_at(ip1db_dbm, levels))
    assert result.ip1db_dbm == pytest.approx(ip1db_dbm, abs=1e-9)
    assert stepped.read_past_p1db_db(result) == pytest.approx(late_db, abs=1e-9)


@pytest.mark.parametrize("ip1db_dbm", [-4.2, -2.9])
def test_stress_read_past_the_fine_steps_fails(ip1db_dbm):
    levels = stepped.grid([-24.0, -22.5], -13.0, -4.5, [-3.0, -1.5])
    result = compression(*sweep_compressing_at(ip1db_dbm, levels))
    with pytest.raises(MeasurementError, match="past the input P1dB"):
        stepped.read_past_p1db_db(result)


def sweep_levels(ip1db_dbm, levels_dbm):
    pin, pout = sweep_compressing_at(ip1db_dbm, levels_dbm)
    count = len(levels_dbm)
    return {"pin_dbm": list(pin), "pout_dbm": list(pout), "pdc_w": [0.03] * count,
            "idd_a": list(np.linspace(0.008, 0.02, count)), "vmax_lv_v": list(np.linspace(1.0, 2.0, count)),
            "vmax_hv_v": list(np.linspace(2.0, 4.0, count)), "driver_vds_min_v": list(np.linspace(0.5, 0.2, count))}


def test_stress_figures_stand_inside_the_fine_steps():
    levels = stepped.grid([-24.0, -22.5], -13.0, -4.5, [-3.0, -1.5])
    figures, withheld = stepped.judged_figures(sweep_levels(-8.2, levels))
    assert withheld is None
    assert figures["ip1db_dbm"] == pytest.approx(-8.2, abs=1e-9)
    assert figures["read_past_p1db_db"] == pytest.approx(0.2, abs=1e-9)
    at = levels.index(-8.0)
    assert figures["vmax_lv_v"] == pytest.approx(np.linspace(1.0, 2.0, len(levels))[at])


def test_stress_figures_withheld_past_the_fine_steps_while_p1db_stands():
    levels = stepped.grid([-24.0, -22.5], -13.0, -4.5, [-3.0, -1.5])
    figures, withheld = stepped.judged_figures(sweep_levels(-4.2, levels))
    assert "past the input P1dB" in withheld
    assert not set(stepped.STRESS_FIGURES) & set(figures)
    assert "read_past_p1db_db" not in figures
    assert figures["ip1db_dbm"] == pytest.approx(-4.2, abs=1e-9)
    assert figures["op1db_dbm"] == pytest.approx(-4.2 + 19.0, abs=1e-9)
