#!/usr/bin/env python3
"""Hour-long wake-up error records of the real-number model"""

import concurrent.futures
import csv
import glob
import os
import re
import subprocess
import sys

from curves import figures

CONFIG = "signoff/koho_tick.toml"
WORK = "build/wake"
CSV_OUTPUT = "doc/wake_error.csv"
TABLE_OUTPUT = "doc/wake_error.md"
WORKERS = int(os.environ.get("WAKE_WORKERS", "6"))
PROFILES = ("ramp", "day")

# Trimmed codes at 27 C and 1.2 V, from the trim search of the results run
TRIMMED = {"tt": 53, "ss_cold": 13, "ff_hot": 98}

SOURCES = ["tb/kt_wake_tb.sv", "model/kt_osc.sv", "model/koho_tick.sv", "rtl/kt_ctrl.sv"]
# Icarus skips the kit's edge-sensitive ifnone paths and says so; nothing else may appear.
SKIPPED = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported")
COLUMNS = ["profile", "time_s", "temp_c", "error_ppm", "error_ms", "drift_ppm", "drift_ms"]


class WakeError(Exception):
    pass


def progress(message):
    print(f"wake_record: {message}", file=sys.stderr, flush=True)


def corner_parameters(corner):
    """Run the model bench at the corner and trimmed code; return its parameter file and figures."""
    out = os.path.join(WORK, f"model_{corner}")
    words = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--at", f"code={TRIMMED[corner]}", "--out", out]
    progress(f"model bench at {corner}, code {TRIMMED[corner]}")
    result = subprocess.run(words, capture_output=True, text=True)
    if result.returncode != 0:
        raise WakeError(f"the model bench at {corner} exited with {result.returncode}")
    folders = glob.glob(os.path.join(out, "spec", "model", "*"))
    if len(folders) != 1:
        raise WakeError(f"{len(folders)} model run folders at {corner}, one is needed")
    with open(os.path.join(folders[0], "command.log")) as handle:
        values = figures(handle.read())
    params = os.path.join(folders[0], "kt_osc.params")
    if not os.path.exists(params):
        raise WakeError(f"the model bench at {corner} wrote no {params}")
    for name in ("period_us", "transistor_period_us", "period_err_pct"):
        if name not in values:
            raise WakeError(f"the model bench at {corner} printed no {name}")
    return os.path.abspath(params), values


def cell_models():
    """The kit's Verilog models of its standard cells and their primitives."""
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    paths = [os.path.join(library, name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    missing = [path for path in paths if not os.path.exists(path)]
    if missing:
        raise WakeError(f"no cell model {missing[0]}")
    return paths


def compile_problems(log):
    """Lines of an Icarus log that name a problem, without its notes on skipped specify paths."""
    return [line for line in log.splitlines() if line.strip() and not SKIPPED.search(line)]


def compile_bench(top="kt_wake_tb", sources=SOURCES, work=WORK):
    binary = os.path.join(work, f"{top}.vvp")
    words = ["iverilog", "-g2012", "-o", binary, "-s", top] + sources + cell_models()
    result = subprocess.run(words, capture_output=True, text=True)
    problems = compile_problems(result.stdout + result.stderr)
    if result.returncode != 0 or problems or not os.path.exists(binary):
        raise WakeError("iverilog failed: " + (problems[0] if problems else f"exit {result.returncode}"))
    return binary


def record(job):
    binary, corner, profile, params = job
    name = f"{corner}_{profile}"
    output = os.path.abspath(os.path.join(WORK, f"{name}.csv"))
    progress(f"{name} started")
    words = ["vvp", "-n", binary, f"+params={params}", f"+code={TRIMMED[corner]}", f"+profile={profile}",
             f"+out={output}"]
    result = subprocess.run(words, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(WORK, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "FATAL" in log or "reference_hz" not in log:
        progress(f"{name} failed")
        return job, None, f"vvp exited with {result.returncode}"
    with open(output) as handle:
        rows = list(csv.reader(handle))
    if len(rows) != 360 or any(len(row) != len(COLUMNS) for row in rows):
        progress(f"{name} failed")
        return job, None, f"{len(rows)} rows in {output}, 360 are needed"
    progress(f"{name} done")
    return job, (rows, figures(log.replace("kt_wake_tb: ", ""))), None


def main():
    os.makedirs(WORK, exist_ok=True)
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            corners = dict(zip(TRIMMED, pool.map(corner_parameters, TRIMMED)))
        binary = compile_bench()
    except (WakeError, OSError) as error:
        progress(str(error))
        return 1

    jobs = [(binary, corner, profile, corners[corner][0]) for corner in TRIMMED for profile in PROFILES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(record, jobs))

    with open(CSV_OUTPUT, "w") as handle:
        handle.write("# generated by scripts/wake_record.py (make wake-record) from the model; not edited by hand\n")
        handle.write(",".join(["profile", "corner"] + COLUMNS[1:]) + "\n")
        for (_, corner, profile, _), outcome, failure in results:
            if failure:
                continue
            for row in outcome[0]:
                handle.write(",".join([row[0], corner] + row[1:]) + "\n")

    lines = [
        "# Wake-up error records",
        "",
        "This file is generated by scripts/wake_record.py (`make wake-record`) and is not edited by hand.",
        "",
        "Every figure here comes from the real-number model (model/kt_osc.sv with rtl/kt_ctrl.sv), run in Icarus for one",
        "hour of simulated time, with the parameters that the model bench measured at each corner and the trimmed code",
        "of that corner. The error counts CLK periods against 32.768 kHz, and the drift against the model's own",
        "frequency at 27 C at the same code.",
        "",
        "| corner | code | model period err at the corner (%) | profile | error (ppm) | error (ms) | drift (ppm) | drift (ms) | run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for (_, corner, profile, _), outcome, failure in results:
        model_err = corners[corner][1]["period_err_pct"]
        if failure:
            lines.append(f"| {corner} | {TRIMMED[corner]} | {model_err:.3f} | {profile} | - | - | - | - | failed: {failure} |")
            continue
        last = outcome[0][-1]
        lines.append(f"| {corner} | {TRIMMED[corner]} | {model_err:.3f} | {profile} | {float(last[3]):.1f} | "
                     f"{float(last[4]):.2f} | {float(last[5]):.1f} | {float(last[6]):.2f} | ran |")
    with open(TABLE_OUTPUT, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    failed = [f"{corner}_{profile}" for (_, corner, profile, _), _, failure in results if failure]
    progress(f"wrote {CSV_OUTPUT} and {TABLE_OUTPUT}, {len(failed)} records failed")
    return 1 if failed else 0


if __name__ == "__main__":
    os.chdir(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    sys.exit(main())
