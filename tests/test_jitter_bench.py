# Jitter bench parsing and conversion tests

import importlib.util
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
SPEC = importlib.util.spec_from_file_location("jitter_bench", os.path.join(ROOT, "scripts", "jitter_bench.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PHASE = 15e-6
SPECTRUM_PLOT = "Noise Spectral Density Curves"


def raw(names, rows, plot=SPECTRUM_PLOT, flags="real", cut=0):
    lines = ["Title: * test", "Date: today", f"Plotname: {plot}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    body = np.array(rows, dtype="<f8").tobytes()
    return ("\n".join(lines) + "\nBinary:\n").encode() + body[:len(body) - cut]


def sweep(low=10.0, high=1e9, per_decade=20):
    return np.geomspace(low, high, int(round(per_decade * math.log10(high / low))) + 1)


# Raw files

def test_parse_raw_reads_names_and_values():
    print("read a two-point raw file with a device name that holds spaces")
    names = ["frequency", "onoise_spectrum", "onoise_n.xr.r1_body thermal noise"]
    got_names, data = bench.parse_raw(raw(names, [[10, 1e-6, 2e-6], [100, 3e-6, 4e-6]]))
    assert got_names == names
    assert data[1, 2] == pytest.approx(4e-6)


@pytest.mark.parametrize("case", ["no binary", "other plot", "complex", "short", "nan"])
def test_parse_raw_rejects_garbled_input(case):
    print(f"reject a raw file with {case}")
    names = ["frequency", "onoise_spectrum"]
    rows = [[10, 1e-6], [100, 2e-6]]
    blob = {
        "no binary": raw(names, rows).replace(b"Binary:\n", b"Values:\n"),
        "other plot": raw(names, rows, plot="AC Analysis"),
        "complex": raw(names, rows, flags="complex"),
        "short": raw(names, rows, cut=8),
        "nan": raw(names, [[10, float("nan")], [100, 2e-6]]),
    }[case]
    with pytest.raises(bench.BenchError):
        bench.parse_raw(blob)


def test_parse_raw_checks_the_plot_that_is_asked_for():
    print("read an operating point only as an operating point")
    blob = raw(["v(r)", "v(cmpout)"], [[0.26, 0.6]], plot="Operating Point")
    names, data = bench.parse_raw(blob, "Operating Point")
    assert names == ["v(r)", "v(cmpout)"]
    with pytest.raises(bench.BenchError):
        bench.parse_raw(blob)


# Device groups

NOISE_NAMES = [
    "frequency", "inoise_spectrum", "onoise_spectrum",
    "onoise_n.xcmp.x3.nsg13_lv_pmos", "onoise_n.xcmp.x3.nsg13_lv_pmos_flicker",
    "onoise_n.xcmp.x3.nsg13_lv_pmos_idid",
    "onoise_n.xrarray.xpbase_1.nr1", "onoise_n.xrarray.xpbase_1.nr1_body thermal noise",
    "onoise_n.xcmp.x30.nsg13_lv_nmos", "onoise_n.xcmp.x30.nsg13_lv_nmos_idid",
]


def noise_rows(comparator=(3e-6, 4e-6), resistor=2e-6, total=None):
    first, second = comparator
    total = math.sqrt(first ** 2 + second ** 2 + resistor ** 2) if total is None else total
    row = [0, 0, total, first, first * 0.6, first * 0.8, resistor, resistor, second, second]
    return [[10] + row[1:], [100] + row[1:]]


def test_devices_keep_totals_and_drop_generators():
    print("find three device totals among their generators")
    assert bench.devices(NOISE_NAMES) == [
        "onoise_n.xcmp.x3.nsg13_lv_pmos", "onoise_n.xcmp.x30.nsg13_lv_nmos", "onoise_n.xrarray.xpbase_1.nr1"]
    assert bench.instance("onoise_n.xrarray.xpbase_1.nr1") == "xrarray"


def test_group_spectra_adds_powers_per_instance():
    print("group 3 uV and 4 uV in xcmp to 5 uV, and 2 uV in xrarray")
    data = np.array(noise_rows())
    frequency, total, groups = bench.group_spectra(NOISE_NAMES, data)
    assert list(frequency) == [10, 100]
    assert math.sqrt(groups["xcmp"][0]) == pytest.approx(5e-6)
    assert math.sqrt(groups["xrarray"][1]) == pytest.approx(2e-6)
    assert total[0] == pytest.approx(29e-12)


def test_group_spectra_rejects_parts_that_miss_the_total():
    print("reject device spectra that do not add up to the total")
    with pytest.raises(bench.BenchError):
        bench.group_spectra(NOISE_NAMES, np.array(noise_rows(total=7e-6)))


def test_group_spectra_rejects_a_run_without_devices():
    print("reject a noise run with no device contributions")
    names = ["frequency", "onoise_spectrum"]
    with pytest.raises(bench.BenchError):
        bench.group_spectra(names, np.array([[10, 1e-6], [100, 1e-6]]))


# Echoed values

def test_parse_values_reads_each_name_once():
    print("read vr and vout")
    values = bench.parse_values("vr = 0.2611\nnoise\nvout = 6.0e-01\n", ["vr", "vout"])
    assert values == {"vr": pytest.approx(0.2611), "vout": pytest.approx(0.6)}


@pytest.mark.parametrize("text", ["vout = 0.6\n", "vr = 0.26\nvr = 0.27\n", "vr = \n", "vr = nan\n"])
def test_parse_values_rejects_missing_repeated_or_garbled(text):
    print(f"reject {text!r}")
    with pytest.raises(bench.BenchError):
        bench.parse_values(text, ["vr"])


def test_failures_in_the_log():
    print("a resolved singular matrix passes, an error or a transient operating point fails")
    assert not bench.FAILURE.search("OSDI(debug) n.x1.nr1Warning: singular matrix:  check node xb.rs3\n")
    assert not bench.FAILURE.search("Note: Dynamic gmin stepping completed\n")
    assert bench.FAILURE.search("Note: Transient op started\n")
    assert bench.FAILURE.search("singular matrix\n")
    assert bench.FAILURE.search("...line 3Error: no such vector v(x)\n")


# Conversion

def test_flat_weight_integrates_a_white_band():
    print("1e-12 V^2/Hz from 10 Hz to 1 MHz holds 1e-6 V^2")
    frequency = sweep(10, 1e6)
    power = bench.integrate(frequency, np.full_like(frequency, 1e-12), bench.flat, PHASE)
    assert power == pytest.approx(1e-12 * (1e6 - 10), rel=1e-3)


def test_window_gives_half_the_phase_for_white_current():
    print("white current noise S over a phase T puts S*T/2 of charge variance on the capacitor")
    frequency = sweep()
    charge = bench.integrate(frequency, np.full_like(frequency, 1e-26), bench.window, PHASE)
    assert charge == pytest.approx(1e-26 * PHASE / 2, rel=0.01)


def band(frequency, centre):
    return np.where(np.abs(np.log(frequency / centre)) < 0.05, 1e-12, 0.0)


def test_swap_cancels_slow_comparator_noise_in_the_period():
    print("noise at 100 Hz: the swap cancels it in the period, a held source doubles it")
    frequency = sweep(10, 1e9, 400)
    spectrum = band(frequency, 100)
    edge = bench.integrate(frequency, spectrum, bench.flat, PHASE)
    assert bench.integrate(frequency, spectrum, bench.swapped, PHASE) < 1e-3 * edge
    assert bench.integrate(frequency, spectrum, bench.held, PHASE) == pytest.approx(4 * edge, rel=1e-3)


def test_fast_noise_adds_in_power_over_a_period():
    print("noise from 1 MHz to 10 MHz, far above the phase rate: every period weight gives twice the edge power")
    frequency = sweep()
    spectrum = np.where((frequency > 1e6) & (frequency < 1e7), 1e-18, 0.0)
    edge = bench.integrate(frequency, spectrum, bench.flat, PHASE)
    for weight in (bench.swapped, bench.held, bench.common_period):
        assert bench.integrate(frequency, spectrum, weight, PHASE) == pytest.approx(2 * edge, rel=0.02)


def test_common_current_cancels_slowly_and_not_fast():
    print("a shared current change cancels below the phase rate and stays above it")
    slow = np.array([10.0])
    fast = np.array([1e8])
    assert bench.common_edge(slow, PHASE)[0] < 1e-6
    assert bench.common_period(slow, PHASE)[0] < 1e-6
    assert bench.common_edge(fast, PHASE)[0] == pytest.approx(1.0)
    middle = np.array([1 / PHASE])
    assert 0.5 < bench.common_edge(middle, PHASE)[0] < 1.5


def test_integrate_rejects_negative_density():
    print("reject a negative spectral density")
    frequency = sweep(10, 1e3)
    with pytest.raises(bench.BenchError):
        bench.integrate(frequency, -np.ones_like(frequency), bench.flat, PHASE)


def test_timing_divides_by_the_slope():
    print("1 mV on a ramp of 17 mV/us is 58.8 ns")
    assert bench.timing(1e-3, 17e3) == pytest.approx(58.82e-9, rel=1e-3)
    with pytest.raises(bench.BenchError):
        bench.timing(1e-3, 0)


@pytest.mark.parametrize("own, common", [(3.0, 1.0), (1.0, 3.0)])
def test_split_mirrors_separates_own_and_shared_noise(own, common):
    print(f"own {own} and common {common} back from the R node and the R-to-C1 difference")
    got_own, got_common = bench.split_mirrors(np.array([own + common]), np.array([2 * own]))
    assert got_own[0] == pytest.approx(own)
    assert got_common[0] == pytest.approx(common)


# Trip level search

def linear_comparator(trip, gain=600.0, vr=0.2611, supply=1.2):
    calls = []

    def operating_point(environment, level, hints, count):
        calls.append((level, hints))
        output = min(max(supply / 2 + gain * (level - trip), 0.0), supply)
        return output - supply / 2, vr, f"hints at {level:.6f}"

    return operating_point, calls


def test_find_level_lands_on_the_trip(monkeypatch):
    print("find a trip 0.4 mV below V_R with a gain of 600")
    operating_point, calls = linear_comparator(0.2607)
    monkeypatch.setattr(bench, "operating_point", operating_point)
    level, hints = bench.find_level({"vdd": 1.2})
    assert abs(600 * (level - 0.2607)) < bench.LEVEL_WINDOW * 1.2
    assert hints == f"hints at {level:.6f}"
    assert len(calls) <= bench.LEVEL_OPS
    assert calls[1][1] == f"hints at {bench.SEED_LEVEL:.6f}"


def test_find_level_fails_without_a_crossing(monkeypatch):
    print("fail when the trip lies outside the searched span")
    operating_point, _ = linear_comparator(0.35)
    monkeypatch.setattr(bench, "operating_point", operating_point)
    with pytest.raises(bench.BenchError):
        bench.find_level({"vdd": 1.2})


def test_find_level_stops_after_its_count(monkeypatch):
    print("fail after the bounded count when no point lands near half the supply")
    operating_point, calls = linear_comparator(0.2607, gain=1e9)
    monkeypatch.setattr(bench, "operating_point", operating_point)
    with pytest.raises(bench.BenchError):
        bench.find_level({"vdd": 1.2})
    assert len(calls) == bench.LEVEL_OPS


def test_environment_must_be_complete():
    print("fail when signoff's variables are missing")
    with pytest.raises(bench.BenchError):
        bench.environment_from({"SIGNOFF_VDD": "1.2"})
