# Model bench measurement tests

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench as bench  # noqa: E402


# Signal helpers

def test_window_mean_of_a_ramp():
    print("mean of a ramp over a window")
    time = np.linspace(0, 10e-6, 101)
    assert bench.window_mean(time, 2.0 * time / 10e-6, 2e-6, 6e-6) == pytest.approx(0.8)


def test_window_outside_record_fails():
    print("window beyond the record")
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(bench.BenchError):
        bench.window_mean(time, time, 0.5e-6, 2e-6)


def test_first_crossing_tells_the_edges_apart():
    print("rising and falling crossings of a triangle")
    time = np.linspace(0, 4e-6, 401)
    wave = np.where(time < 2e-6, time, 4e-6 - time) / 2e-6
    assert bench.first_crossing(time, wave, 0.25, 0.0, True) == pytest.approx(0.5e-6)
    assert bench.first_crossing(time, wave, 0.25, 0.0, False) == pytest.approx(3.5e-6)
    with pytest.raises(bench.BenchError):
        bench.first_crossing(time, wave, 0.25, 0.0, True, before=0.4e-6)


def test_integral_of_a_constant():
    print("charge of a constant current")
    time = np.linspace(0, 10e-6, 11)
    assert bench.integral(time, np.full(11, 40e-9), 1e-6, 9e-6) == pytest.approx(320e-15)


def test_line_fit_gives_intercept_and_relative_slope():
    print("straight line through the mirror points")
    levels = [0.0, 0.1, 0.2, 0.4]
    values = [40e-9 * (1 - 0.02 * level) for level in levels]
    intercept, slope = bench.line_fit(levels, values)
    assert intercept == pytest.approx(40e-9)
    assert slope == pytest.approx(-0.02)
    with pytest.raises(bench.BenchError):
        bench.line_fit([0.1], [1e-9])


def test_temperature_coefficients_in_both_orders():
    print("temperature coefficients of a rising and a falling value")
    assert bench.relative_tc(1.0, 1.02, 27.0, 47.0) == pytest.approx(1e-3)
    assert bench.relative_tc(1.02, 1.0, 27.0, 47.0) == pytest.approx(-0.02 / 1.02 / 20)
    assert bench.absolute_tc(2e-3, 1e-3, 70.0, 50.0) == pytest.approx(5e-5)
    with pytest.raises(bench.BenchError):
        bench.relative_tc(1.0, 1.1, 27.0, 27.0)


def test_split_delay_gives_the_sign_of_the_offset():
    print("common delay and offset from two decision delays")
    delay, offset = bench.split_delay(160e-9, 140e-9, 16e3)
    assert delay == pytest.approx(150e-9)
    assert offset == pytest.approx(0.16e-3)
    delay, offset = bench.split_delay(140e-9, 160e-9, 16e3)
    assert offset == pytest.approx(-0.16e-3)
    with pytest.raises(bench.BenchError):
        bench.split_delay(1e-7, 1e-7, 0.0)


def test_period_from_rises_skips_and_counts():
    print("settled period: the fourth whole period, after three skipped ones")
    rises = [0.0, 100.0, 130.0, 160.0, 191.0, 222.0]
    assert bench.period_from_rises(rises) == pytest.approx(31.0)
    assert bench.period_from_rises(rises, skip=1, count=2) == pytest.approx(30.0)
    with pytest.raises(bench.BenchError):
        bench.period_from_rises(rises[:4])


def test_second_temperature_stays_in_range():
    print("second temperature of each corner")
    assert bench.second_temperature(27.0) == 47.0
    assert bench.second_temperature(0.0) == 20.0
    assert bench.second_temperature(70.0) == 50.0


# Deck helpers

TOP = """* top
Cw_vbp VBP VDD 5f
Cw_r R VSS 5f
Cw_odd A B 1f
"""


def test_wire_loads_maps_supplies():
    print("wire loads of the top level on chosen nets")
    lines = bench.wire_loads(TOP, ["vbp", "r"]).splitlines()
    assert lines == ["cw_vbp vbp vdd 5f", "cw_r r 0 5f"]


def test_wire_loads_missing_or_odd_fail():
    print("a net without a load, and a load to a signal")
    with pytest.raises(bench.BenchError):
        bench.wire_loads(TOP, ["vbp", "v1"])
    with pytest.raises(bench.BenchError):
        bench.wire_loads(TOP, ["a"])


def test_trim_levels():
    print("coarse and fine pin levels")
    assert bench.coarse_levels(0, 1.2) == [1.2, 1.2, 1.2]
    assert bench.coarse_levels(1, 1.2) == [0.0, 1.2, 1.2]
    assert bench.coarse_levels(3, 1.2) == [0.0, 0.0, 0.0]
    assert bench.fine_levels(21, 1.0) == [1, 0, 1, 0, 1]


# Parsers

MIRROR = ("mirror points 65\n"
          "mirror coarse 1 level 2 i_r 4.17E-08 v_r 0.2608 i_c1 4.18E-08 i_c2 4.16E-08 "
          "v_c1 0.2004 v_c2 0.2004\n")


def test_parse_mirror_reads_a_point():
    print("one mirror operating point")
    points = bench.parse_mirror("Note: gmin stepping\n" + MIRROR)
    assert points[(1, 2)]["i_c2"] == pytest.approx(4.16e-8)
    assert points[(1, 2)]["v_r"] == pytest.approx(0.2608)


def test_parse_mirror_garbled_fails():
    print("a mirror line split by a solver note, a bad number and a short sweep")
    with pytest.raises(bench.BenchError):
        bench.parse_mirror("mirror points 65\nmirror coarse 1 level 2 i_r 4.17Note: Starting dynamic gmin stepping\n")
    with pytest.raises(bench.BenchError):
        bench.parse_mirror(MIRROR.replace("0.2608", "abc"))
    with pytest.raises(bench.BenchError):
        bench.parse_mirror(MIRROR.replace("points 65", "points 60"))
    with pytest.raises(bench.BenchError):
        bench.parse_mirror(MIRROR.replace("mirror points 65\n", ""))


def test_parse_mirror_dead_bias_fails():
    print("a point on the bias's zero-current state")
    with pytest.raises(bench.BenchError):
        bench.parse_mirror(MIRROR.replace("i_r 4.17E-08", "i_r -1.16E-10"))


def test_mirror_sweep_places():
    print("places of the needed points in the nested sweep")
    assert bench.mirror_count() == 65
    assert bench.mirror_index(3, 0) == 0
    assert bench.mirror_index(0, 0) == 60
    assert bench.mirror_index(1, 4) == 44
    assert bench.mirror_points(53) == [(0, 0), (1, 0), (2, 0), (3, 0), (1, 1), (1, 2), (1, 3), (1, 4)]
    assert len(set(bench.mirror_index(*point) for point in bench.mirror_points(127))) == 8


def mirror_points(resistances, current=40e-9, slope=-0.01):
    points = {}
    for coarse, resistance in enumerate(resistances):
        for index, level in enumerate(bench.CHARGE_LEVELS):
            charge = current * (1 + slope * level)
            points[(coarse, index)] = {"i_r": current, "v_r": current * resistance, "i_c1": charge,
                                       "i_c2": 1.01 * charge, "v_c1": level, "v_c2": level}
    return points


def test_mirror_figures_known_answer():
    print("segments, ratio and slope of a made-up string and mirror")
    figures = bench.mirror_figures(mirror_points([5e6, 6e6, 7.2e6, 8.5e6]), 53)
    assert figures["r_code"] == pytest.approx(6e6)
    assert figures["r_seg1"] == pytest.approx(1.2e6)
    assert figures["ratio"] == pytest.approx(1.005)
    assert figures["ic_slope"] == pytest.approx(-0.01)


def test_mirror_figures_missing_or_shrinking_fail():
    print("a lost operating point and a string that shrinks")
    points = mirror_points([5e6, 6e6, 7.2e6, 8.5e6])
    del points[(3, 0)]
    with pytest.raises(bench.BenchError):
        bench.mirror_figures(points, 53)
    with pytest.raises(bench.BenchError):
        bench.mirror_figures(mirror_points([5e6, 7.2e6, 6e6, 8.5e6]), 53)


def test_parse_swap():
    print("swap line of the node run")
    assert bench.parse_swap("node swap 2.01e-05 3.5e-05 5e-05\n") == (2.01e-5, 3.5e-5, 5e-5)
    with pytest.raises(bench.BenchError):
        bench.parse_swap("node swap 2.01e-05 3.5e-05\n")
    with pytest.raises(bench.BenchError):
        bench.parse_swap("node swap 5e-05 3.5e-05 6e-05\n")


def test_params_round_trip_and_garbled_fail(tmp_path):
    print("parameter file written and read back")
    path = tmp_path / "kt_osc.params"
    bench.write_params(str(path), {"r_base": 5.3e6, "v_os": -1.5e-3})
    assert bench.read_params(path.read_text()) == {"r_base": 5.3e6, "v_os": -1.5e-3}
    with pytest.raises(bench.BenchError):
        bench.read_params("r_base 5e6\n")
    with pytest.raises(bench.BenchError):
        bench.write_params(str(path), {"r_base": math.nan})


RISES = """kt_period_tb: code 53, 27.00 C, 1.200 V
kt_period_tb: rise 0 at 95121.6660 ns
kt_period_tb: rise 1 at 125364.9980 ns
kt_period_tb: done
"""


def test_parse_rises():
    print("rising edges of the model run")
    assert list(bench.parse_rises(RISES, 2)) == [pytest.approx(95.121666e-6), pytest.approx(125.364998e-6)]


def test_parse_rises_fails_on_bad_runs():
    print("too few, garbled, unfinished and fatal model runs")
    with pytest.raises(bench.BenchError):
        bench.parse_rises(RISES, 3)
    with pytest.raises(bench.BenchError):
        bench.parse_rises(RISES.replace("125364.9980", "12x"), 2)
    with pytest.raises(bench.BenchError):
        bench.parse_rises(RISES.replace("kt_period_tb: done\n", ""), 2)
    with pytest.raises(bench.BenchError):
        bench.parse_rises(RISES + "FATAL: kt_osc: cannot open parameter file\n", 2)


# Ramp, node and logic measurements on made-up records

def test_ramp_figures_known_capacitance():
    print("capacitance, slope and start of a straight ramp")
    time = np.linspace(0, 20e-6, 20001)
    start, current, capacitance = 1e-6, 40e-9, 2.4e-12
    ramp = np.where(time < start, 0.2e-3, -0.3e-3 + current / capacitance * (time - start))
    figures = bench.ramp_figures(time, ramp, np.full(time.shape, current), np.full(time.shape, 0.25), start, 19e-6,
                                 lambda voltage: 1.01 * current + 0 * voltage)
    assert figures["c_node"] == pytest.approx(capacitance, rel=1e-4)
    assert figures["c_whole"] == pytest.approx(1.01 * capacitance, rel=1e-4)
    assert figures["slope"] == pytest.approx(current / capacitance, rel=1e-4)
    assert figures["v_start"] == pytest.approx(-0.3e-3, abs=2e-6)


def node_record(rise, fall, level=0.25, slope=16.5e3, residue=0.2e-3, vdd=1.2):
    late = 2 * bench.GAP_NS * 1e-9 + 0.5 * bench.EDGE_NS * 1e-9
    ramp = (level - residue) / slope
    time = np.arange(0, 70e-6, 2e-9)
    swap1 = 20e-6
    start_b1 = swap1 + late
    cross_b1 = start_b1 + ramp
    swap2 = cross_b1 + fall + 2e-9
    start_a2 = swap2 + late
    cross_a2 = start_a2 + ramp
    swap3 = cross_a2 + rise + 2e-9
    c1 = np.where((time > start_a2) & (time < swap3), residue + slope * (time - start_a2), residue)
    c2 = np.where((time > start_b1) & (time < swap2), residue + slope * (time - start_b1), residue)
    cmp = np.where((time > cross_b1 + fall) & (time < cross_a2 + rise), vdd, 0.0)
    current = np.full(time.shape, 40e-9)
    record = {"time": time, "c1": c1, "c2": c2, "r": np.full(time.shape, level), "cmp": cmp,
              "i(vic1)": current, "i(vic2)": current}
    return record, (swap1, swap2, swap3)


MIRROR_FIGURES = {"i_c1": 40e-9, "slope1": 0.0, "i_c2": 40e-9, "slope2": 0.0}


def test_node_figures_known_answer():
    print("delay, offset, capacitance and residue of a made-up node run")
    record, swaps = node_record(160e-9, 140e-9)
    figures = bench.node_figures(record, MIRROR_FIGURES, 1.2, swaps, third_ramp=False)
    assert figures["t_d"] == pytest.approx(150e-9, abs=2e-9)
    assert figures["v_os"] == pytest.approx(10e-9 * 16.5e3, rel=0.2)
    assert figures["c_code"] == pytest.approx(40e-9 / 16.5e3, rel=1e-3)
    assert figures["r_on"] == pytest.approx(0.2e-3 / 40e-9, rel=1e-6)
    record, swaps = node_record(140e-9, 160e-9)
    assert bench.node_figures(record, MIRROR_FIGURES, 1.2, swaps, third_ramp=False)["v_os"] < 0


def test_node_figures_without_a_decision_fails():
    print("a node run whose CMP never falls")
    record, swaps = node_record(160e-9, 140e-9)
    record["cmp"] = np.full(record["time"].shape, 1.2)
    with pytest.raises(bench.BenchError):
        bench.node_figures(record, MIRROR_FIGURES, 1.2, swaps, third_ramp=False)


def logic_record(release_b, release_a, vdd=1.2):
    time = np.arange(0, bench.LOGIC_STOP_US * 1e-6, 0.1e-9)
    fall = bench.LOGIC_FALL_US * 1e-6 + 20e-9
    rise = bench.LOGIC_RISE_US * 1e-6 + 20e-9

    def level(condition):
        return np.where(condition, vdd, 0.0)

    released = bench.LOGIC_BGOOD_US * 1e-6 + 5e-9
    phase_b = (time > fall) & (time < rise)
    return {
        "time": time,
        "cmp": level(~phase_b),
        "pa": level(~phase_b),
        "pb": level(phase_b),
        "ra": level((time < released) | ((time > fall) & (time < rise + release_a))),
        "rb": level(~((time > fall + release_b) & (time < rise))),
    }


def test_logic_figures_known_answer():
    print("release delays of made-up logic edges, both orders")
    figures = bench.logic_figures(logic_record(3e-9, 4e-9), 1.2)
    assert figures["release_b"] == pytest.approx(3e-9, abs=0.2e-9)
    assert figures["release_a"] == pytest.approx(4e-9, abs=0.2e-9)
    assert figures["t_release"] == pytest.approx(3.5e-9, abs=0.2e-9)
    figures = bench.logic_figures(logic_record(4e-9, 3e-9), 1.2)
    assert figures["release_b"] == pytest.approx(4e-9, abs=0.2e-9)


def test_logic_figures_wrong_phase_fails():
    print("logic that holds PB low in phase B")
    record = logic_record(3e-9, 4e-9)
    record["pb"] = np.zeros(record["time"].shape)
    with pytest.raises(bench.BenchError):
        bench.logic_figures(record, 1.2)


def test_logic_figures_early_release_fails():
    print("logic that releases C1 before BGOOD")
    record = logic_record(3e-9, 4e-9)
    record["ra"] = np.where(record["time"] < bench.LOGIC_FALL_US * 1e-6, 0.0, record["ra"])
    with pytest.raises(bench.BenchError):
        bench.logic_figures(record, 1.2)


# The model itself

def test_model_period_matches_its_equations(tmp_path):
    print("model period against the phase equations")
    values = {"r_base": 5e6, "r_seg0": 1e6, "r_seg1": 1e6, "r_seg2": 1e6, "c_base": 2.0e-12, "c_lsb": 10e-15,
              "i_r": 40e-9, "ratio": 1.0, "ic_slope": 0.0, "r_on": 5e3, "v_os": 2e-3, "t_d": 100e-9,
              "t_release": 2e-9, "tc_i_r": 0.0, "q_release": -2e-15}
    path = tmp_path / "kt_osc.params"
    bench.write_params(str(path), values)
    env = {"dir": str(tmp_path)}
    period = bench.run_model(env, 53, 27.0, 1.2, str(path))
    level = 40e-9 * 6e6
    capacitance = 2.0e-12 + 21 * 10e-15
    start = 40e-9 * 5e3 - 2e-15 / capacitance
    ramp = capacitance * (2 * level - 2 * start) / 40e-9
    assert period == pytest.approx(ramp + 2 * (100e-9 + 2e-9), rel=1e-6)


def test_model_rejects_a_garbled_parameter_file(tmp_path):
    print("model run with an unknown parameter")
    path = tmp_path / "kt_osc.params"
    path.write_text("r_bass = 5e6\n")
    with pytest.raises(bench.BenchError):
        bench.run_model({"dir": str(tmp_path)}, 53, 27.0, 1.2, str(path))


def test_transient_operating_point_fails():
    print("a run whose operating point fell back to a transient one")
    bench.check_operating_point("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "node")
    with pytest.raises(bench.BenchError):
        bench.check_operating_point("Warning: source stepping failed\nNote: Transient op started\n", "node")


def test_parse_bias_needs_every_node():
    print("bias nodesets from the mirror run")
    text = "".join(f"bias {node} 0.5\n" for node in bench.BIAS_NODES)
    assert bench.parse_bias(text)["xbias.ng"] == 0.5
    with pytest.raises(bench.BenchError):
        bench.parse_bias(text.replace("bias vbp 0.5\n", ""))
    with pytest.raises(bench.BenchError):
        bench.parse_bias(text.replace("bias vbp 0.5", "bias vbp x"))
