"""Tests of the command-bench helpers"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import kt_sim  # noqa: E402


def test_environment_must_name_existing_files(tmp_path, monkeypatch):
    print("environment: unset or missing header and netlist fail")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.environment()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.environment()


def test_temperature_is_read_from_the_log():
    print("temperature: the value the run printed, and a missing one fails")
    assert kt_sim.used_temperature("x\ntemper = 70.0\n") == pytest.approx(70.0)
    assert kt_sim.used_temperature("temper = -5e+00\n") == pytest.approx(-5.0)
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.used_temperature("temper = \n")


def test_deck_places_the_temperature_after_the_header():
    print("deck: own .temp follows the header, the code is set before the fixture")
    env = {"header": "/h.spice", "netlist": "/n.spice", "dir": "/tmp"}
    text = kt_sim.oscillator_deck(env, 77, "t", 100, temp=0)
    lines = text.splitlines()
    assert lines.index(".temp 0") > lines.index('.include "/h.spice"')
    assert lines.index(".param code=77") < next(i for i, line in enumerate(lines) if "fixture.sp" in line)


def test_a_failing_run_raises(tmp_path):
    print("run: an ngspice error stops the bench")
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.run_deck(str(tmp_path), "broken", "broken deck\nXbad a b nosuchcell\n.tran 1n 2n\n.end\n")
