import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402
from elbalun import MeasurementError, stepped, sweep  # noqa: E402
from elbalun.power import source_amplitude  # noqa: E402

OMEGA = 2 * np.pi * stepped.FREQUENCY


def test_stress_deck_drive_is_the_plan():
    text = (ROOT / "benches/stress.sp").read_text()
    assert stress.deck_pwl() in text
    assert stress.LEVELS_DBM[0] == stepped.LEVELS_DBM[0]
    assert 9.0 <= stress.LEVELS_DBM[-1] <= 11.0
    written = re.search(r"^wrdata stress.txt (.*)$", text, re.MULTILINE).group(1).split()
    assert ["time"] + written == stepped.vectors() + ["v(load)"]
    assert re.search(r"^tran \S+ \$&sweep_stop ", text, re.MULTILINE)


@pytest.mark.parametrize("reflection, ohms, henry, farad", [
    (0, 50.0, 0.0, stress.SHORT_FARAD),
    (0.5, 150.0, 0.0, stress.SHORT_FARAD),
    (0.5j, 30.0, 40.0 / OMEGA, stress.SHORT_FARAD),
    (-0.5, 50.0 / 3, 0.0, stress.SHORT_FARAD),
    (-0.5j, 30.0, 0.0, 1 / (40.0 * OMEGA)),
])
def test_load_elements_of_a_known_reflection(reflection, ohms, henry, farad):
    elements = stress.load_elements(reflection)
    assert elements["load_ohms"] == pytest.approx(ohms, rel=1e-9)
    assert elements["load_henry"] == pytest.approx(henry, rel=1e-9, abs=1e-18)
    assert elements["load_farad"] == pytest.approx(farad, rel=1e-9)

    # the series network reflects what was planned at 2.45 GHz
    impedance = (elements["load_ohms"] + 1j * OMEGA * elements["load_henry"]
                 + 1 / (1j * OMEGA * elements["load_farad"]))
    assert (impedance - 50) / (impedance + 50) == pytest.approx(reflection, abs=1e-5)


def test_quarter_phases_are_inductive_then_capacitive():
    assert stress.load_elements(0.5j)["load_henry"] == pytest.approx(2.598e-9, rel=1e-3)
    assert stress.load_elements(-0.5j)["load_farad"] == pytest.approx(1.624e-12, rel=1e-3)


@pytest.mark.parametrize("reflection", [1.0, -1j, 0.9 + 0.9j, float("nan")])
def test_load_elements_refuse_a_load_that_is_not_passive(reflection):
    with pytest.raises(MeasurementError):
        stress.load_elements(reflection)


def sweep_of(lv, hv, pin=None):
    pin = pin if pin is not None else [-6.0 + 1.5 * index for index in range(len(lv))]
    return {"pin_dbm": pin, "vmax_lv_v": lv, "vmax_hv_v": hv}


LIMITS = {"vmax_lv_v": 1.98, "vmax_hv_v": 5.5}


@pytest.mark.parametrize("lv, hv, expected, broken_by", [
    ([1.0, 1.5, 1.9, 2.1, 2.2, 2.3], [3.0, 4.0, 4.5, 5.0, 5.2, 5.6], -3.0, ("vmax_lv_v",)),
    ([1.0, 1.5, 1.7, 1.8, 1.9, 2.0], [3.0, 4.0, 5.6, 5.7, 5.8, 5.9], -4.5, ("vmax_hv_v",)),
    ([1.0, 1.5, 1.7, 1.8, 1.9, 1.97], [3.0, 4.0, 4.5, 5.0, 5.2, 5.6], 0.0, ("vmax_hv_v",)),
    ([1.0, 1.5, 1.99, 1.8, 1.9, 1.9], [3.0, 4.0, 4.5, 5.0, 5.2, 5.3], -4.5, ("vmax_lv_v",)),
    ([1.0, 1.5, 1.7, 2.0, 2.1, 2.2], [3.0, 4.0, 4.5, 5.6, 5.7, 5.8], -3.0, ("vmax_lv_v", "vmax_hv_v")),
])
def test_safe_level_is_the_last_before_either_limit(lv, hv, expected, broken_by):
    assert stepped.safe_level(sweep_of(lv, hv), LIMITS) == (expected, False, broken_by)


def test_safe_level_takes_a_limit_as_held_when_met_exactly():
    assert stepped.safe_level(sweep_of([1.0, 1.98, 2.0], [3.0, 5.5, 5.0]), LIMITS) == (-4.5, False, ("vmax_lv_v",))


def test_sweep_that_always_holds_gives_its_top_as_a_bound():
    assert stepped.safe_level(sweep_of([1.0, 1.2, 1.4], [3.0, 3.5, 4.0]), LIMITS) == (-3.0, True, ())


@pytest.mark.parametrize("levels, limits", [
    (sweep_of([2.0, 2.1, 2.2], [3.0, 3.5, 4.0]), LIMITS),
    (sweep_of([1.0, float("nan"), 1.4], [3.0, 3.5, 4.0]), LIMITS),
    (sweep_of([1.0, 1.2], [3.0, 3.5, 4.0]), LIMITS),
    (sweep_of([1.0, None, 1.4], [3.0, 3.5, 4.0]), LIMITS),
    ({"pin_dbm": [-6.0, -4.5, -3.0], "vmax_lv_v": [1.0, 1.2, 1.4]}, LIMITS),
    (sweep_of([1.0, 1.2, 1.4], [3.0, 3.5, 4.0], pin=[-6.0, -3.0, -4.5]), LIMITS),
    (sweep_of([1.0, 1.2, 1.4], [3.0, 3.5, 4.0]), {}),
    (sweep_of([1.0, 1.2, 1.4], [3.0, 3.5, 4.0]), {"vmax_lv_v": "high"}),
])
def test_safe_level_refuses_a_sweep_it_cannot_judge(levels, limits):
    with pytest.raises(MeasurementError):
        stepped.safe_level(levels, limits)


@pytest.mark.parametrize("safe, expected", [
    ({"nominal_matched": 1.5, "nominal_mismatch0": -6.0}, ("nominal_mismatch0", -6.0)),
    ({"nominal_mismatch0": -6.0, "nominal_matched": 1.5}, ("nominal_mismatch0", -6.0)),
    ({"nominal_matched": -6.0, "low_power_mismatch90": 0.0, "low_power_matched": 3.0}, ("nominal_matched", -6.0)),
    ({"low_power_matched": 3.0, "low_power_mismatch90": 0.0, "nominal_matched": -6.0}, ("nominal_matched", -6.0)),
])
def test_least_safe_level_in_either_order(safe, expected):
    assert stress.least_safe(safe) == expected


@pytest.mark.parametrize("safe", [{}, {"nominal_matched": float("nan"), "low_power_matched": 1.5}])
def test_least_safe_level_refuses_missing_levels(safe):
    with pytest.raises(MeasurementError):
        stress.least_safe(safe)


LEVELS = [-10.0, -8.5, -7.0]


def record(resistor_peaks, load_peak=0.4):
    """A stepped record whose load resistor carries known tones, with the reactive part's voltage on top."""
    stop = stepped.stop_time(LEVELS)
    time = np.arange(0, stop + stepped.PERIOD / 320, stepped.PERIOD / 160)
    data = {name: np.zeros_like(time) for name in stepped.vectors()}
    data["time"] = time
    data["v(vbat)"] += 1.8
    data["i(vict)"] += 5e-3
    resistor = np.zeros_like(time)
    for index, level in enumerate(LEVELS):
        inside = time >= stepped.level_start(index)
        data["v(env)"][inside] = source_amplitude(level)
        resistor[inside] = resistor_peaks[index] * np.cos(OMEGA * time[inside])
    data["v(load)"] = load_peak * np.sin(OMEGA * time)
    data["v(rfout)"] = resistor + data["v(load)"]
    return data


def test_output_power_is_that_of_the_load_resistor():
    peaks = [0.5, 0.8, 1.0]
    levels = stepped.measure_levels(record(peaks), LEVELS, load_ohms=30.0, load_node="load")
    expected = [10 * np.log10(peak ** 2 / (2 * 30.0) / 1e-3) for peak in peaks]
    assert levels["pout_dbm"] == pytest.approx(expected, abs=0.01)
    assert levels["pin_dbm"] == LEVELS


def test_output_power_into_50_ohm_is_unchanged_for_the_old_callers():
    peaks = [0.5, 0.8, 1.0]
    levels = stepped.measure_levels(record(peaks, load_peak=0.0), LEVELS)
    expected = [10 * np.log10(peak ** 2 / (2 * 50.0) / 1e-3) for peak in peaks]
    assert levels["pout_dbm"] == pytest.approx(expected, abs=0.01)


def test_record_without_the_load_node_or_cut_short_fails():
    data = record([0.5, 0.8, 1.0])
    del data["v(load)"]
    with pytest.raises(MeasurementError):
        stepped.measure_levels(data, LEVELS, load_ohms=30.0, load_node="load")

    data = record([0.5, 0.8, 1.0])
    keep = data["time"] < stepped.level_start(2)
    with pytest.raises(MeasurementError):
        stepped.measure_levels({name: values[keep] for name, values in data.items()}, LEVELS,
                               load_ohms=30.0, load_node="load")


def test_deck_sets_the_mode_and_load(monkeypatch):
    monkeypatch.setattr(sweep, "ROOT", ROOT)
    params = {"lp_mode": 1, **stress.load_elements(0.5j)}
    text = sweep.deck("benches/stress.sp", stress.TOP, "/header.sp", None, params=params)
    assert ".param lp_mode=1" in text.splitlines()
    assert ".param load_ohms=30" in text.splitlines()
    assert f".param load_henry={40 / OMEGA:.6g}" in text.splitlines()
    assert ".param load_farad=1e-06" in text.splitlines()
    assert ".param lp_mode=0" not in text

    with pytest.raises(sweep.SimulationError):
        sweep.deck("benches/stress.sp", stress.TOP, "/header.sp", None, params={"load_ohm": 30})
    with pytest.raises(sweep.SimulationError):
        sweep.deck("benches/pcomp.sp", stress.TOP, "/header.sp", None, params={"load_ohms": 30})
