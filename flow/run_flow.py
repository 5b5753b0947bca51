#!/usr/bin/env python3
# Stock OpenROAD flow on kt_ctrl

import os
import re
import shutil
import subprocess
import sys

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW_DIR)
PLATFORM = "ihp-sg13g2"
DESIGN = "kt_ctrl"
CORES = "2"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Instances that must reach the routed design on these masters.
KEPT_CELLS = {
    "u_pa_delay": "sg13g2_dlygate4sd3_1",
    "u_pb_delay": "sg13g2_dlygate4sd3_1",
}

NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def progress(message):
    print(f"run_flow: {message}", file=sys.stderr, flush=True)


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def last_match(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise FlowError(f"no line with {what}")
    return matches[-1]


def route_drc_count(report, log):
    """Count the violations in the router's DRC report and check the log agrees."""
    from_report = len(re.findall(r"^\s*violation type", report, re.MULTILINE))
    from_log = int(last_match(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log,
                              "the router's violation count"))
    if from_report != from_log:
        raise FlowError(f"DRC report lists {from_report} violations, the router log {from_log}")
    return from_report


def antenna_count(text):
    nets = int(last_match(r"\[INFO ANT-0002\] Found (\d+) net violations", text, "antenna net violations"))
    pins = int(last_match(r"\[INFO ANT-0001\] Found (\d+) pin violations", text, "antenna pin violations"))
    return nets, pins


def worst_slack(text, path_delay):
    """Read 'worst slack max|min VALUE' from report_worst_slack."""
    found = re.findall(rf"^worst slack {path_delay} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one worst {path_delay} slack, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError as error:
        raise FlowError(f"worst {path_delay} slack is not a number: {found[0]}") from error
    if abs(value) > 1e6:
        raise FlowError(f"worst {path_delay} slack {value} means no path was timed")
    return value


def electrical_count(text):
    """Sum the slew, capacitance and fanout violators printed by the corner script."""
    line = last_match(rf"^kt_electrical slew (\d+) capacitance (\d+) fanout (\d+)\s*$", text,
                      "electrical violator counts")
    return sum(int(value) for value in line)


def kept_masters(text):
    return dict(re.findall(r"^kt_cell (\S+) (\S+)\s*$", text, re.MULTILINE))


def check_kept(masters):
    for name, master in KEPT_CELLS.items():
        if masters.get(name) != master:
            raise FlowError(f"{name} is {masters.get(name, 'missing')} in the routed design, not {master}")


def run(command, log_path, environment=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit {result.returncode}, see {log_path}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # start from an empty work folder
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    work = os.path.join(os.path.abspath(base), "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # run the stock flow
    progress(f"stock flow on {DESIGN}, work folder {work}")
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR}/config.mk", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}"], os.path.join(work, "flow.log"))

    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")

    # read routing violations
    route_drc = route_drc_count(read(os.path.join(reports, "5_route_drc.rpt")),
                                read(os.path.join(logs, "5_2_route.log")))
    progress(f"routing DRC violations: {route_drc}")

    # time each corner alone on the final design
    figures = {}
    antenna = None
    electrical = 0
    for corner, liberty in CORNERS.items():
        progress(f"OpenSTA at the {corner} corner")
        environment = dict(os.environ,
                           KT_LIB=os.path.join(flow_home, "platforms", PLATFORM, "lib", liberty),
                           KT_ODB=read_path(results, "6_final.odb"),
                           KT_SPEF=read_path(results, "6_final.spef"),
                           KT_SDC=os.path.join(FLOW_DIR, "kt_ctrl.sdc"))
        log_path = os.path.join(work, f"sta_{corner}.log")
        run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW_DIR, "sta_corner.tcl")],
            log_path, environment)
        text = read(log_path)
        figures[f"setup_slack_{corner}_ns"] = worst_slack(text, "max")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(text, "min")
        electrical += electrical_count(text)
        antenna = antenna_count(text)
        check_kept(kept_masters(text))

    # print the figures
    violations = route_drc + sum(antenna) + electrical
    print(f"route_drc = {route_drc}")
    print(f"antenna_nets = {antenna[0]}")
    print(f"antenna_pins = {antenna[1]}")
    print(f"electrical = {electrical}")
    print(f"violations = {violations}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def read_path(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise FlowError(f"missing flow result {path}")
    return path


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: error: {error}", file=sys.stderr)
        sys.exit(1)
