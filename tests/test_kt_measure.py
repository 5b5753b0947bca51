"""Tests of the oscillator measurements"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import kt_measure as km  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_clock(path, period, duty, cycles, current=250e-9, enable_at=1e-6, first=None, step=20e-9):
    """A square clock with finite edges, a constant supply draw and an enable step."""
    spans = list(first or []) + [period] * cycles
    time = np.arange(0.0, enable_at + sum(spans) + 2 * period, step)
    clock = np.zeros_like(time)
    start = enable_at + 3e-6
    for span in spans:
        clock[(time >= start) & (time < start + duty * span)] = 1.2
        start += span
    rows = np.column_stack([time, clock, -current * np.ones_like(time), 1.2 * (time > enable_at)])
    with open(path, "w") as handle:
        handle.write("time v(clk) i(vdd) v(en)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_steady_frequency_duty_and_current(tmp_path):
    print("steady: 32.768 kHz, 40% duty, 250 nA")
    path = write_clock(tmp_path / "osc.dat", 1 / 32768, 0.4, 8)
    figures = km.steady(km.read_record(path), skip=2, count=2)
    assert figures["freq_khz"] == pytest.approx(32.768, rel=2e-3)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.5)
    assert figures["phase_us"] == pytest.approx(0.6 / 32.768e-3, rel=5e-3)
    assert figures["idd_na"] == pytest.approx(250.0, rel=1e-3)


def test_steady_catches_factor_two_and_swapped_edges(tmp_path):
    print("steady: half frequency and inverted duty are seen")
    slow = km.steady(km.read_record(write_clock(tmp_path / "slow.dat", 2 / 32768, 0.4, 6)))
    assert slow["freq_khz"] == pytest.approx(16.384, rel=2e-3)
    swapped = km.steady(km.read_record(write_clock(tmp_path / "swap.dat", 1 / 32768, 0.6, 8)))
    assert swapped["duty_pct"] == pytest.approx(60.0, abs=0.5)


def test_missing_and_garbled_records_fail(tmp_path):
    print("records: missing, garbled and flat inputs fail")
    with pytest.raises(km.MeasureError):
        km.read_record(tmp_path / "absent.dat")
    with pytest.raises(km.MeasureError):
        km.read_record(os.path.join(CASES, "garbled_osc.dat"))
    flat = tmp_path / "flat.dat"
    flat.write_text("time v(clk) i(vdd)\n0 0 -1e-7\n1e-6 0 -1e-7\n2e-6 0 -1e-7\n")
    with pytest.raises(km.MeasureError):
        km.steady(km.read_record(flat))


def test_too_few_periods_fail(tmp_path):
    print("steady: a record shorter than skip plus count fails")
    path = write_clock(tmp_path / "short.dat", 1 / 32768, 0.5, 2)
    with pytest.raises(km.MeasureError):
        km.steady(km.read_record(path), skip=2, count=2)


def test_settling_counts_from_enable(tmp_path):
    print("startup: three long periods, then settled")
    period = 1 / 32768
    first = [1.10 * period, 1.05 * period, 1.02 * period]
    path = write_clock(tmp_path / "startup.dat", period, 0.5, 10, first=first)
    figures = km.settling(km.read_record(path))
    expected = (3e-6 + sum(first)) / period
    assert figures["periods"] == pytest.approx(expected, rel=0.02)
    assert figures["final_period_us"] == pytest.approx(period * 1e6, rel=2e-3)


def test_settling_late_bad_period_is_seen(tmp_path):
    print("startup: a bad period late in the record moves the figure")
    period = 1 / 32768
    first = [period] * 6 + [1.03 * period]
    early = km.settling(km.read_record(write_clock(tmp_path / "a.dat", period, 0.5, 10)))
    late = km.settling(km.read_record(write_clock(tmp_path / "b.dat", period, 0.5, 10, first=first)))
    assert late["periods"] > early["periods"] + 6


def test_settling_needs_settled_tail(tmp_path):
    print("startup: a record that never settles fails")
    period = 1 / 32768
    first = [period * (1 + 0.05 * (-1) ** k) for k in range(8)]
    path = write_clock(tmp_path / "bad.dat", period, 0.5, 2, first=first)
    with pytest.raises(km.MeasureError):
        km.settling(km.read_record(path))


def test_supply_sensitivity_sign_and_order():
    print("supply: sign follows the frequency change, the order of supplies is checked")
    assert km.supply_sensitivity(32.0, 32.24, 1.08, 1.32) == pytest.approx(100 * 0.24 / 32.12 / 0.24, rel=1e-6)
    assert km.supply_sensitivity(32.24, 32.0, 1.08, 1.32) < 0
    with pytest.raises(km.MeasureError):
        km.supply_sensitivity(32.0, 32.24, 1.32, 1.08)


def toggle_record(highs, enable_off, enable_on, stop, step=1e-9, enable_from=1e-6):
    """CLK high over the given intervals, EN high from enable_from except between its off and on times."""
    time = np.arange(0.0, stop, step)
    clock = np.zeros_like(time)
    for start, end in highs:
        clock[(time >= start) & (time < end)] = 1.2
    enable = 1.2 * ((time >= enable_from) & ~((time > enable_off) & (time < enable_on)))
    return {"time": time, "v(clk)": clock, "v(en)": enable}


PHASE = 15e-6
# three whole periods, EN falls 10 ns into the third phase B, a stop, then two more rises
HIGHS = [(20e-6, 35e-6), (50e-6, 65e-6), (80e-6, 95e-6), (150e-6, 165e-6), (180e-6, 195e-6)]


def test_clock_pulses_alternate_from_the_first_rise():
    print("pulses: start, width and level from the first rise, a doubled edge fails")
    pulses = km.clock_pulses(np.array([1.0, 3.0, 6.0]), np.array([0.5, 2.0, 4.0]))
    assert pulses == [(1.0, 1.0, 1), (2.0, 1.0, 0), (3.0, 1.0, 1), (4.0, 2.0, 0)]
    with pytest.raises(km.MeasureError):
        km.clock_pulses(np.array([1.0, 2.0]), np.array([3.0]))


def test_steady_phase_is_the_shorter_one(tmp_path):
    print("phase: the shorter of high and low in the last period, either duty")
    period = 1 / 32768
    for duty in (0.4, 0.6):
        record = km.read_record(write_clock(tmp_path / f"duty{duty}.dat", period, duty, 6))
        assert km.steady_phase(record) == pytest.approx(0.4 * period, rel=5e-3)


def test_enable_toggle_counts_short_pulses():
    print("toggle: whole pulses give none, a 30 ns runt after the EN fall gives one")
    whole = km.enable_toggle(toggle_record(HIGHS, 80.01e-6, 100e-6, 200e-6), PHASE)
    assert whole["short_pulses"] == 0
    assert whole["shortest_us"] == pytest.approx(15.0, rel=1e-3)
    assert whole["en_delay_ns"] == pytest.approx(10.0, abs=2.0)
    assert whole["restart_us"] == pytest.approx(50.0, rel=1e-3)
    runt = HIGHS[:2] + [(80e-6, 80.03e-6)] + HIGHS[3:]
    cut = km.enable_toggle(toggle_record(runt, 80.01e-6, 100e-6, 200e-6), PHASE)
    assert cut["short_pulses"] == 1
    assert cut["shortest_us"] == pytest.approx(0.03, abs=0.01)
    assert km.enable_toggle(toggle_record(HIGHS, 80.01e-6, 100e-6, 200e-6), 2 * PHASE)["short_pulses"] == 8


def test_enable_toggle_takes_en_high_from_the_start():
    print("toggle: EN high from t = 0, a fall and a return, measured as with an EN rise first; a second fall fails")
    settled = km.enable_toggle(toggle_record(HIGHS, 80.01e-6, 100e-6, 200e-6, enable_from=0.0), PHASE)
    assert settled["short_pulses"] == 0
    assert settled["restart_us"] == pytest.approx(50.0, rel=1e-3)
    record = toggle_record(HIGHS, 80.01e-6, 100e-6, 200e-6, enable_from=0.0)
    record["v(en)"][(record["time"] > 170e-6) & (record["time"] < 175e-6)] = 0.0
    with pytest.raises(km.MeasureError):
        km.enable_toggle(record, PHASE)


@pytest.mark.parametrize("enable_off, enable_on, stop", [
    (70e-6, 100e-6, 200e-6),
    (80.01e-6, 190e-6, 200e-6),
    (80.01e-6, 100e-6, 170e-6),
    (80.01e-6, 300e-6, 200e-6),
])
def test_enable_toggle_needs_a_fall_in_phase_b_and_a_restart(enable_off, enable_on, stop):
    print(f"toggle: EN off {enable_off:g} s, on {enable_on:g} s, record to {stop:g} s fails")
    with pytest.raises(km.MeasureError):
        km.enable_toggle(toggle_record(HIGHS, enable_off, enable_on, stop), PHASE)


def test_mean_current_of_a_step_and_its_window():
    print("current: a 10 nA to 30 nA step averages to 20 nA over windows centred on it and 10 nA before it; a window past the record or a negative current fails")
    time = np.linspace(0.0, 100e-6, 1001)
    current = np.where(time < 50e-6, 10e-9, 30e-9)
    record = {"time": time, "i(vdd)": -current}
    assert km.mean_current(record, 0.0, 100e-6) == pytest.approx(20.0, rel=1e-3)
    assert km.mean_current(record, 37.5e-6, 62.5e-6) == pytest.approx(20.0, rel=5e-3)
    assert km.mean_current(record, 25e-6, 75e-6) == pytest.approx(20.0, rel=5e-3)
    assert km.mean_current(record, 0.0, 50e-6) == pytest.approx(10.0, rel=1e-2)
    with pytest.raises(km.MeasureError):
        km.mean_current(record, 50e-6, 120e-6)
    with pytest.raises(km.MeasureError):
        km.mean_current({"time": time, "i(vdd)": current}, 0.0, 100e-6)


def settled_record(offset=0.0, bgood=1.2, c1=0.0, stop=130e-6, step=50e-9):
    """A settled start: clock from 15 us, bias nodes rippling about their start, and the start-state nodes."""
    period = 1 / 32768
    time = np.arange(0.0, stop, step)
    phase = ((time - 15e-6) % period) < 0.5 * period
    clock = np.where((time >= 15e-6) & phase, 1.2, 0.0)
    ripple = 1e-3 * np.sin(2 * np.pi * time / period)
    record = {
        "time": time, "v(clk)": clock, "i(vdd)": -250e-9 * np.ones_like(time), "v(en)": 1.2 * np.ones_like(time),
        "v(xdut.vbp)": 0.86 + ripple, "v(xdut.iref)": 0.687 + ripple, "v(xdut.bgood)": bgood * np.ones_like(time),
        "v(xdut.xbias.boost)": np.zeros_like(time), "v(xdut.c1)": np.full_like(time, 0.1), "v(xdut.c2)": np.zeros_like(time),
    }
    record["v(xdut.vbp)"][0] += offset
    record["v(xdut.c1)"][0] = c1
    return record


START = {"levels": {"xdut.bgood": True, "xdut.xbias.boost": False}, "grounded": ("xdut.c1", "xdut.c2"),
         "running": ("xdut.vbp", "xdut.iref"), "ground_tolerance": 1e-3, "running_tolerance": 3e-3}


def test_running_window_is_the_last_whole_period_before_a_time():
    print("running window: the last whole period, or the last before EN falls; too few rises fail")
    record = settled_record()
    start, stop = km.running_window(record)
    assert stop - start == pytest.approx(1 / 32768, rel=3e-3)
    assert stop == pytest.approx(15e-6 + 3 / 32768, abs=0.1e-6)
    early = km.running_window(record, before=80e-6)
    assert early[1] == pytest.approx(15e-6 + 2 / 32768, abs=0.1e-6)
    first = km.running_window(record, before=40e-6)
    assert first[0] == 0.0 and first[1] == pytest.approx(15e-6 + 0.5 / 32768, abs=0.1e-6)
    with pytest.raises(km.MeasureError):
        km.running_window(record, before=25e-6)


def test_release_period_runs_from_the_start_to_the_first_fall():
    print("release period: phase A from the record's start to the first rise, phase B to the fall after it")
    time = np.arange(0.0, 40e-6, 10e-9)
    clock = np.where((time >= 14e-6) & (time < 30e-6), 1.2, 0.0)
    record = {"time": time, "v(clk)": clock, "i(vdd)": -250e-9 * np.ones_like(time)}
    figures = km.release_period(record)
    assert figures["period_us"] == pytest.approx(30.0, abs=0.02)
    assert figures["phase_us"] == pytest.approx(14.0, abs=0.02)
    assert figures["duty_pct"] == pytest.approx(100 * 16 / 30, abs=0.1)
    assert figures["idd_na"] == pytest.approx(250.0)
    late = {"time": time, "v(clk)": np.where(time >= 14e-6, 1.2, 0.0), "i(vdd)": record["i(vdd)"]}
    with pytest.raises(km.MeasureError):
        km.release_period(late)
    early_fall = {"time": time, "v(clk)": np.where((time < 2e-6) | ((time >= 14e-6) & (time < 30e-6)), 1.2, 0.0),
                  "i(vdd)": record["i(vdd)"]}
    with pytest.raises(km.MeasureError):
        km.release_period(early_fall)


def test_last_period_takes_the_last_two_rises():
    print("last period: from the last two CLK rises, whichever period came before")
    record = settled_record()
    assert km.last_period(record) == pytest.approx(1 / 32768, rel=3e-3)
    with pytest.raises(km.MeasureError):
        km.last_period({"time": record["time"][:400], "v(clk)": record["v(clk)"][:400]})


def test_start_state_passes_a_settled_start_and_reports_offsets():
    print("start state: bias nodes 0.5 mV from their running mean pass, with the offset reported")
    record = settled_record(offset=0.5e-3)
    offsets = km.start_state(record, 1.2, km.running_window(record), **START)
    assert offsets["xdut.vbp"] == pytest.approx(0.5e-3, abs=0.1e-3)
    assert offsets["xdut.iref"] == pytest.approx(0.0, abs=0.1e-3)


@pytest.mark.parametrize("change", [{"offset": 5e-3}, {"offset": -5e-3}, {"bgood": 0.3}, {"c1": 0.05}, {"c1": -2e-3}])
def test_start_state_catches_an_unsettled_start(change):
    print(f"start state: {change} fails")
    record = settled_record(**change)
    with pytest.raises(km.MeasureError):
        km.start_state(record, 1.2, km.running_window(record), **START)


def test_start_state_needs_its_nodes_and_a_window_inside_the_record():
    print("start state: a missing node or a window past the record fails")
    record = settled_record()
    del record["v(xdut.iref)"]
    with pytest.raises(km.MeasureError):
        km.start_state(record, 1.2, (40e-6, 70e-6), **START)
    with pytest.raises(km.MeasureError):
        km.start_state(settled_record(), 1.2, (100e-6, 200e-6), **START)
