# Bias bench measurement tests

import importlib.util
import math
import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("bias_bench", os.path.join(ROOT, "scripts", "bias_bench.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TAU = 20e-6
START = 5e-6
FINAL = 40e-9


def charging(tau=TAU, final=FINAL, start=START, stop=300e-6, count=30001):
    time = np.linspace(0, stop, count)
    current = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, current


def table(names, rows):
    header = " ".join(names)
    body = "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows)
    return header + "\n" + body + "\n"


# Table parsing

def test_parse_table_reads_columns():
    print("parse a two-column table")
    names, data = bench.parse_table(table(["time", "i(vir)"], [[0, 1e-9], [1e-6, 2e-9]]))
    assert names == ["time", "i(vir)"]
    assert bench.column(names, data, "i(vir)")[1] == pytest.approx(2e-9)


def test_parse_table_reads_complex_columns():
    print("parse a complex column")
    names, data = bench.parse_table(table(["frequency", "v(vbp)", "v(vbp)"], [[1, 0.5, -0.25]]))
    assert bench.complex_column(names, data, "v(vbp)")[0] == pytest.approx(0.5 - 0.25j)


@pytest.mark.parametrize("text", [
    "",
    "time i(vir)\n",
    "time i(vir)\n0 1e-9 5\n",
    "time i(vir)\n0 abc\n",
    "time i(vir)\n0 nan\n",
])
def test_parse_table_rejects_garbled_input(text):
    print(f"reject {text!r}")
    with pytest.raises(bench.BenchError):
        bench.parse_table(text)


def test_missing_column_fails():
    names, data = bench.parse_table(table(["time", "i(vdd)"], [[0, 1.0], [1, 1.0]]))
    with pytest.raises(bench.BenchError):
        bench.column(names, data, "i(vir)")
    with pytest.raises(bench.BenchError):
        bench.complex_column(names, data, "i(vdd)")


# Final value and 95% crossing

def test_final_value_of_settled_current():
    time, current = charging()
    assert bench.final_value(time, current) == pytest.approx(FINAL, rel=1e-6)


def test_final_value_rejects_drift_and_wrong_sign():
    time, current = charging(tau=300e-6)
    with pytest.raises(bench.BenchError):
        bench.final_value(time, current)
    time, current = charging()
    with pytest.raises(bench.BenchError):
        bench.final_value(time, -current)


def test_settle_time_known_answer():
    print("exponential charge, tau 20 us: 95% after tau * ln 20")
    time, current = charging()
    settle = bench.settle_time(time, current, FINAL, START)
    assert settle == pytest.approx(TAU * math.log(20), rel=1e-3)


def test_settle_time_scales_with_tau():
    time, current = charging(tau=2 * TAU)
    settle = bench.settle_time(time, current, FINAL, START)
    assert settle == pytest.approx(2 * TAU * math.log(20), rel=1e-3)


def test_settle_time_counts_from_the_start_edge():
    time, current = charging()
    settle = bench.settle_time(time, current, FINAL, 0.0)
    assert settle == pytest.approx(START + TAU * math.log(20), rel=1e-3)


def test_settle_time_takes_the_last_crossing():
    print("overshoot then a dip below 95%: the dip's end counts")
    time = np.linspace(0, 100e-6, 10001)
    current = np.full_like(time, FINAL)
    current[time < 10e-6] = 0.0
    current[(time >= 10e-6) & (time < 20e-6)] = 1.5 * FINAL
    current[(time >= 20e-6) & (time < 30e-6)] = 0.8 * FINAL
    settle = bench.settle_time(time, current, FINAL, 0.0)
    assert settle == pytest.approx(30e-6, abs=0.02e-6)


def test_settle_time_rejects_inverted_or_unsettled_current():
    time, current = charging()
    with pytest.raises(bench.BenchError):
        bench.settle_time(time, FINAL - current + FINAL, FINAL, START)
    with pytest.raises(bench.BenchError):
        bench.settle_time(time, current * 0.5, FINAL, START)


def test_bin_average_known_answer():
    print("ramp averaged over 0.1 us bins, and a 10 ps spike washed out")
    time = np.linspace(0, 1e-6, 1001)
    edges, mean = bench.bin_average(time, time * 1e3)
    assert edges[0] == pytest.approx(0.05e-6)
    assert mean[0] == pytest.approx(0.05e-3, rel=1e-6)
    assert mean[-1] == pytest.approx(0.95e-3, rel=1e-6)
    spike_time = np.array([0, 0.5e-6, 0.5e-6 + 5e-12, 0.5e-6 + 10e-12, 1e-6])
    spike = np.array([40e-9, 40e-9, 1e-6, 40e-9, 40e-9])
    _, mean = bench.bin_average(spike_time, spike)
    assert np.max(mean) == pytest.approx(40e-9, rel=0.01)


def test_bin_average_rejects_bad_time_axis():
    with pytest.raises(bench.BenchError):
        bench.bin_average(np.array([0.0, 2e-6, 1e-6]), np.ones(3))
    with pytest.raises(bench.BenchError):
        bench.bin_average(np.array([0.0, 0.1e-6]), np.ones(2))


def test_overshoot():
    time = np.linspace(0, 10, 11)
    current = np.array([0, 0, 1.2, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert bench.overshoot(time, current, 1.0, 0.0) == pytest.approx(0.2)
    assert bench.overshoot(time, np.minimum(current, 1.0), 1.0, 0.0) == 0.0


def test_worst_in_both_orders():
    print("worse of enable and ramp, both orders")
    assert bench.worst(40e-6, 90e-6) == 90e-6
    assert bench.worst(90e-6, 40e-6) == 90e-6


# Return ratio and dB

def probe_data(loop, z_input, z_output):
    """Probe readings for a loop of gain -loop, input impedance z_input, output impedance z_output."""
    t_voltage = loop + z_output / z_input
    t_current = (1 + loop) * z_input / z_output
    v_x = np.ones_like(t_voltage)
    v_y = -t_voltage * v_x
    i_probe = t_current / (1 + t_current)
    return v_x, v_y, i_probe


def test_return_ratio_known_answer():
    print("loaded loop: T = T' Zx / (Zx + Zy)")
    frequency = np.logspace(0, 9, 91)
    z_input = 1 / (2j * np.pi * frequency * 1e-12)
    z_output = np.full_like(z_input, 1e6)
    ratio = bench.return_ratio(*probe_data(-0.33, z_input, z_output))
    expected = -0.33 * z_input / (z_input + z_output)
    assert np.allclose(ratio, expected, rtol=1e-9)


def test_return_ratio_keeps_sign_and_scale():
    v_x, v_y, i_probe = probe_data(np.array([-0.33]), np.array([1e9]), np.array([1e6]))
    ratio = bench.return_ratio(v_x, v_y, i_probe)
    assert ratio.real[0] == pytest.approx(-0.33 * 1e9 / (1e9 + 1e6), rel=1e-9)
    doubled = bench.return_ratio(*probe_data(np.array([-0.66]), np.array([1e9]), np.array([1e6])))
    assert abs(doubled[0]) == pytest.approx(2 * abs(ratio[0]), rel=1e-3)
    swapped = bench.return_ratio(v_x, v_y, -i_probe)
    assert abs(swapped[0] - ratio[0]) > 0.1


def test_peak_db_known_answer():
    assert bench.peak_db(np.array([0.1, 0.5j, -0.2])) == pytest.approx(-6.0206, abs=1e-3)
    assert bench.peak_db(np.array([0.25, 0.1])) == pytest.approx(-12.0412, abs=1e-3)
    assert bench.peak_db(np.array([2.0])) == pytest.approx(6.0206, abs=1e-3)


def test_peak_db_rejects_empty_or_nan():
    with pytest.raises(bench.BenchError):
        bench.peak_db(np.array([]))
    with pytest.raises(bench.BenchError):
        bench.peak_db(np.array([0.1, np.nan]))


# Loop break in the netlist copy

SUBCKT = """.subckt kt_bias VDD VSS EN VBP IREF BGOOD
XMP1 NG VBP VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ; unit
XMP2 VBP VBP VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ; unit
.ends kt_bias"""


def test_break_loop_moves_the_gate():
    print("break the loop at the gate of XMP1")
    text = bench.break_loop(bench.extract_subckt("* cells\n" + SUBCKT + "\n", "kt_bias"))
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "kt_bias_loop", "VDD", "VSS", "EN", "VBP", "IREF", "BGOOD", "PROBE"]
    assert lines[1].split()[:3] == ["XMP1", "NG", "PROBE"]
    assert lines[2].split()[:3] == ["XMP2", "VBP", "VBP"]


def test_break_loop_fails_without_the_net_or_device():
    with pytest.raises(bench.BenchError):
        bench.break_loop(SUBCKT.replace("XMP1 NG VBP", "XMP1 NG VBQ"))
    with pytest.raises(bench.BenchError):
        bench.break_loop(SUBCKT.replace("XMP1", "XMP9"))
    with pytest.raises(bench.BenchError):
        bench.extract_subckt(SUBCKT, "kt_mirrors")


# Whole script against missing or garbled simulator output

@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SUBCKT + "\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return tmp_path


def fake_ngspice(writer):
    def run(command, cwd, stdout, stderr):
        writer(cwd, command[-1])
        return subprocess.CompletedProcess(command, 0)
    return run


def test_script_fails_on_missing_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() != 0
    assert "start_us" not in capsys.readouterr().out


def test_script_fails_when_ngspice_fails(signoff_environment, monkeypatch, capsys):
    monkeypatch.setattr(bench.subprocess, "run", lambda command, cwd, stdout, stderr: subprocess.CompletedProcess(command, 1))
    assert bench.main() != 0
    assert "start_us" not in capsys.readouterr().out


def test_script_fails_when_output_is_missing(signoff_environment, monkeypatch, capsys):
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice(lambda directory, deck: None))
    assert bench.main() != 0
    assert "start_us" not in capsys.readouterr().out


def test_script_fails_on_garbled_output(signoff_environment, monkeypatch, capsys):
    def garbled(directory, deck):
        name = deck.replace(".sp", ".dat")
        with open(os.path.join(directory, name), "w") as handle:
            handle.write("time i(vir) i(vdd_bias) i(vref_meter)\n0 1e-9 ERROR\n")
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice(garbled))
    assert bench.main() != 0
    assert "start_us" not in capsys.readouterr().out


def test_script_prints_figures_from_good_output(signoff_environment, monkeypatch, capsys):
    print("synthetic runs: 95% of 40 nA after tau * ln 20, loop at -0.33")
    time, current = charging()

    def good(directory, deck):
        if deck.startswith("start_"):
            rows = np.column_stack([time, current, -np.full_like(time, 25e-9), np.full_like(time, 10e-9)])
            text = table(["time", "i(vir)", "i(vdd_bias)", "i(vref_meter)"], rows)
            with open(os.path.join(directory, deck.replace(".sp", ".dat")), "w") as handle:
                handle.write(text)
        else:
            frequency = np.logspace(0, 6, 7)
            v_x, v_y, i_probe = probe_data(np.full(7, -0.33), np.full(7, 1e12), np.full(7, 1e6))
            voltage = np.column_stack([frequency, v_x.real, v_x.imag, v_y.real, v_y.imag])
            current_rows = np.column_stack([frequency, i_probe.real, i_probe.imag])
            with open(os.path.join(directory, "loop_voltage.dat"), "w") as handle:
                handle.write(table(["frequency", "v(probe)", "v(probe)", "v(vbp)", "v(vbp)"], voltage))
            with open(os.path.join(directory, "loop_current.dat"), "w") as handle:
                handle.write(table(["frequency", "i(vprobe)", "i(vprobe)"], current_rows))

    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice(good))
    assert bench.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["start_us"]) == pytest.approx(TAU * math.log(20) * 1e6 + START * 1e6, rel=1e-3)
    assert float(figures["loop_gain_db"]) == pytest.approx(20 * math.log10(0.33), abs=0.01)
    assert float(figures["ibias_na"]) == pytest.approx(25.0, rel=1e-3)
