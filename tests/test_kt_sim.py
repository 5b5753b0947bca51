"""Tests of the command-bench helpers"""

import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import kt_measure  # noqa: E402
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


def test_deck_stops_on_clock_edges():
    print("deck: the run stops at the asked count of CLK rises, past the middle of each edge")
    first = kt_sim.SETTINGS[0]
    lines = [line.strip() for line in kt_sim.oscillator_deck(ENV, 53, "t", 400, 6, first, vdd=1.32).splitlines()]
    assert "stop when v(clk) > 1.056" in lines
    assert "stop when v(clk) < 0.264" in lines
    assert "while rises < 6" in lines
    assert lines.index("stop when v(clk) > 1.056") < lines.index(f"tran {first['step']} 400u")
    assert not any("uic" in line or "rshunt" in line for line in lines)


def test_settled_deck_holds_the_capacitors_and_the_phase_in_the_operating_point_only():
    print("deck: a settled start has the supply and EN up at t = 0, .ic without uic on C1, C2 and CMP, and saves its state")
    first = kt_sim.SETTINGS[0]
    lines = [line.strip() for line in kt_sim.oscillator_deck(ENV, 53, "t", 400, 6, first, vdd=1.08).splitlines()]
    assert f".param vstart=1.08 tramp={kt_sim.SUPPLY_RAMP} enstart=1.08 ten={kt_sim.ENABLE_RISE}" in lines
    assert ".ic v(xdut.c1)=0 v(xdut.c2)=0 v(xdut.cmp)=1.08" in lines
    assert lines.index(".ic v(xdut.c1)=0 v(xdut.c2)=0 v(xdut.cmp)=1.08") > lines.index(f'.include "{kt_sim.ROOT}/cells/koho_tick.sp"')
    saved = next(line for line in lines if line.startswith("save "))
    written = next(line for line in lines if line.startswith("wrdata "))
    for node in ("xdut.bgood", "xdut.xbias.kickb", "xdut.xbias.boost", "xdut.vbp", "xdut.iref", "xdut.c1", "xdut.cmp"):
        assert f"v({node})" in saved.split() and f"v({node})" in written.split()
    assert "rusage all" in lines
    assert not any("uic" in line for line in lines)


def test_ramped_deck_starts_from_a_dead_supply_with_en_low():
    print("deck: a ramped start raises the supply from 0 V and EN at 2 us, with no .ic")
    first = kt_sim.SETTINGS[0]
    lines = kt_sim.oscillator_deck(ENV, 53, "t", 400, 6, first, start=kt_sim.RAMPED).splitlines()
    assert f".param vstart=0 tramp={kt_sim.SUPPLY_RAMP} enstart=0 ten={kt_sim.ENABLE_RISE}" in lines
    assert not any(line.startswith(".ic") for line in lines)
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.oscillator_deck(ENV, 53, "t", 400, 6, first, start="warm")


def test_deck_writes_its_progress():
    print("deck: each CLK rise rewrites the progress file with the simulated time and the count")
    lines = [line.strip() for line in kt_sim.oscillator_deck(ENV, 53, "osc_try1", 400, 6, kt_sim.SETTINGS[0]).splitlines()]
    assert lines.index('echo "$&now $&rises" > osc_try1.progress') < lines.index("while rises < 6")
    assert 'echo "$&now $&rises" > osc_try1.progress' in lines
    assert lines.index('echo "$&now $&rises" > osc_try1.progress', lines.index("let rises = rises + 1")) == lines.index("let rises = rises + 1") + 2
    assert lines.index("while rises < 6") < lines.index("let rises = rises + 1")


def test_operating_point_deck_shunts_every_node_and_writes_its_voltages():
    print("operating point: 1 TOhm shunts, the same holds as the run, and wrnodev after a 1 ns transient")
    lines = [line.strip() for line in kt_sim.operating_point_deck(ENV, 53, "osc_op", kt_sim.SETTINGS[0], temp=0, vdd=1.08).splitlines()]
    assert any(line.startswith(".option") and "rshunt=1e12 gminsteps=0" in line for line in lines)
    shunted = kt_sim.operating_point_deck(ENV, 53, "osc_op", kt_sim.SETTINGS[0], shunt="1e10")
    assert "rshunt=1e10 gminsteps=0" in shunted and "rshunt=1e12" not in shunted
    assert ".ic v(xdut.c1)=0 v(xdut.c2)=0 v(xdut.cmp)=1.08" in lines
    assert ".temp 0" in lines
    assert lines.index("tran 1n 1n") < lines.index("wrnodev osc_op.nodes")
    run = kt_sim.oscillator_deck(ENV, 53, "osc_try1", 400, 5, kt_sim.SETTINGS[0], guesses=[".nodeset", "+ v(xdut.vbp)=0.86"])
    assert "rshunt" not in run and "+ v(xdut.vbp)=0.86" in run.splitlines()


def test_nodesets_take_the_macro_nodes_and_leave_the_held_ones(tmp_path):
    print("nodesets: macro nodes become .nodeset lines, held and bench nodes stay out, NaN or a missing file fails")
    path = tmp_path / "osc_op.nodes"
    path.write_text(NODES)
    lines = kt_sim.nodesets(str(path))
    assert lines[0] == ".nodeset"
    assert "+ v(xdut.vbp)=0.859" in lines and "+ v(xdut.xbias.ng)=0.158" in lines
    assert not any("xdut.c1" in line or "xdut.cmp)" in line or "v(vdd)" in line or "v(clk)" in line for line in lines)
    path.write_text(NODES.replace("0.859", "-nan"))
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.nodesets(str(path))
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.2\n")
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.nodesets(str(path))
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.nodesets(str(tmp_path / "absent.nodes"))


def test_log_check_fails_on_a_lost_operating_point():
    print("log check: a fallback to a transient operating point fails, as does a failed one")
    with pytest.raises(kt_sim.SimulationError) as caught:
        kt_sim.check_log("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n", 0, "deck")
    assert not isinstance(caught.value, kt_sim.StallError)
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.check_log("Error: The operating point could not be simulated successfully.\n", 0, "deck")
    kt_sim.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\ntemper = 27\n", 0, "deck")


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


NODES = """* Intermediate Transient Solution
.ic v(vdd) = 1.2
.ic v(xdut.xbias.ng) = 0.158
.ic v(xdut.vbp) = 0.859
.ic v(xdut.iref) = 0.687
.ic v(xdut.c1) = 1.3e-05
.ic v(xdut.cmp) = 1.2
.ic v(xdut.bgood) = 1.2
.ic v(xdut.run) = 1.2
.ic v(xdut.xbias.kickb) = 1.2
.ic v(xdut.xbias.boost) = 6.9e-08
.ic v(clk) = 2e-09
"""


def write_nodes(folder, name):
    """The wrnodev file that an operating point run leaves."""
    if re.search(r"_op[0-9e]+$", name):
        (folder / f"{name}.nodes").write_text(NODES)
        return True
    return False


def settled_lines(stop=130e-6, step=50e-9, vbp_start=0.86, boost=0.0):
    """wrdata text of a settled run: CLK from 15 us and every start-state node in place."""
    period = 1 / 32768
    names = ["time", "v(clk)", "i(vdd)", "v(en)"] + [f"v({node})" for node in (
        *kt_sim.START_LEVELS, *kt_sim.START_GROUNDED, *kt_sim.START_RUNNING)]
    rows = [" ".join(names)]
    for index in range(int(stop / step)):
        time = index * step
        clock = 1.2 if time >= 15e-6 and (time - 15e-6) % period < 0.5 * period else 0.0
        values = {"time": time, "v(clk)": clock, "i(vdd)": -2.5e-7, "v(en)": 1.2}
        for node, high in kt_sim.START_LEVELS.items():
            values[f"v({node})"] = 1.2 if high else boost
        for node in kt_sim.START_GROUNDED:
            values[f"v({node})"] = 0.0 if index == 0 else 0.1
        values["v(xdut.vbp)"] = vbp_start if index == 0 else 0.86
        values["v(xdut.iref)"] = 0.687
        rows.append(" ".join(f"{values[name]:.9e}" for name in names))
    return "\n".join(rows) + "\n"


def test_a_stalled_run_is_repeated_once_at_the_shorter_step(monkeypatch, tmp_path):
    print("record: a stall moves on to the 10 ns setting, two stalls fail, other errors stop at once")
    decks = []

    def stall_once(folder, name, text):
        if write_nodes(tmp_path, name):
            return "temper = 27\n"
        decks.append(text)
        if len(decks) == 1:
            raise kt_sim.StallError("timestep too small")
        (tmp_path / f"{name}.dat").write_text(settled_lines())
        return "temper = 27\n"

    monkeypatch.setattr(kt_sim, "run_deck", stall_once)
    env = dict(ENV, dir=str(tmp_path))
    _, used, step = kt_sim.record(env, 53, "t", 10, 6)
    assert used == 27.0 and step == 10.0
    assert "tran 20n 10u" in decks[0] and "tran 10n 10u" in decks[1]
    assert "trtol=7" in decks[0] and "trtol=7" in decks[1]

    def always_stall(folder, name, text):
        if write_nodes(tmp_path, name):
            return "temper = 27\n"
        raise kt_sim.StallError("timestep too small")

    monkeypatch.setattr(kt_sim, "run_deck", always_stall)
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.record(env, 53, "t", 10, 6)

    calls = []

    def broken(folder, name, text):
        if write_nodes(tmp_path, name):
            return "temper = 27\n"
        calls.append(name)
        raise kt_sim.SimulationError("no such vector")

    monkeypatch.setattr(kt_sim, "run_deck", broken)
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.record(env, 53, "t", 10, 6)
    assert len(calls) == 1


@pytest.mark.parametrize("change, passes", [
    ({}, True),
    ({"vbp_start": 0.861}, True),
    ({"vbp_start": 0.87}, False),
    ({"vbp_start": 0.85}, False),
    ({"boost": 1.2}, False),
])
def test_a_settled_run_must_start_at_its_operating_point(monkeypatch, tmp_path, change, passes):
    print(f"record: a settled run with {change or 'every node in place'} {'passes' if passes else 'fails'}")

    def run(folder, name, text):
        if not write_nodes(tmp_path, name):
            (tmp_path / f"{name}.dat").write_text(settled_lines(**change))
        return "temper = 27\n"

    monkeypatch.setattr(kt_sim, "run_deck", run)
    env = dict(ENV, dir=str(tmp_path))
    if passes:
        kt_sim.record(env, 53, "t", 130, 4)
    else:
        with pytest.raises(kt_measure.MeasureError):
            kt_sim.record(env, 53, "t", 130, 4)
    # a ramped run saves none of these nodes and is not checked
    (tmp_path / "plain.dat").write_text("time v(clk) i(vdd) v(en)\n0 0 -1e-7 0\n1e-6 1.2 -1e-7 1.2\n2e-6 0 -1e-7 1.2\n")
    monkeypatch.setattr(kt_sim, "run_deck", lambda folder, name, text: (
        (tmp_path / f"{name}.dat").write_text((tmp_path / "plain.dat").read_text()), "temper = 27\n")[1])
    kt_sim.record(env, 53, "r", 10, 2, start=kt_sim.RAMPED)


def test_oscillate_measures_the_fourth_period(monkeypatch, tmp_path):
    print("oscillate: a settled run stops at CLK rise 5 and measures the fourth whole period")
    decks = []

    def run(folder, name, text):
        if write_nodes(tmp_path, name):
            return "temper = 27\n"
        decks.append(text)
        (tmp_path / f"{name}.dat").write_text(settled_lines(stop=170e-6))
        return "temper = 27\n"

    monkeypatch.setattr(kt_sim, "run_deck", run)
    figures = kt_sim.oscillate(dict(ENV, dir=str(tmp_path)), 53, "t", 400)
    assert "while rises < 5" in decks[0]
    assert figures["freq_khz"] == pytest.approx(32.768, rel=3e-3)
    assert figures["step_ns"] == 20.0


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


def test_operating_point_tries_the_next_shunt(tmp_path, monkeypatch):
    print("operating point: a failed shunted run is repeated with the next shunt, and all failing fails")
    env = dict(ENV, dir=str(tmp_path))
    tried = []

    def run_deck(folder, name, text):
        tried.append(name)
        if "1e12" in name:
            raise kt_sim.SimulationError("the operating point failed")
        (tmp_path / f"{name}.nodes").write_text(NODES)
        return ""
    monkeypatch.setattr(kt_sim, "run_deck", run_deck)
    lines = kt_sim.settled_nodesets(env, 53, "osc", kt_sim.SETTINGS[0])
    assert tried == ["osc_op1e12", "osc_op1e11"] and "+ v(xdut.vbp)=0.859" in lines
    tried.clear()
    with pytest.raises(kt_sim.SimulationError):
        kt_sim.settled_nodesets(env, 53, "osc", kt_sim.SETTINGS[0], shunts=("1e12",))
    assert tried == ["osc_op1e12"]


def test_deck_options_for_the_last_fall_a_toggle_and_an_early_stop():
    print("deck: end on the fall, move EN after a rise, stop early out of range; bad options fail")
    plain = kt_sim.oscillator_deck(ENV, 53, "osc_try1", 400, 5, kt_sim.SETTINGS[0])
    assert "alter @ven" not in plain and "estimate" not in plain
    ends = kt_sim.oscillator_deck(ENV, 53, "mc_try1", 400, 1, kt_sim.SETTINGS[0], end_on_fall=True).splitlines()
    assert ends.index("stop when v(clk) < 0.24") > ends.index("end")
    toggled = kt_sim.oscillator_deck(ENV, 53, "t", 500, 4, kt_sim.SETTINGS[0], toggle=(2, 10e-9, 20e-6))
    assert "  if rises eq 2" in toggled and "let enable_fall = now + 1e-08" in toggled
    assert "let enable_rise = enable_fall + 2e-05" in toggled and "alter @ven[pwl] = [ 0 1.2 $&enable_fall" in toggled
    early = kt_sim.oscillator_deck(ENV, 53, "c", 400, 5, kt_sim.SETTINGS[0], early=(3, 32000.0, 33500.0))
    lines = [line.strip() for line in early.splitlines()]
    assert "if estimate < 32000" in lines and "if estimate > 33500" in lines
    assert lines.index("let previous = now") < lines.index("let estimate = 1 / (now - previous)")
    for bad in ({"toggle": (1, 10e-9, 20e-6)}, {"toggle": (2, 0.0, 20e-6)}, {"early": (3, 33500.0, 32000.0)}):
        with pytest.raises(kt_sim.SimulationError):
            kt_sim.oscillator_deck(ENV, 53, "x", 400, 5, kt_sim.SETTINGS[0], **bad)
