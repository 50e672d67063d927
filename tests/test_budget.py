import io
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import budget as script  # noqa: E402
from elbalun import MeasurementError, stepped  # noqa: E402
from elbalun.budget import STAGES, budget  # noqa: E402
from elbalun.power import source_amplitude  # noqa: E402

OMEGA = 2 * np.pi * stepped.FREQUENCY
LEVELS = [-12.0, -10.5, -9.0, -7.5, -6.0]
# small-signal gain of each stage, the input one from the open-circuit source to the gates
SMALL_DB = {"input": -6.0, "driver": 12.0, "match": -2.0, "output": 14.0, "transformer": -6.0}
CHANGES_DB = {
    "input": [0.0, 0.0, 0.0, 0.1, 0.2],
    "driver": [0.03, -0.03, -0.2, -0.6, -1.0],
    "match": [0.0, 0.0, 0.1, 0.3, 0.3],
    "output": [-0.02, 0.02, -0.1, -0.45, -0.8],
    "transformer": [0.0, 0.0, 0.0, -0.15, -0.3],
}
# the chain falls 0.8 dB at -7.5 dBm and 1.6 dB at -6 dBm, a quarter of the way to 1 dB
IP1DB_DBM = -7.125
DRIVER_SWING = [0.05, 0.06, 0.1, 0.2, 0.3]
OUTPUT_SWING = [0.1, 0.12, 0.2, 0.4, 0.5]
# the driver's thin drain swings 1.2 times wider while it rings
DRIVER_LEAST = [0.6 - 1.2 * swing for swing in DRIVER_SWING]
OUTPUT_LEAST = [0.85 - swing for swing in OUTPUT_SWING]

# bias and phase of each edge
EDGES = [
    ("xdut.gdp", "xdut.gdn", 0.5, 0.0),
    ("xdut.dp", "xdut.dn", 1.4, 2.6),
    ("xdut.gop", "xdut.gon", 0.45, 2.0),
    ("outp", "outn", 1.8, -1.0),
]


def edge_amplitudes(level, index):
    amplitude = source_amplitude(level)
    amplitudes = []
    for stage in STAGES:
        amplitude *= 10 ** ((SMALL_DB[stage] + CHANGES_DB[stage][index]) / 20)
        amplitudes.append(amplitude)
    return amplitudes


def record(levels=LEVELS):
    time = np.arange(0, stepped.stop_time(levels) + stepped.PERIOD / 320, stepped.PERIOD / 160)
    data = {name: np.zeros_like(time) for name in stepped.vectors()}
    data["time"] = time
    data["v(vbat)"] += 1.8
    data["i(vict)"] += 5e-3
    data["v(csn)"] += 0.05
    for positive, negative, bias, _ in EDGES:
        data[f"v({positive})"] += bias
        data[f"v({negative})"] += bias
    data["v(xdut.xdriver.sp)"] += 0.6
    data["v(xdut.xdriver.sn)"] += 0.62
    data["v(xdut.xoutput.dp)"] += 0.9
    data["v(xdut.xoutput.dn)"] += 0.9

    sine = np.sin(OMEGA * time)
    for index, level in enumerate(levels):
        inside = time >= stepped.level_start(index)
        data["v(env)"][inside] = source_amplitude(level)
        amplitudes = edge_amplitudes(level, index)
        # the driver drains ring for a few periods after every step
        ringing = np.where(time[inside] < stepped.level_start(index) + 4 * stepped.PERIOD, 1.2, 1.0)
        for (positive, negative, bias, phase), amplitude in zip(EDGES, amplitudes):
            wave = amplitude / 2 * np.cos(OMEGA * time[inside] + phase)
            if positive == "xdut.dp":
                wave *= ringing
            data[f"v({positive})"][inside] = bias + wave
            data[f"v({negative})"][inside] = bias - wave
        data["v(rfout)"][inside] = amplitudes[-1] * np.cos(OMEGA * time[inside] + 0.7)
        data["v(xdut.xdriver.sp)"][inside] = 0.6 + DRIVER_SWING[index] * ringing * sine[inside]
        data["v(xdut.xdriver.sn)"][inside] = 0.62 - 0.9 * DRIVER_SWING[index] * sine[inside]
        data["v(xdut.xoutput.dp)"][inside] = 0.9 + 0.8 * OUTPUT_SWING[index] * sine[inside]
        data["v(xdut.xoutput.dn)"][inside] = 0.9 - OUTPUT_SWING[index] * sine[inside]
    return data


def swapped(data, *pairs):
    data = dict(data)
    for first, second in pairs:
        data[f"v({first})"], data[f"v({second})"] = data[f"v({second})"], data[f"v({first})"]
    return data


def assert_changes(result, expected):
    for stage, values in expected.items():
        assert result.changes_db[stage] == pytest.approx(values, abs=0.01), stage


@pytest.fixture(scope="module")
def data():
    return record()


def test_known_stage_budget(data):
    result = budget(data, LEVELS)
    assert_changes(result, CHANGES_DB)
    for stage, gain in SMALL_DB.items():
        assert result.small_signal_db[stage] == pytest.approx(gain, abs=0.01)

    chain = np.sum(list(CHANGES_DB.values()), axis=0)
    assert result.changes_db["chain"] == pytest.approx(chain, abs=0.01)
    assert result.stage_sum_db == pytest.approx(result.changes_db["chain"], abs=0.01)
    assert result.least_drain_v["driver"] == pytest.approx(DRIVER_LEAST, abs=1e-9)
    assert result.least_drain_v["output"] == pytest.approx(OUTPUT_LEAST, abs=1e-9)


def test_interstage_taken_for_the_driver_output_moves_the_losses(data):
    result = budget(swapped(data, ("xdut.dp", "xdut.gop"), ("xdut.dn", "xdut.gon")), LEVELS)
    driver, match, output = (np.array(CHANGES_DB[stage]) for stage in ("driver", "match", "output"))
    assert_changes(result, {"driver": driver + match, "match": -match, "output": match + output,
                            "transformer": CHANGES_DB["transformer"]})


def test_driver_input_and_output_swapped_flip_its_loss(data):
    result = budget(swapped(data, ("xdut.gdp", "xdut.dp"), ("xdut.gdn", "xdut.dn")), LEVELS)
    driver, match = np.array(CHANGES_DB["driver"]), np.array(CHANGES_DB["match"])
    assert_changes(result, {"driver": -driver, "match": driver + match, "output": CHANGES_DB["output"]})


def test_p_and_n_swapped_keep_the_budget(data):
    pairs = [("xdut.gdp", "xdut.gdn"), ("xdut.gop", "xdut.gon"), ("outp", "outn"),
             ("xdut.xdriver.sp", "xdut.xdriver.sn"), ("xdut.xoutput.dp", "xdut.xoutput.dn")]
    result, reference = budget(swapped(data, *pairs), LEVELS), budget(data, LEVELS)
    for stage in [*STAGES, "chain"]:
        assert result.changes_db[stage] == pytest.approx(reference.changes_db[stage], abs=1e-9)
    for stage in ("driver", "output"):
        assert result.least_drain_v[stage] == pytest.approx(reference.least_drain_v[stage], abs=1e-12)


def test_report_marks_the_first_level_past_p1db(data):
    stream = io.StringIO()
    script.report(data, LEVELS, stream)
    lines = stream.getvalue().splitlines()
    rows = [line for line in lines if line.lstrip().startswith("-")]
    assert len(rows) == len(LEVELS)
    assert [row.endswith("*") for row in rows] == [False] * 4 + [True]
    assert f"ip1db_dbm = {IP1DB_DBM:.3f}" in lines


def without(name):
    def damage(data):
        data = dict(data)
        del data[name]
        return data
    return damage


def cut_before(index):
    def damage(data):
        keep = data["time"] < stepped.level_start(index)
        return {name: values[keep] for name, values in data.items()}
    return damage


def hole_in(index):
    def damage(data):
        middle = stepped.level_start(index) + 10 * stepped.PERIOD
        keep = np.abs(data["time"] - middle) > 2 * stepped.PERIOD
        return {name: values[keep] for name, values in data.items()}
    return damage


def not_a_number(data):
    data = dict(data)
    data["v(outp)"] = data["v(outp)"].copy()
    data["v(outp)"][5000] = np.nan
    return data


def unchanged(data):
    return data


@pytest.mark.parametrize("damage, levels", [
    (without("v(xdut.gon)"), LEVELS),
    (without("v(xdut.xoutput.dn)"), LEVELS),
    (cut_before(4), LEVELS),
    (unchanged, LEVELS + [-4.5]),
    (unchanged, LEVELS[:-1]),
    (hole_in(2), LEVELS),
    (not_a_number, LEVELS),
    (unchanged, [level + 1.5 for level in LEVELS]),
    (unchanged, LEVELS[:1]),
])
def test_record_that_cannot_be_budgeted_fails(data, damage, levels):
    with pytest.raises(MeasurementError):
        budget(damage(data), levels)


def write_wrdata(path, data, rows=400):
    names = list(data)
    table = np.column_stack([data[name][:rows] for name in names])
    lines = ["  ".join(names)] + ["  ".join(f"{value:.8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def garble(path, text):
    lines = path.read_text().splitlines()
    lines[50] = text
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage", ["short", "missing", "nan", "word"])
def test_script_refuses_a_bad_record_file(tmp_path, data, damage):
    path = tmp_path / "pcomp.txt"
    write_wrdata(path, without("v(rfout)")(data) if damage == "missing" else data)
    width = len(stepped.vectors())
    if damage == "nan":
        garble(path, "  ".join(["nan"] * width))
    if damage == "word":
        garble(path, "  ".join(["1.0"] * (width - 1) + ["overflow"]))

    run = subprocess.run([sys.executable, str(ROOT / "benches/budget.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stderr.startswith("budget: ")
    assert len(run.stderr.splitlines()) == 1
