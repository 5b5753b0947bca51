#!/usr/bin/env python3
"""Logic command bench in Icarus Verilog"""

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
ICARUS_VERSION = "13."

# Icarus reads the kit's specify blocks and skips what it cannot model; these
# notes name no error, so they are dropped before the log is judged.
SKIPPED = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported")
ERROR = re.compile(r"(?i)\berror\b|\bfatal\b|syntax|unable|not found|unknown module|sorry")

# failures is the sum over both testbenches
BENCHES = (
    {"name": "kt_ctrl_tb", "figures": ["failures"],
     "sources": ["tb/kt_ctrl_tb.sv", "model/koho_tick.sv", "model/kt_osc.sv", "rtl/kt_ctrl.sv"]},
    {"name": "kt_ctrl_reset_tb", "figures": ["reset_unknowns", "failures"],
     "sources": ["tb/kt_ctrl_reset_tb.sv", "rtl/kt_ctrl.sv"]},
)


class BenchError(Exception):
    pass


def cell_models():
    """Verilog models of the kit's standard cells and their primitives."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    paths = [os.path.join(folder, name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    for path in paths:
        if not os.path.exists(path):
            raise BenchError(f"no cell model {path}")
    return paths


def check_icarus():
    """The Icarus on PATH must be version 13."""
    try:
        status = subprocess.run(["iverilog", "-V"], capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not on PATH")
    match = re.search(r"Icarus Verilog version (\S+)", status.stdout + status.stderr)
    if not match or not match.group(1).startswith(ICARUS_VERSION):
        raise BenchError(f"iverilog on PATH is not Icarus {ICARUS_VERSION}x: {match.group(1) if match else 'no version'}")


def compile_errors(log):
    """Lines of a compile log that name a problem, the known notes left out."""
    return [line for line in log.splitlines() if ERROR.search(line) and not SKIPPED.search(line)]


def read_figure(output, figure):
    """The one integer that a testbench printed as 'figure = N'."""
    values = re.findall(rf"(?m)^{re.escape(figure)}\s*=\s*(\S*)\s*$", output)
    if len(values) != 1:
        raise BenchError(f"the testbench printed {len(values)} lines '{figure} = N', one is needed")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{figure} is not a count: {values[0]!r}")
    return int(values[0])


def run_bench(folder, bench, models):
    """Compile and run one testbench in the folder; return its figures by name."""
    name = bench["name"]
    sources = [os.path.join(ROOT, path) for path in bench["sources"]]
    for path in sources:
        if not os.path.exists(path):
            raise BenchError(f"no source {path}")
    program = os.path.join(folder, f"{name}.vvp")

    # compile
    print(f"logic_bench: compiling {name}", flush=True)
    status = subprocess.run(["iverilog", "-g2012", "-o", program, *sources, *models],
                            cwd=folder, capture_output=True, text=True)
    log = status.stdout + status.stderr
    with open(os.path.join(folder, f"{name}.compile.log"), "w") as handle:
        handle.write(log)
    problems = compile_errors(log)
    if status.returncode != 0 or problems or not os.path.exists(program):
        raise BenchError(f"{name} did not compile: {problems[0] if problems else log.strip()[-300:]}")

    # run
    print(f"logic_bench: running {name}", flush=True)
    status = subprocess.run(["vvp", "-n", program], cwd=folder, capture_output=True, text=True)
    output = status.stdout + status.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if status.returncode != 0:
        raise BenchError(f"{name} stopped with status {status.returncode}, see {name}.log")
    if not re.search(r"\$finish called", output):
        raise BenchError(f"{name} ended without reaching \\$finish, see {name}.log")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"logic_bench: {name}: {line}", flush=True)
    figures = {figure: read_figure(output, figure) for figure in bench["figures"]}
    for figure, value in figures.items():
        print(f"logic_bench: {name}: {figure} {value}", flush=True)
    return figures


def total_figures(results):
    """Sum each figure over the testbenches that print it."""
    totals = {}
    for figures in results:
        for figure, value in figures.items():
            totals[figure] = totals.get(figure, 0) + value
    return totals


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder or not os.path.isdir(folder):
            raise BenchError(f"SIGNOFF_DIR is not a folder: {folder!r}")
        check_icarus()
        models = cell_models()
        figures = total_figures([run_bench(folder, bench, models) for bench in BENCHES])
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
