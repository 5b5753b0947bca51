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


def toggle_record(highs, enable_off, enable_on, stop, step=1e-9):
    """CLK high over the given intervals, EN high from 1 us except between its off and on times."""
    time = np.arange(0.0, stop, step)
    clock = np.zeros_like(time)
    for start, end in highs:
        clock[(time >= start) & (time < end)] = 1.2
    enable = 1.2 * ((time > 1e-6) & ~((time > enable_off) & (time < enable_on)))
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
