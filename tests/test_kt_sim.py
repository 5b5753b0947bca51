"""Tests of the command-bench helpers"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import kt_sim  # noqa: E402
import osc_bench  # noqa: E402

ENV = {"header": "/h.spice", "netlist": "/n.spice", "dir": "/tmp", "vdd": 1.2}


def test_environment_must_name_existing_files(tmp_path, monkeypatch):
    print("environment: unset, missing or garbled entries fail")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.environment()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.environment()
    (tmp_path / "h.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "one volt")
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.environment()


def test_temperature_is_read_from_the_log():
    print("temperature: the value the run printed, and a missing one fails")
    assert kt_sim.used_temperature("x\ntemper = 70.0\n") == pytest.approx(70.0)
    assert kt_sim.used_temperature("temper = -5e+00\n") == pytest.approx(-5.0)
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.used_temperature("temper = \n")


def test_deck_places_temperature_supply_and_code():
    print("deck: own .temp follows the header, supply and code come before the fixture")
    first = kt_sim.SETTINGS[0]
    text = kt_sim.oscillator_deck(ENV, 77, "t", 100, 6, first, temp=0, vdd=1.08)
    lines = text.splitlines()
    fixture = next(i for i, line in enumerate(lines) if "fixture.sp" in line)
    assert lines.index(".temp 0") > lines.index('.include "/h.spice"')
    assert lines.index(".param code=77 vsup=1.08") < fixture
    assert f"tran {first['step']} 100u" in lines
    default = kt_sim.oscillator_deck(ENV, 53, "t", 100, 6, first).splitlines()
    assert ".param code=53 vsup=1.2" in default


def test_deck_ramps_the_supply_and_stops_on_clock_edges():
    print("deck: the supply starts at 0 V, and the run stops at the asked count of CLK rises")
    first = kt_sim.SETTINGS[0]
    lines = [line.strip() for line in kt_sim.oscillator_deck(ENV, 53, "t", 400, 6, first, vdd=1.32).splitlines()]
    assert f".param vstart=0 tramp={kt_sim.SUPPLY_RAMP}" in lines
    assert "stop when v(clk) > 1.056" in lines
    assert "stop when v(clk) < 0.264" in lines
    assert "while rises < 6" in lines
    assert lines.index("stop when v(clk) > 1.056") < lines.index(f"tran {first['step']} 400u")
    assert not any("uic" in line or "rshunt" in line for line in lines)


def test_deck_holds_enable_high_unless_a_low_interval_is_given():
    print("deck: EN stays high by default, a low interval is placed before the fixture, a reversed one fails")
    first = kt_sim.SETTINGS[0]
    held = kt_sim.oscillator_deck(ENV, 53, "t", 100, 6, first).splitlines()
    assert ".param toff=1 ton=2" in held
    lines = kt_sim.oscillator_deck(ENV, 53, "t", 100, 6, first, enable_low=(98.01e-6, 118.01e-6)).splitlines()
    fixture = next(i for i, line in enumerate(lines) if "fixture.sp" in line)
    assert lines.index(".param toff=9.801e-05 ton=0.00011801") < fixture
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.oscillator_deck(ENV, 53, "t", 100, 6, first, enable_low=(2e-5, 1e-5))


def test_a_failing_run_raises(tmp_path):
    print("run: an ngspice error stops the bench")
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.run_deck(str(tmp_path), "broken", "broken deck\nXbad a b nosuchcell\n.tran 1n 2n\n.end\n")


def test_a_stalled_run_is_repeated_once_at_the_shorter_step(monkeypatch, tmp_path):
    print("record: a stall moves on to the 10 ns setting, two stalls fail, other errors stop at once")
    decks = []

    def stall_once(folder, name, text):
        decks.append(text)
        if len(decks) == 1:
            raise kt_sim.StallError("timestep too small")
        (tmp_path / f"{name}.dat").write_text("time v(clk)\n0 0\n1e-6 1.2\n2e-6 0\n")
        return "temper = 27\n"

    monkeypatch.setattr(kt_sim, "run_deck", stall_once)
    env = dict(ENV, dir=str(tmp_path))
    _, used, step = kt_sim.record(env, 53, "t", 10, 6)
    assert used == 27.0 and step == 10.0
    assert "tran 20n 10u" in decks[0] and "tran 10n 10u" in decks[1]

    def always_stall(folder, name, text):
        raise kt_sim.StallError("timestep too small")

    monkeypatch.setattr(kt_sim, "run_deck", always_stall)
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.record(env, 53, "t", 10, 6)

    calls = []

    def broken(folder, name, text):
        calls.append(name)
        raise kt_sim.SimulationError("no such vector")

    monkeypatch.setattr(kt_sim, "run_deck", broken)
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.record(env, 53, "t", 10, 6)
    assert len(calls) == 1


def test_step_is_read_in_ns():
    print("step: the setting's step in ns, and a step in other units fails")
    assert kt_sim.step_ns({"step": "20n"}) == 20.0
    assert kt_sim.step_ns({"step": "7.5n"}) == 7.5
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.step_ns({"step": "0.02u"})


def test_osc_bench_needs_a_known_kind_and_the_environment(monkeypatch):
    print("osc_bench: an unknown kind or a missing environment fails")
    assert osc_bench.main(["noise"]) == 2
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert osc_bench.main(["osc"]) == 1


def test_log_check_tells_stalls_from_errors_and_warnings():
    print("log check: warnings pass, a stall and an error are told apart")
    kt_sim.check_log("Warning: singular matrix:  check node x.rs42\ntemper = 0\n", 0, "deck")
    with pytest.raises(kt_sim.StallError):
        kt_sim.check_log("doAnalyses: TRAN:  Timestep too small; time = 3e-05\n", 1, "deck")
    with pytest.raises(kt_sim.SimulationError) as caught:
        kt_sim.check_log("Error: no such vector v(clk)\n", 0, "deck")
    assert not isinstance(caught.value, kt_sim.StallError)
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.check_log("temper = 27\n", 1, "deck")


def test_trim_code_comes_from_the_run(monkeypatch):
    print("osc_bench: the nominal code by default, a crossing run's code when set, garbage fails")
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert osc_bench.trim_code() == 53
    monkeypatch.setenv("SIGNOFF_CODE", "127")
    assert osc_bench.trim_code() == 127
    monkeypatch.setenv("SIGNOFF_CODE", "0")
    assert osc_bench.trim_code() == 0
    for bad in ("128", "-1", "12.5", "code"):
        monkeypatch.setenv("SIGNOFF_CODE", bad)
        with pytest.raises(kt_sim.SimulationError):
            osc_bench.trim_code()
