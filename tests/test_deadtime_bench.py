"""Tests of the dead-time bench"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import deadtime_bench as db  # noqa: E402
import kt_measure as km  # noqa: E402

SUPPLY = 1.2
LEVELS = {"pass": 0.45, "reset": 0.5}
EDGE = 0.2e-9

# Gate edge middles: to phase A in the first 10 ns, to phase B in the next 10 ns.
TIMES = {
    "to_phase_a": {"pb": 2.0e-9, "pa": 3.0e-9, "rb": 4.0e-9, "ra": 4.5e-9},
    "to_phase_b": {"pa": 12.0e-9, "pb": 13.5e-9, "ra": 14.0e-9, "rb": 14.2e-9},
}
WINDOWS = {"to_phase_a": (0.0, 10e-9, db.TO_PHASE_A), "to_phase_b": (10e-9, 20e-9, db.TO_PHASE_B)}


def ramp(time, middle, rising, width=EDGE):
    share = np.clip((time - middle) / width + 0.5, 0.0, 1.0)
    return SUPPLY * (share if rising else 1.0 - share)


def crossing(middle, level, rising, width=EDGE):
    return middle + (level / SUPPLY - 0.5) * width * (1 if rising else -1)


def gates(times=TIMES, extra=None):
    """PA, PB, RA and RB through both CMP edges, starting in phase B."""
    time = np.arange(0.0, 20e-9, 1e-12)
    record = {"time": time}
    start = {"pa": False, "pb": True, "ra": True, "rb": False}
    for name, high in start.items():
        first = times["to_phase_a"][name]
        second = times["to_phase_b"][name]
        wave = ramp(time, first, not high)
        wave = np.where(time < 10e-9, wave, ramp(time, second, high))
        record[f"v({name})"] = wave
    if extra:
        name, middle = extra
        pulse = ramp(time, middle, True) - ramp(time, middle + 0.5e-9, True)
        record[f"v({name})"] = np.minimum(record[f"v({name})"], SUPPLY - pulse)
    return record


def expected(times=TIMES):
    def at(edge, name, device):
        rising = dict(db.TO_PHASE_A if edge == "to_phase_a" else db.TO_PHASE_B)[name][0] == "rise"
        return crossing(times[edge][name], LEVELS[device], rising)
    return {
        "pa_fall_pb_rise_ns": 1e9 * (at("to_phase_b", "pb", "pass") - at("to_phase_b", "pa", "pass")),
        "pb_fall_pa_rise_ns": 1e9 * (at("to_phase_a", "pa", "pass") - at("to_phase_a", "pb", "pass")),
        "pb_rise_rb_fall_ns": 1e9 * (at("to_phase_b", "rb", "reset") - at("to_phase_b", "pb", "pass")),
        "pa_rise_ra_fall_ns": 1e9 * (at("to_phase_a", "ra", "reset") - at("to_phase_a", "pa", "pass")),
    }


def measure(record):
    return db.dead_times(db.gate_events(record, WINDOWS, LEVELS, SUPPLY))


# Dead times

def test_dead_times_known_answer():
    print("dead times: gaps of 1.45, 0.95, 0.742 and 1.542 ns, each at its own threshold")
    figures = measure(gates())
    for name, value in expected().items():
        assert figures[name] == pytest.approx(value, abs=2e-3)

    # 0.2 ns edges cross 0.45 V and 0.5 V off their middles by 25 ps and 16.7 ps
    assert figures["pa_fall_pb_rise_ns"] == pytest.approx(13.475 - 12.025, abs=2e-3)
    assert figures["pb_fall_pa_rise_ns"] == pytest.approx(2.975 - 2.025, abs=2e-3)
    assert figures["pb_rise_rb_fall_ns"] == pytest.approx(14.2 + 0.2 / 12 - 13.475, abs=2e-3)
    assert figures["pa_rise_ra_fall_ns"] == pytest.approx(4.5 + 0.2 / 12 - 2.975, abs=2e-3)
    assert figures["min_ns"] == pytest.approx(figures["pb_rise_rb_fall_ns"])


def test_dead_time_overlap_is_negative():
    print("dead times: PB rising before PA falls gives a negative gap, and the minimum takes it")
    times = {edge: dict(values) for edge, values in TIMES.items()}
    times["to_phase_b"]["pb"] = 11.5e-9
    figures = measure(gates(times))
    assert figures["pa_fall_pb_rise_ns"] == pytest.approx(expected(times)["pa_fall_pb_rise_ns"], abs=2e-3)
    assert figures["pa_fall_pb_rise_ns"] < -0.4
    assert figures["min_ns"] == figures["pa_fall_pb_rise_ns"]


def test_dead_time_minimum_in_either_order():
    print("dead times: the smallest gap is found whichever CMP edge holds it")
    early = {edge: dict(values) for edge, values in TIMES.items()}
    early["to_phase_a"]["pa"] = 2.3e-9
    late = {edge: dict(values) for edge, values in TIMES.items()}
    late["to_phase_b"]["pb"] = 12.3e-9
    first, second = measure(gates(early)), measure(gates(late))
    assert first["min_ns"] == pytest.approx(first["pb_fall_pa_rise_ns"])
    assert second["min_ns"] == pytest.approx(second["pa_fall_pb_rise_ns"])
    assert first["min_ns"] == pytest.approx(expected(early)["pb_fall_pa_rise_ns"], abs=2e-3)
    assert second["min_ns"] == pytest.approx(expected(late)["pa_fall_pb_rise_ns"], abs=2e-3)


def test_release_before_connection_is_negative():
    print("dead times: RB falling before PB rises gives a negative gap")
    times = {edge: dict(values) for edge, values in TIMES.items()}
    times["to_phase_b"]["rb"] = 13.0e-9
    figures = measure(gates(times))
    assert figures["pb_rise_rb_fall_ns"] < 0
    assert figures["pb_rise_rb_fall_ns"] == pytest.approx(expected(times)["pb_rise_rb_fall_ns"], abs=2e-3)


def test_glitch_static_gate_and_missing_gate_fail():
    print("dead times: a second pulse, a gate that never moves and a missing gate fail")
    with pytest.raises(km.MeasureError, match="times"):
        measure(gates(extra=("pa", 6e-9)))
    record = gates()
    record["v(rb)"] = np.zeros_like(record["time"])
    with pytest.raises(km.MeasureError):
        measure(record)
    record = gates()
    del record["v(ra)"]
    with pytest.raises(km.MeasureError):
        measure(record)
    with pytest.raises(km.MeasureError):
        db.dead_times({"to_phase_a": {"pa": 1.0}})


def test_schmitt_edges_known_answer_and_direction():
    print("CMP edges: 12 ns rising into phase A and 30 ns falling into phase B; inverted or missing CMP fails")
    time = np.arange(0.0, 200e-9, 0.1e-9)
    record = {"time": time, "v(cmp)": np.where(time < 100e-9, ramp(time, 40e-9, True, 20e-9),
                                               ramp(time, 150e-9, False, 50e-9))}
    windows = {"to_phase_a": (0.0, 100e-9, db.TO_PHASE_A), "to_phase_b": (100e-9, 200e-9, db.TO_PHASE_B)}
    spans = db.schmitt_edges(record, windows, SUPPLY)
    assert spans["to_phase_a"] == pytest.approx(12e-9, rel=1e-3)
    assert spans["to_phase_b"] == pytest.approx(30e-9, rel=1e-3)
    record["v(cmp)"] = SUPPLY - record["v(cmp)"]
    with pytest.raises(km.MeasureError):
        db.schmitt_edges(record, windows, SUPPLY)
    del record["v(cmp)"]
    with pytest.raises(km.MeasureError):
        db.schmitt_edges(record, windows, SUPPLY)


# Thresholds

def subthreshold(gate, threshold, target, slope=0.035):
    return target * np.exp((gate - threshold) / slope)


def test_threshold_known_answer():
    print("threshold: an exponential drain current reaches its target at 0.457 V")
    gate = np.arange(0.0, 1.2001, 1e-3)
    target = 231e-9
    assert db.threshold(gate, subthreshold(gate, 0.457, target), target) == pytest.approx(0.457, abs=1e-4)
    assert db.threshold(gate, subthreshold(gate, 0.457, target), 2 * target) == pytest.approx(0.457 + 0.035 * np.log(2), abs=1e-4)


def test_thresholds_scale_the_target_with_width():
    print("thresholds: each device is held to 100 nA per square")
    gate = np.arange(0.0, 1.2001, 1e-3)
    record = {
        "v-sweep": gate,
        "pass": subthreshold(gate, 0.40, 100e-9 * 0.3 / 0.13),
        "reset": subthreshold(gate, 0.42, 100e-9 * 0.5 / 0.13),
    }
    found = db.thresholds(record)
    assert found["pass"] == pytest.approx(0.40, abs=1e-4)
    assert found["reset"] == pytest.approx(0.42, abs=1e-4)


def test_threshold_unusable_sweeps_fail():
    print("threshold: a sweep that never reaches the target, falls back, is garbled or is missing fails")
    gate = np.arange(0.0, 1.2001, 1e-3)
    with pytest.raises(km.MeasureError):
        db.threshold(gate, subthreshold(gate, 1.5, 1e-7), 1e-7)
    bumpy = subthreshold(gate, 0.4, 1e-7)
    bumpy[900:] = 1e-9
    with pytest.raises(km.MeasureError):
        db.threshold(gate, bumpy, 1e-7)
    with pytest.raises(km.MeasureError):
        db.threshold(gate, np.full_like(gate, np.nan), 1e-7)
    with pytest.raises(km.MeasureError):
        db.threshold(gate[::-1], subthreshold(gate, 0.4, 1e-7), 1e-7)
    with pytest.raises(km.MeasureError):
        db.thresholds({"v-sweep": gate, "pass": subthreshold(gate, 0.4, 1e-7)})


# Comparator edges and the ramp

def comparator_record(rise_span, fall_span):
    time = np.arange(0.0, 4e-6, 1e-9)
    rise = ramp(time, 1e-6, True, rise_span / 0.6)
    fall = ramp(time, 3e-6, False, fall_span / 0.6)
    return {"time": time, "v(outrise)": rise, "v(outfall)": fall}


def test_comparator_edges_known_answer():
    print("comparator edges: 240 ns rising and 30 ns falling, 20% to 80%")
    edges = db.comparator_edges(comparator_record(240e-9, 30e-9), SUPPLY)
    assert edges["outrise"]["span"] == pytest.approx(240e-9, rel=1e-2)
    assert edges["outfall"]["span"] == pytest.approx(30e-9, rel=5e-2)
    assert edges["outrise"]["first"] == pytest.approx(1e-6 - 0.3 * 400e-9, rel=1e-3)
    assert edges["outfall"]["first"] == pytest.approx(3e-6 - 0.3 * 50e-9, rel=1e-3)


def test_comparator_edges_swapped_or_flat_fail():
    print("comparator edges: outputs that move the wrong way or not at all fail")
    record = comparator_record(240e-9, 30e-9)
    swapped = dict(record, **{"v(outrise)": record["v(outfall)"], "v(outfall)": record["v(outrise)"]})
    with pytest.raises(km.MeasureError):
        db.comparator_edges(swapped, SUPPLY)
    flat = dict(record, **{"v(outfall)": np.full_like(record["time"], SUPPLY)})
    with pytest.raises(km.MeasureError):
        db.comparator_edges(flat, SUPPLY)


def test_ramp_times_follow_the_edges():
    print("ramp: the fall lands where C2 crossed after its release, the rise one C1 ramp after it")
    edges = {"outfall": {"first": 15e-6, "span": 30e-9}, "outrise": {"first": 14e-6, "span": 240e-9}}
    times = db.ramp_times(edges, release=0.0)
    assert times["fall_start"] == pytest.approx(15e-6 - 0.2 * 50e-9)
    assert times["fall_end"] - times["fall_start"] == pytest.approx(50e-9)
    assert times["rise_start"] == pytest.approx(times["fall_end"] + 14e-6 - 0.2 * 400e-9)
    assert times["rise_end"] - times["rise_start"] == pytest.approx(400e-9)
    assert times["stop"] == pytest.approx(times["rise_end"] + db.TAIL)
    with pytest.raises(km.MeasureError):
        db.ramp_times({"outfall": {"first": 1e-9, "span": 30e-9}, "outrise": edges["outrise"]})


def test_ramp_times_start_at_the_release():
    print("ramp: a release at 50 us moves every edge and the stop by 50 us")
    edges = {"outfall": {"first": 15e-6, "span": 30e-9}, "outrise": {"first": 14e-6, "span": 240e-9}}
    plain = db.ramp_times(edges, release=0.0)
    late = db.ramp_times(edges, release=50e-6)
    for key, value in plain.items():
        assert late[key] == pytest.approx(value + 50e-6)
    assert db.ramp_times(edges)["fall_start"] == pytest.approx(plain["fall_start"] + db.RELEASE)


def test_ramp_source_levels():
    print("ramp: the comparator output rises with the supply into phase B, falls, then rises")
    times = {"fall_start": 51e-6, "fall_end": 51.05e-6, "rise_start": 52e-6, "rise_end": 52.4e-6}
    text = db.ramp_source(1.08, times)
    values = [float(value) for value in text[4:-1].split()]
    assert values[1::2] == [0.0, 1.08, 1.08, 0.0, 0.0, 1.08]
    assert values[0::2] == pytest.approx([0.0, db.SUPPLY_RAMP, 51e-6, 51.05e-6, 52e-6, 52.4e-6])
    early = dict(times, fall_start=0.5 * db.SUPPLY_RAMP)
    with pytest.raises(km.MeasureError, match="supply ramp"):
        db.ramp_source(1.08, early)


def test_bgood_source_rises_at_the_release():
    print("BGOOD: low until the release, then up to the supply in 2 ns")
    text = db.bgood_source(1.2, release=50e-6)
    values = [float(value) for value in text[4:-1].split()]
    assert values[1::2] == [0.0, 0.0, 1.2]
    assert values[0::2] == pytest.approx([0.0, 50e-6, 50.002e-6])


# Bias start

def bias_record(rise, dip=None, supply=SUPPLY):
    time = np.arange(0.0, 90e-6, 0.1e-6)
    bgood = ramp(time, rise, True, width=0.2e-6)
    if dip is not None:
        bgood = np.minimum(bgood, supply - ramp(time, dip, True, width=0.2e-6) + ramp(time, dip + 1e-6, True, width=0.2e-6))
    return {"time": time, "v(bias_bgood)": bgood}


def test_bias_running_known_answer():
    print("bias: BGOOD rising at 24 us is read at 24 us, and comes in time for a release at 50 us")
    assert db.bias_running(bias_record(24e-6), 50e-6, SUPPLY) == pytest.approx(24e-6, abs=1e-8)
    assert db.bias_running(bias_record(39e-6), 50e-6, SUPPLY) == pytest.approx(39e-6, abs=1e-8)


@pytest.mark.parametrize("record, words", [
    (bias_record(45e-6), "not high"),
    (bias_record(24e-6, dip=60e-6), "not high"),
    (bias_record(24e-6, dip=20e-6), None),
    ({"time": np.arange(0.0, 90e-6, 0.1e-6), "v(bias_bgood)": np.zeros(900)}, "never"),
    ({"time": np.arange(0.0, 90e-6, 0.1e-6)}, "no column"),
])
def test_bias_running_late_dipping_or_missing_fails(record, words):
    print(f"bias: a late rise, a dip after the margin, no rise or no record fails, a dip before it passes: {words}")
    if words is None:
        assert db.bias_running(record, 50e-6, SUPPLY) == pytest.approx(24e-6, abs=1e-8)
        return
    with pytest.raises(km.MeasureError, match=words):
        db.bias_running(record, 50e-6, SUPPLY)


# Pin levels

def test_trim_and_coarse_levels_of_code_53():
    print("pins: code 53 is 0110101, and T0 to T2 decode it as the logic does")
    levels = db.trim_levels(53, SUPPLY)
    assert [levels[f"trim{bit}"] for bit in range(6, -1, -1)] == [0, SUPPLY, SUPPLY, 0, SUPPLY, 0, SUPPLY]
    assert db.coarse_levels(53, SUPPLY) == {"t0": 0, "t1": SUPPLY, "t2": SUPPLY}
    assert db.coarse_levels(96, SUPPLY) == {"t0": 0, "t1": 0, "t2": 0}
    assert db.coarse_levels(0, SUPPLY) == {"t0": SUPPLY, "t1": SUPPLY, "t2": SUPPLY}


def test_garbled_record_fails(tmp_path):
    print("records: a garbled dead-time record fails")
    path = tmp_path / "deadtime.dat"
    path.write_text("time v(pa) v(pb)\n0 0 1.2\n1e-9 0 n/a\n2e-9 1.2 0\n")
    with pytest.raises(km.MeasureError):
        km.read_record(str(path))
