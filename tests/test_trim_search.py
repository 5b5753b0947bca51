"""Tests of the trim search"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import trim_search as ts  # noqa: E402


def plant(scale):
    """A plant that follows the RC law with a frequency offset at the nominal code."""
    calls = []

    def measure(code):
        calls.append(code)
        return ts.TARGET_KHZ * scale * ts.rc_law(ts.NOMINAL_CODE) / ts.rc_law(code)
    return measure, calls


def test_law_is_monotonic_and_fast_at_zero():
    print("law: code 0 is the fastest, every step is below 0.6%")
    periods = [ts.rc_law(code) for code in range(128)]
    assert all(b > a for a, b in zip(periods, periods[1:]))
    assert max(b / a - 1 for a, b in zip(periods, periods[1:])) < 0.006


@pytest.mark.parametrize("scale", [0.80, 0.95, 1.0, 1.07, 1.25])
def test_search_lands_within_half_percent(scale):
    print(f"search: nominal code {scale:.2f} times the target")
    measure, calls = plant(scale)
    code, seen = ts.search(measure)
    assert ts.error_pct(seen[code]) < 0.35
    assert len(calls) <= 4


def test_search_stops_on_a_close_code():
    print("search: a code within the acceptance ends the search, one outside it does not")
    measure, calls = plant(1.001)
    code, _ = ts.search(measure)
    assert (code, calls) == (ts.NOMINAL_CODE, [ts.NOMINAL_CODE])
    measure, calls = plant(1.004)
    code, seen = ts.search(measure)
    assert len(calls) >= 2 and ts.error_pct(seen[code]) < 0.35
    measure, calls = plant(1.10)
    code, seen = ts.search(measure)
    assert len(calls) == 2 and ts.error_pct(seen[code]) <= ts.ACCEPT_PCT


def test_search_direction_is_not_swapped():
    print("search: a fast oscillator ends on a higher code, a slow one on a lower code")
    fast, _ = plant(1.10)
    slow, _ = plant(0.90)
    assert ts.search(fast)[0] > ts.NOMINAL_CODE
    assert ts.search(slow)[0] < ts.NOMINAL_CODE


def test_search_corrects_a_wrong_prediction():
    print("search: a plant that is 1.5% off the law still brackets the target")
    def measure(code):
        return ts.TARGET_KHZ * 1.12 * ts.rc_law(ts.NOMINAL_CODE) / ts.rc_law(code) * (1 + 0.00025 * (code - 53))
    code, seen = ts.search(measure)
    assert ts.error_pct(seen[code]) < 0.35


def test_drift_takes_the_worse_side_in_either_order():
    print("drift: worst deviation whichever side it is on")
    assert ts.drift_pct(32.0, [32.32, 31.84]) == pytest.approx(1.0)
    assert ts.drift_pct(32.0, [31.84, 32.32]) == pytest.approx(1.0)
    assert ts.drift_pct(32.0, [32.16, 31.68]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        ts.drift_pct(32.0, [])


def test_missing_environment_fails(monkeypatch):
    print("bench: without signoff's environment the command fails")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert ts.main() == 1
