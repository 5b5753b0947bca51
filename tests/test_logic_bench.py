"""Tests of the logic command bench"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_bench as bench  # noqa: E402

OUTPUT = "bench: EN rises\nreset_unknowns = 2\nfailures = 7\n$finish called at 10 (1ps)\n"


def test_figures_are_read_by_name():
    print("figure: each count is read under its own name, in either order")
    assert bench.read_figure(OUTPUT, "failures") == 7
    assert bench.read_figure(OUTPUT, "reset_unknowns") == 2
    swapped = "failures = 2\nreset_unknowns = 7\n"
    assert bench.read_figure(swapped, "failures") == 2
    assert bench.read_figure(swapped, "reset_unknowns") == 7


@pytest.mark.parametrize("text", [
    "",
    "bench: EN rises\n",
    "failures = 0\nfailures = 0\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = none\n",
    "failures =\n",
    "FAIL main: failures = 0\n",
])
def test_missing_or_garbled_figures_fail(text):
    print(f"figure: reject {text!r}")
    with pytest.raises(bench.BenchError):
        bench.read_figure(text, "failures")


def test_compile_notes_pass_and_errors_fail():
    print("compile log: the kit's ifnone notes pass, an error or another sorry does not")
    note = "cells.v:42: sorry: ifnone with an edge-sensitive path is not supported.\n"
    assert bench.compile_errors(note * 3) == []
    assert len(bench.compile_errors(note + "tb.sv:3: error: Unknown module type: kt_osc\n")) == 1
    assert len(bench.compile_errors("tb.sv:9: sorry: constant selects are not supported\n")) == 1


def write(path, text):
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("body, count", [
    ('$display("failures = 0");', 0),
    ('$display("failures = 3");', 3),
])
def test_a_bench_runs_in_icarus(tmp_path, body, count):
    print(f"run: a testbench that prints {count} is read as {count}")
    source = write(tmp_path / "small_tb.sv", f"module small_tb; initial begin {body} $finish; end endmodule\n")
    entry = {"name": "small_tb", "figures": ["failures"], "sources": [source]}
    assert bench.run_bench(str(tmp_path), entry, []) == {"failures": count}


def test_a_bench_gives_each_of_its_figures(tmp_path):
    print("run: a testbench that prints two figures gives both, each under its own name")
    body = '$display("reset_unknowns = 2"); $display("failures = 5");'
    source = write(tmp_path / "small_tb.sv", f"module small_tb; initial begin {body} $finish; end endmodule\n")
    entry = {"name": "small_tb", "figures": ["reset_unknowns", "failures"], "sources": [source]}
    assert bench.run_bench(str(tmp_path), entry, []) == {"reset_unknowns": 2, "failures": 5}
    entry["figures"].append("watchdogs")
    with pytest.raises(bench.BenchError):
        bench.run_bench(str(tmp_path), entry, [])


def test_failures_add_over_testbenches():
    print("total: failures add over both testbenches in either order, other figures pass through")
    first = {"failures": 4}
    second = {"reset_unknowns": 1, "failures": 2}
    assert bench.total_figures([first, second]) == {"failures": 6, "reset_unknowns": 1}
    assert bench.total_figures([second, first]) == {"failures": 6, "reset_unknowns": 1}
    assert bench.total_figures([{"failures": 0}, {"reset_unknowns": 0, "failures": 0}]) == {
        "failures": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("body", [
    'initial begin $display("failures = 0"); $finish; end wire broken = ;',
    'initial begin $display("failures = 0"); end',
    'initial begin $fatal(1, "stop"); end',
    'initial begin $display("done"); $finish; end',
])
def test_a_broken_bench_fails(tmp_path, body):
    print(f"run: reject a testbench that does not compile, finish or print: {body}")
    source = write(tmp_path / "small_tb.sv", f"module small_tb; {body} endmodule\n")
    entry = {"name": "small_tb", "figures": ["failures"], "sources": [source]}
    with pytest.raises(bench.BenchError):
        bench.run_bench(str(tmp_path), entry, [])


def test_missing_folder_source_or_kit_fails(tmp_path, monkeypatch):
    print("environment: an unset work folder, a missing source or an unset PDK_ROOT fails")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    entry = {"name": "absent_tb", "figures": ["failures"], "sources": [str(tmp_path / "absent.sv")]}
    with pytest.raises(bench.BenchError):
        bench.run_bench(str(tmp_path), entry, [])
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(bench.BenchError):
        bench.cell_models()
