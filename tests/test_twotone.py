import inspect
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import twotone  # noqa: E402
from elbalun import MeasurementError, sweep  # noqa: E402


@pytest.mark.parametrize("trap, notrap, expected", [
    ({3: -33.0, 5: -40.0}, {3: -27.5, 5: -41.0}, {3: 5.5, 5: -1.0}),
    ({3: -27.5, 5: -41.0}, {3: -33.0, 5: -40.0}, {3: -5.5, 5: 1.0}),
])
def test_benefit_is_without_minus_with(trap, notrap, expected):
    assert twotone.trap_benefit(trap, notrap) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("trap, notrap", [
    ({3: -33.0, 5: -40.0}, {3: -27.5}),
    ({3: -33.0}, {5: -40.0}),
    ({3: float("nan")}, {3: -27.5}),
    ({3: -33.0}, {3: None}),
    ({}, {}),
])
def test_benefit_refuses_missing_or_garbled_products(trap, notrap):
    with pytest.raises(MeasurementError):
        twotone.trap_benefit(trap, notrap)


def test_run_limit_defaults_to_the_old_one_and_the_two_tone_gets_its_own():
    assert inspect.signature(sweep.simulate).parameters["seconds"].default == sweep.RUN_SECONDS == 1500
    assert twotone.TWO_TONE_SECONDS == 5400


def test_run_past_its_limit_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\nexec sleep 5\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(sweep.SimulationError, match="past 1 s"):
        sweep.simulate("slow", "title\n.end\n", tmp_path, seconds=1)


def test_two_tone_deck_takes_the_drive_once(monkeypatch):
    monkeypatch.setattr(sweep, "ROOT", ROOT)
    text = sweep.deck("benches/twotone.sp", sweep.TOPS["notrap"], "/header.sp", None, 0.125)
    assert text.splitlines().count(".param drive=0.125") == 1
    assert f".include {ROOT / sweep.TOPS['notrap']}" in text.splitlines()
    assert f".include {ROOT / sweep.TOPS['trap']}" not in text.splitlines()
