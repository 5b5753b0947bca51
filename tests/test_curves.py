"""Tests of the datasheet curve, plot and wake-record readers"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import curves  # noqa: E402
import plots  # noqa: E402
import wake_record  # noqa: E402
import model_temperature  # noqa: E402


def test_figures_are_read_and_other_lines_skipped():
    print("figures: name = number lines only")
    text = "kt_sim: osc ran with gear\nfreq_khz = 32.76\nperiod_us = 30.52\nnot = a number\n"
    assert curves.figures(text) == {"freq_khz": 32.76, "period_us": 30.52}
    assert wake_record.figures("reference_hz = 32768.5\n") == {"reference_hz": 32768.5}


def test_trim_law_is_relative_to_the_nominal_code(tmp_path):
    print("trim law: 128 frequencies, divided by the one at code 53")
    values = np.linspace(2.0, 1.0, 128)
    (tmp_path / "trim_law.txt").write_text(" ".join(f"{value:g}" for value in values) + "\n")
    law = curves.trim_law(str(tmp_path))
    assert law[53] == pytest.approx(1.0)
    assert law[0] == pytest.approx(2.0 / values[53], rel=1e-5)
    assert law[0] > law[127]


def test_short_or_missing_trim_law_fails(tmp_path):
    print("trim law: a short file or none fails")
    with pytest.raises(curves.CurveError):
        curves.trim_law(str(tmp_path))
    (tmp_path / "trim_law.txt").write_text("1 2 3\n")
    with pytest.raises(curves.CurveError):
        curves.trim_law(str(tmp_path))


def test_startup_periods_from_a_record(tmp_path):
    print("start-up: 30 us periods after an enable edge at 2 us")
    time = np.arange(0, 200e-6, 0.1e-6)
    clock = np.where((time > 10e-6) & (((time - 10e-6) % 30e-6) < 15e-6), 1.2, 0.0)
    enable = np.where(time > 2e-6, 1.2, 0.0)
    lines = [" time v(clk) i(vdd) v(en)"]
    lines += [f" {t:.6e} {c:.6e} {-2e-7:.6e} {e:.6e}" for t, c, e in zip(time, clock, enable)]
    (tmp_path / "startup_try1.dat").write_text("\n".join(lines) + "\n")
    times, spans = curves.startup_periods(str(tmp_path))
    assert spans == pytest.approx(np.full(len(spans), 30e-6), rel=1e-2)
    assert times[0] == pytest.approx(40e-6 - 2e-6, abs=0.2e-6)
    assert len(times) == len(spans)


def test_rows_split_temperature_and_supply_runs():
    print("rows: a 1.2 V run is a temperature point, a run at the corner's temperature a supply point")
    results = [
        (("osc", "ss_cold", 13, 0.0, 1.2), {"freq_khz": 32.0}, None),
        (("osc", "ss_cold", 13, 27.0, 1.2), {"freq_khz": 32.5}, None),
        (("osc", "ss_cold", 13, 0.0, 1.08), {"freq_khz": 31.9}, None),
        (("osc", "tt", 53, 27.0, 1.32), None, "signoff sim exited with 1"),
    ]
    rows = curves.rows(results)
    assert "temp,ss_cold,13,0,32" in rows
    assert "supply,ss_cold,13,1.2,32" in rows
    assert "temp,ss_cold,13,27,32.5" in rows
    assert not any(row.startswith("supply,ss_cold,13,1.2,32.5") for row in rows)
    assert "supply,ss_cold,13,1.08,31.9" in rows
    assert rows[-1].startswith("failed,tt,53,osc,")


def test_plot_reader_refuses_bad_files(tmp_path):
    print("plots: a missing file, wrong columns or a failed run stop the plot")
    with pytest.raises(plots.PlotError):
        plots.read(str(tmp_path / "none.csv"), ["kind"])
    path = tmp_path / "curves.csv"
    path.write_text("# generated\nkind,corner\ntemp,tt\n")
    with pytest.raises(plots.PlotError):
        plots.read(str(path), ["kind", "corner", "code"])
    path.write_text("# generated\nkind,corner\nfailed,tt\n")
    with pytest.raises(plots.PlotError):
        plots.read(str(path), ["kind", "corner"])
    path.write_text("# generated\nkind,corner\ntemp,tt\n")
    assert plots.read(str(path), ["kind", "corner"]) == [{"kind": "temp", "corner": "tt"}]


def test_cell_models_must_exist_and_compile_notes_are_judged(tmp_path, monkeypatch):
    print("cell models: a kit without them fails; only the skipped-path notes of Icarus pass")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(wake_record.WakeError):
        wake_record.cell_models()
    note = "cells.v:42: sorry: ifnone with an edge-sensitive path is not supported."
    assert wake_record.compile_problems(note + "\n\n") == []
    assert wake_record.compile_problems(note + "\ntb.sv:3: error: Unknown module type: kt_osc\n") == [
        "tb.sv:3: error: Unknown module type: kt_osc"]


def test_model_period_takes_the_last_two_periods():
    print("model temperature: the period is the mean of the last two whole periods; a short or unfinished run fails")
    text = "\n".join(f"kt_period_tb: rise {index} at {1000.0 * index * (30 if index < 5 else 31):.4f} ns"
                     for index in range(7)) + "\nkt_period_tb: done\n"
    assert model_temperature.model_period_us(text) == pytest.approx((6 * 31 - 4 * 30) / 2)
    with pytest.raises(model_temperature.TemperatureError):
        model_temperature.model_period_us(text.replace("kt_period_tb: done\n", ""))
    with pytest.raises(model_temperature.TemperatureError):
        model_temperature.model_period_us("kt_period_tb: rise 0 at 1.0 ns\nkt_period_tb: done\n")


def test_transistor_curves_read_the_temperature_rows(tmp_path):
    print("model temperature: temperature rows are read per corner, other kinds skipped, an empty file fails")
    path = tmp_path / "curves.csv"
    path.write_text("# generated\nkind,corner,code,x,value\ntemp,tt,53,27,32.75\ntemp,tt,53,70,32.80\n"
                    "supply,tt,53,1.2,32.75\n")
    assert model_temperature.transistor_curves(str(path)) == {"tt": {27.0: 32.75, 70.0: 32.80}}
    path.write_text("kind,corner,code,x,value\nsupply,tt,53,1.2,32.75\n")
    with pytest.raises(model_temperature.TemperatureError):
        model_temperature.transistor_curves(str(path))
    with pytest.raises(model_temperature.TemperatureError):
        model_temperature.transistor_curves(str(tmp_path / "none.csv"))
