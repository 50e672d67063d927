import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
import stab  # noqa: E402
from elbalun import MeasurementError, stepped  # noqa: E402
from elbalun.power import source_amplitude  # noqa: E402
from elbalun.stability import four_port  # noqa: E402

THIN = "sky130_fd_pr__nfet_01v8"
THICK = "sky130_fd_pr__nfet_g5v0d10v5"


def spice_lines(path):
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(path):
    cells, name = {}, None
    for line in spice_lines(path):
        words = line.lower().split()
        if words[0] == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "lines": []}
        elif words[0] == ".ends":
            name = None
        elif name:
            cells[name]["lines"].append(words)
    return cells


def bench_devices(kind):
    """Terminals of every device of a kind on the chip, named as a bench sees them."""
    top = subcircuits(ROOT / "spice/elbalun_pa.sp")["elbalun_pa"]
    xdut = next(words for words in map(str.split, spice_lines(ROOT / "benches/chip.inc"))
                if words[0].lower() == "xdut")
    outside = dict(zip(top["ports"], [word.lower() for word in xdut[1:-1]]))

    def at_top(node):
        return outside.get(node, f"xdut.{node}")

    found = set()
    for instance in top["lines"]:
        if instance[-1] not in ("pa_bias", "pa_driver", "pa_output"):
            continue
        cell = subcircuits(ROOT / f"spice/{instance[-1]}.sp")[instance[-1]]
        inside = dict(zip(cell["ports"], instance[1:-1]))
        for words in cell["lines"]:
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes[-1] != kind:
                continue
            found.add(tuple(at_top(inside[node]) if node in inside else f"xdut.{instance[0]}.{node}"
                            for node in nodes[:4]))
    return found


def test_stress_covers_every_device_of_the_chip():
    assert set(stepped.THIN_DEVICES.values()) == bench_devices(THIN)
    assert set(stepped.THICK_DEVICES.values()) == bench_devices(THICK)
    drains = {stepped.THIN_DEVICES[name][0] for name in stepped.DRIVERS}
    assert drains == {"xdut.xdriver.sp", "xdut.xdriver.sn"}


@pytest.mark.parametrize("deck, levels_dbm", [
    ("pcomp.sp", stepped.LEVELS_DBM),
    ("pcomp_lp.sp", stepped.LOW_POWER_LEVELS_DBM),
    ("pcomp_lp_half.sp", [level + 0.25 for level in stepped.LOW_POWER_LEVELS_DBM]),
])
def test_deck_drive_is_the_plan(deck, levels_dbm):
    text = (ROOT / "benches" / deck).read_text()
    assert stepped.deck_pwl(levels_dbm) in text
    source = re.search(r"^venv env 0 pwl\((.*?)\)", text, re.MULTILINE | re.DOTALL).group(1)
    numbers = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1)
               for word in source.replace("+", " ").split()]
    points = np.array(numbers).reshape(-1, 2)
    assert points == pytest.approx(np.array(stepped.envelope_pwl(levels_dbm)), rel=1e-5, abs=1e-14)
    stop = float(re.search(r"^\.param sweep_stop=(\S+)n$", text, re.MULTILINE).group(1)) * 1e-9
    assert stepped.stop_time(levels_dbm) <= stop < stepped.stop_time(levels_dbm) + 0.1e-9


@pytest.mark.parametrize("levels_dbm", [stepped.LEVELS_DBM, stepped.LOW_POWER_LEVELS_DBM])
def test_sweep_steps_finely_near_p1db(levels_dbm):
    steps = np.diff(levels_dbm)
    assert np.all(steps > 0)
    fine = np.flatnonzero(np.isclose(steps, stepped.FINE_STEP_DB))
    assert fine.size >= 12 and np.all(np.diff(fine) == 1)
    assert levels_dbm[0] == stepped.LEVELS_DBM[0]


def test_grid_reaches_both_ends():
    levels = stepped.grid([-20.0], -10.0, -8.0, [-5.0])
    assert levels == [-20.0, -10.0, -9.5, -9.0, -8.5, -8.0, -5.0]


def test_low_power_sweep_runs_further():
    assert stepped.LOW_POWER_LEVELS_DBM[-1] > stepped.LEVELS_DBM[-1]


def test_deck_writes_what_the_script_reads():
    text = (ROOT / "benches/pcomp.inc").read_text()
    written = re.search(r"^wrdata pcomp.txt (.*)$", text, re.MULTILINE).group(1).split()
    assert ["time"] + written == stepped.vectors()
    assert re.search(r"^tran \S+ \$&sweep_stop ", text, re.MULTILINE)


def ring(tau, base=0.3, amplitude=0.02, frequency=3.4e9):
    time = np.arange(0, 35e-9, 5e-12)
    after = np.clip(time - stab.KICK, 0, None)
    signal = base + np.where(time > stab.KICK,
                             amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * frequency * after), 0)
    return time, signal


def test_ring_down_of_a_known_decay():
    time, signal = ring(4e-9)
    decay, peak, _ = stab.ring_down_db(time, signal)
    first = 1 / (4 * 3.4e9)
    later = stab.LATER - stab.LATER_WINDOW / 2
    assert peak == pytest.approx(0.02 * np.exp(-first / 4e-9), rel=1e-3)
    assert decay == pytest.approx(20 * np.log10(np.e) * (later - first) / 4e-9, abs=0.2)


def test_growing_ring_is_negative():
    time, signal = ring(-30e-9)
    assert stab.ring_down_db(time, signal)[0] < 0


def test_short_kick_record_fails():
    time, signal = ring(4e-9)
    keep = time < stab.KICK + 15e-9
    with pytest.raises(MeasurementError):
        stab.ring_down_db(time[keep], signal[keep])


def test_missing_s_parameter_fails():
    data = {"frequency": np.array([0.1e9, 10e9])}
    data.update({f"s_{row}_{column}": np.zeros(2) for row in range(1, 5) for column in range(1, 5)})
    del data["s_3_2"]
    with pytest.raises(MeasurementError):
        four_port(data, stab.BAND_HZ)
    data["s_3_2"] = np.zeros(2)
    data["frequency"] = np.array([1e9, 10e9])
    with pytest.raises(MeasurementError):
        four_port(data, stab.BAND_HZ)


def test_kick_time_is_the_deck_one():
    text = (ROOT / "benches/stab.inc").read_text()
    kick = float(re.search(r"^\.param tkick=(\S+)n$", text, re.MULTILINE).group(1)) * 1e-9
    assert kick == pytest.approx(stab.KICK)
    stop = float(re.search(r"^tran \S+ (\S+)n", text, re.MULTILINE).group(1)) * 1e-9
    assert stop >= stab.KICK + stab.LATER + stab.LATER_WINDOW / 2


def test_model_deck_drive_is_the_plan():
    text = (ROOT / "benches/model.sp").read_text()
    assert bench.deck_pwl() in text
    written = re.search(r"^wrdata model.txt (.*)$", text, re.MULTILINE).group(1).split()
    assert written == ["v(env)", "v(rfout)"]
    stop = float(re.search(r"^tran \S+ (\S+)n", text, re.MULTILINE).group(1)) * 1e-9
    assert bench.multitone_stop() <= stop < bench.multitone_stop() + 0.1e-9
    levels = np.abs([value for _, value in bench.multitone_pwl()])
    assert max(levels) == pytest.approx(source_amplitude(bench.FIT_TOP_DBM), rel=1e-9)


def test_two_tone_deck_is_the_plan():
    text = (ROOT / "benches/twotone.sp").read_text()
    tones = sorted(float(value) * 1e9 for value in re.findall(r"^v\w+ \w+ \w+ sin\(0 \{rf\*drive\} (\S+)g 0 0\)$",
                                                                 text, re.MULTILINE))
    assert tones == pytest.approx([stepped.FREQUENCY - bench.SPACING / 2, stepped.FREQUENCY + bench.SPACING / 2])
    step, stop, start = (float(word[:-1]) * {"u": 1e-6, "n": 1e-9, "p": 1e-12}[word[-1]] for word in
                         re.search(r"^tran (\S+) (\S+) (\S+) \S+$", text, re.MULTILINE).groups())
    assert start < bench.TWO_TONE_SETTLE
    assert bench.TWO_TONE_SETTLE + bench.TWO_TONE_WINDOW <= stop < bench.TWO_TONE_SETTLE + bench.TWO_TONE_WINDOW + 1e-9
    assert text.count("\n.param drive=") == 1
