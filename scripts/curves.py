#!/usr/bin/env python3
"""Datasheet curves from the sign-off benches"""

import concurrent.futures
import glob
import os
import re
import subprocess
import sys

import numpy as np

import kt_measure

CONFIG = "signoff/koho_tick.toml"
OUTPUT = "doc/curves.csv"
WORKERS = int(os.environ.get("CURVES_WORKERS", "6"))

# figure that each bench must have printed, whatever its exit status
NEEDED = {"osc": "freq_khz", "startup": "periods"}

# read the run folders of an earlier run instead of simulating again
FROM_RUNS = "--from-runs" in sys.argv[1:]

# Trimmed codes at 27 C and 1.2 V, from the trim search of the results run
TRIMMED = {"tt": 53, "ss_cold": 13, "ff_hot": 98}
CORNER_TEMP = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 70.0}
TEMPS = (0.0, 14.0, 27.0, 42.0, 56.0, 70.0)
SUPPLIES = (1.08, 1.14, 1.2, 1.26, 1.32)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class CurveError(Exception):
    pass


def progress(message):
    print(f"curves: {message}", file=sys.stderr, flush=True)


def cases():
    """Bench, corner, code, temperature and supply of every run, without repeats."""
    found = []
    for corner, code in TRIMMED.items():
        for temp in TEMPS:
            found.append(("osc", corner, code, temp, 1.2))
        for vdd in SUPPLIES:
            found.append(("osc", corner, code, CORNER_TEMP[corner], vdd))
        found.append(("trimdac", corner, None, None, None))
    found.append(("startup", "tt", TRIMMED["tt"], None, None))
    return list(dict.fromkeys(found))


def case_name(case):
    bench, corner, code, temp, vdd = case
    name = f"{bench}_{corner}"
    if temp is not None:
        name += f"_t{temp:g}_v{vdd:g}"
    return name


def command(case, out):
    bench, corner, code, temp, vdd = case
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out]
    if code is not None:
        words += ["--at", f"code={code}"]
    if temp is not None:
        words += ["--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}"]
    return words


def figures(text):
    """The name = number lines of a command or deck log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_folder(out, bench):
    folders = glob.glob(os.path.join(out, "spec", bench, "*"))
    if len(folders) != 1:
        raise CurveError(f"{len(folders)} run folders of {bench} in {out}, one is needed")
    return folders[0]


def log_text(folder):
    for name in ("command.log", "run.log", "deck.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            with open(path) as handle:
                return handle.read()
    logs = glob.glob(os.path.join(folder, "*.log"))
    if len(logs) != 1:
        raise CurveError(f"no single log in {folder}")
    with open(logs[0]) as handle:
        return handle.read()


def trim_law(folder):
    """Frequency of every code by the RC law, relative to the nominal code."""
    path = os.path.join(folder, "trim_law.txt")
    if not os.path.exists(path):
        raise CurveError(f"no trim law in {folder}")
    with open(path) as handle:
        values = np.array([float(word) for word in handle.read().split()])
    if len(values) != 128 or not np.all(values > 0):
        raise CurveError(f"{path} holds {len(values)} values, 128 positive ones are needed")
    return values / values[53]


def startup_periods(folder):
    """CLK periods from the start-up record, with the time of each rising edge after enable."""
    records = sorted(glob.glob(os.path.join(folder, "startup_try*.dat")))
    if not records:
        raise CurveError(f"no start-up record in {folder}")
    data = kt_measure.read_record(records[-1])
    time = kt_measure.column(data, "time")
    rises, _ = kt_measure.clock_edges(time, kt_measure.column(data, "clk"))
    enable = kt_measure.column(data, "en")
    edge = kt_measure.crossings(time, enable, 0.5 * (enable.min() + enable.max()), True)[0]
    return rises[1:] - edge, np.diff(rises)


def run_case(case):
    name = case_name(case)
    out = os.path.join("build", "curves", name)
    if FROM_RUNS:
        progress(f"{name} read from {out}")
    else:
        progress(f"{name} started")
        result = subprocess.run(command(case, out), capture_output=True, text=True)
        # A row judged away from its own condition (the typical current at 70 C,
        # say) makes signoff sim exit 1; the bench's figures still stand.
        if result.returncode != 0:
            progress(f"{name}: signoff sim exited with {result.returncode}, a row missed at this condition")
    try:
        folder = run_folder(out, case[0])
        values = figures(log_text(folder))
        if case[0] in NEEDED and NEEDED[case[0]] not in values:
            raise CurveError(f"the {case[0]} bench printed no {NEEDED[case[0]]}")
        if case[0] == "trimdac":
            values["law"] = trim_law(folder)
        if case[0] == "startup":
            values["edges"] = startup_periods(folder)
    except (CurveError, kt_measure.MeasureError) as error:
        progress(f"{name} failed: {error}")
        return case, None, str(error)
    progress(f"{name} done")
    return case, values, None


def rows(results):
    """CSV rows: kind, corner, code, x and the value at x."""
    lines = []
    for (bench, corner, code, temp, vdd), values, failure in results:
        if failure:
            lines.append(f"failed,{corner},{code},{bench},{failure.replace(',', ';')}")
            continue
        if bench == "osc":
            if vdd == 1.2:
                lines.append(f"temp,{corner},{code},{temp:g},{values['freq_khz']:.6g}")
            if temp == CORNER_TEMP[corner]:
                lines.append(f"supply,{corner},{code},{vdd:g},{values['freq_khz']:.6g}")
        elif bench == "trimdac":
            for index, value in enumerate(values["law"]):
                lines.append(f"trim,{corner},{index},{index},{value:.6g}")
        elif bench == "startup":
            times, spans = values["edges"]
            for time, span in zip(times, spans):
                lines.append(f"startup,{corner},{code},{time * 1e6:.6g},{span * 1e6:.6g}")
    return lines


def main():
    runs = cases()
    progress(f"{len(runs)} runs on {WORKERS} workers")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run_case, runs))
    with open(OUTPUT, "w") as handle:
        handle.write("# generated by scripts/curves.py (make curves) from signoff sim runs; not edited by hand\n")
        handle.write("kind,corner,code,x,value\n")
        handle.write("\n".join(rows(results)) + "\n")
    failed = [case_name(case) for case, _, failure in results if failure]
    progress(f"wrote {OUTPUT}, {len(failed)} runs failed" + (": " + ", ".join(failed) if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    os.chdir(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    sys.path.insert(0, "scripts")
    sys.exit(main())
