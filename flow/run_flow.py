#!/usr/bin/env python3
# Stock OpenROAD flow on kt_ctrl

import json
import os
import re
import shutil
import subprocess
import sys

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW_DIR)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import netlist_spice  # noqa: E402
PLATFORM = "ihp-sg13g2"
DESIGN = "kt_ctrl"
CORES = "2"

# Liberty corners, each with a bound in ns on the CMP edge of the analog
# corners at its process and supply. The dead-time bench gives edges of up to
# 15 ns at tt and ss_cold and a falling edge of 28 ns at ff_hot.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 20),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 31),
}

# The netlist that make rtl writes beside build/rtl/kt_ctrl.sp, which the
# transistor benches simulate. The flow places build/rtl/kt_ctrl.v from the
# same Yosys run.
SOURCE = os.path.join(ROOT, "rtl", "kt_ctrl.sv")
SYNTHESISED = os.path.join(ROOT, "build", "rtl", "kt_ctrl.json")
PLACED = os.path.join(ROOT, "build", "rtl", "kt_ctrl.v")

# Cells that the flow may add beside the synthesised ones, and why. None of
# them holds logic. The platform has no tap or end-cap cell, and the decap
# cells are left out of FILL_CELLS.
ADDED_CELLS = {
    "sg13g2_fill_1": "row filler, no transistors",
    "sg13g2_fill_2": "row filler, no transistors",
    "sg13g2_antennanp": "antenna diode that the router may hang on a net, a load without logic",
}

ELECTRICAL_SECTIONS = {"max slew": "slew", "max capacitance": "capacitance", "max fanout": "fanout"}
PULSE = re.compile(r"^(\S+) \((?:high|low)\)\s+\d+\.\d+\s+\d+\.\d+\s+(-?\d+\.\d+) \((MET|VIOLATED)\)\s*$")
VIOLATOR = re.compile(r"^(\S+)\s+-?\d+(?:\.\d+)?\s+-?\d+(?:\.\d+)?\s+-?\d+(?:\.\d+)?\s+\(VIOLATED\)\s*$")


class FlowError(Exception):
    pass


def progress(message):
    print(f"run_flow: {message}", file=sys.stderr, flush=True)


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def last_match(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise FlowError(f"no line with {what}")
    return matches[-1]


def section(text, name):
    """Return the lines between 'kt_section NAME' and the next marker."""
    match = re.search(rf"^kt_section {name}\n(.*?)^kt_section ", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError(f"no {name} section in the timing log")
    return match.group(1)


def route_drc_count(report, log):
    """Count the violations in the router's DRC report and check the log agrees."""
    from_report = len(re.findall(r"^\s*violation type", report, re.MULTILINE))
    from_log = int(last_match(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log,
                              "the router's violation count"))
    if from_report != from_log:
        raise FlowError(f"DRC report lists {from_report} violations, the router log {from_log}")
    return from_report


def layout_drc_count(database, log):
    """Count the KLayout DRC markers and check the deck's own total agrees."""
    if "<report-database>" not in database:
        raise FlowError("the KLayout DRC report is not a report database")
    from_database = len(re.findall(r"<item>", database))
    from_log = int(last_match(r"^Number of DRC errors: (\d+)\s*$", log, "the DRC error total"))
    if from_database != from_log:
        raise FlowError(f"DRC database holds {from_database} markers, the deck counted {from_log}")
    return from_database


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


def electrical_violators(text):
    """List the violating pins of each limit, checked against the timer's own counts."""
    pins = {kind: [] for kind in ELECTRICAL_SECTIONS.values()}
    kind = None
    for line in section(text, "electrical").splitlines():
        if line.strip() in ELECTRICAL_SECTIONS:
            kind = ELECTRICAL_SECTIONS[line.strip()]
            continue
        match = VIOLATOR.match(line)
        if match:
            if kind is None:
                raise FlowError(f"violator outside a limit section: {line.strip()}")
            pins[kind].append(match.group(1))
        elif "VIOLATED" in line:
            raise FlowError(f"unparsed violator line: {line.strip()}")
    counts = last_match(r"^kt_electrical slew (\d+) capacitance (\d+) fanout (\d+)\s*$", text,
                        "electrical violator counts")
    for name, count in zip(("slew", "capacitance", "fanout"), counts):
        if len(pins[name]) != int(count):
            raise FlowError(f"{len(pins[name])} {name} violators listed, the timer counts {count}")
    return pins


def pulse_widths(text):
    """Return the number of pulse width violators and the worst slack, None with no register."""
    slacks = []
    violators = 0
    for line in section(text, "pulse").splitlines():
        if not line.strip() or line.startswith("---") or line.split()[0] in ("Pin", "Required"):
            continue
        match = PULSE.match(line)
        if not match:
            raise FlowError(f"unparsed pulse width line: {line.strip()}")
        slacks.append(float(match.group(2)))
        violators += match.group(3) == "VIOLATED"
    registers = int(last_match(r"^kt_registers (\d+)\s*$", text, "the register count"))
    if not slacks:
        if registers:
            raise FlowError(f"no pulse width was checked on {registers} registers")
        return 0, None
    if len(slacks) < registers:
        raise FlowError(f"only {len(slacks)} pulse widths were checked on {registers} registers")
    return violators, min(slacks)


def cts_clock_nets(log):
    """Count the clock nets that CTS took up, checking that the hook ran first."""
    if not re.search(r"^skip_clock_trees: [1-9]\d* kept nets left out of CTS\s*$", log, re.MULTILINE):
        raise FlowError("the CTS log does not show the hook that keeps CTS off the kept nets")
    return int(last_match(r"\[INFO CTS-0008\] TritonCTS found (\d+) clock nets\.", log,
                          "the CTS clock net count"))


def cmp_receivers(text):
    receivers = re.findall(r"^kt_cmp_receiver (\S+)\s*$", text, re.MULTILINE)
    if not receivers:
        raise FlowError("no receiver of CMP was listed")
    return receivers


def electrical_count(pins, exempt):
    """Count the violators, leaving out the slew at the CMP receivers."""
    slew = [pin for pin in pins["slew"] if pin not in exempt]
    return len(slew) + len(pins["capacitance"]) + len(pins["fanout"]), len(pins["slew"]) - len(slew)


def check_constraints(text):
    """Fail on a constraint gap, since its slack would say nothing."""
    warnings = [line.strip() for line in section(text, "check_setup").splitlines()
                if line.startswith("Warning")]
    if warnings:
        raise FlowError("constraints incomplete: " + "; ".join(warnings))
    for line in section(text, "disabled").splitlines():
        if "loop" in line and "constraint" not in line:
            raise FlowError(f"the timer cut a loop that the SDC does not: {line.strip()}")
        if "preset_clear" in line:
            raise FlowError(f"a latch reset arc is left out of timing: {line.strip()}")


def synthesised_cells(netlist, top=DESIGN):
    """Master and signal connections of every cell of a Yosys JSON netlist."""
    try:
        module = netlist["modules"][top]
        names = netlist_spice.net_names(module)
        cells = {}
        for instance, cell in module["cells"].items():
            pins = {}
            for pin, bits in cell["connections"].items():
                if len(bits) != 1 or not isinstance(bits[0], int):
                    raise FlowError(f"pin {pin} of {instance} is not one net")
                pins[pin] = names[bits[0]]
            cells[instance] = (cell["type"], pins)
    except (KeyError, TypeError) as error:
        raise FlowError(f"the synthesised netlist is not a Yosys netlist of {top}: {error}") from error
    if not cells:
        raise FlowError("the synthesised netlist holds no cell")
    return cells


def routed_cells(text):
    """Master and signal connections of every cell that the timing log lists."""
    cells = {}
    for name, master in re.findall(r"^kt_inst (\S+) (\S+) \S+\s*$", text, re.MULTILINE):
        if name in cells:
            raise FlowError(f"cell {name} is listed twice")
        cells[name] = (master, {})
    for name, pin, net in re.findall(r"^kt_pin (\S+) (\S+) (\S+)\s*$", text, re.MULTILINE):
        if name not in cells:
            raise FlowError(f"pin {pin} of unlisted cell {name}")
        cells[name][1][pin] = net
    if not cells:
        raise FlowError("the timing log lists no routed cell")
    return cells


def compare_cells(synthesised, routed, added=ADDED_CELLS):
    """List every way in which the routed cells differ from the synthesised ones."""
    faults = []
    for name, (master, pins) in sorted(routed.items()):
        if name not in synthesised:
            if master not in added:
                faults.append(f"{name} ({master}) is not in the synthesised netlist")
            continue
        want_master, want_pins = synthesised[name]
        if master != want_master:
            faults.append(f"{name} is {master}, synthesised as {want_master}")
        elif pins != want_pins:
            faults.append(f"{name} connects {sorted(pins.items())}, synthesised as {sorted(want_pins.items())}")
    for name, (master, _) in sorted(synthesised.items()):
        if name not in routed:
            faults.append(f"{name} ({master}) is missing from the routed design")
    return faults


def read_synthesised(path=SYNTHESISED, placed=PLACED, source=SOURCE):
    """The synthesised netlist, which must be newer than the RTL."""
    for name in (path, placed):
        if not os.path.isfile(name):
            raise FlowError(f"missing {name}; run make rtl first")
        if os.path.getmtime(name) < os.path.getmtime(source):
            raise FlowError(f"{name} is older than {source}; run make rtl first")
    with open(path) as handle:
        try:
            netlist = json.load(handle)
        except ValueError as error:
            raise FlowError(f"{path} is not JSON: {error}") from error
    return synthesised_cells(netlist)


def check_cells(synthesised, routed):
    faults = compare_cells(synthesised, routed)
    if faults:
        raise FlowError("the routed design is not the synthesised netlist: " + "; ".join(faults))


def read_path(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise FlowError(f"missing flow result {path}")
    return path


def run(command, log_path, environment):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit {result.returncode}, see {log_path}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    platform_dir = os.path.join(flow_home, "platforms", PLATFORM)
    synthesised = read_synthesised()
    progress(f"{len(synthesised)} synthesised cells in {SYNTHESISED}")

    # start from an empty work folder with its own home
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    work = os.path.join(os.path.abspath(base), "orfs")
    shutil.rmtree(work, ignore_errors=True)
    home = os.path.join(work, "home")
    os.makedirs(home)
    environment = dict(os.environ, HOME=home)

    # run the stock flow
    progress(f"stock flow on {DESIGN}, work folder {work}")
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR}/config.mk", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}"], os.path.join(work, "flow.log"), environment)

    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")

    # read routing violations
    route_drc = route_drc_count(read(os.path.join(reports, "5_route_drc.rpt")),
                                read(os.path.join(logs, "5_2_route.log")))
    progress(f"routing DRC violations: {route_drc}")

    # check that CTS took up no clock net
    cts_nets = cts_clock_nets(read(os.path.join(logs, "4_1_cts.log")))
    if cts_nets:
        raise FlowError(f"CTS took up {cts_nets} clock nets")
    progress("CTS took up no clock net")

    # run the kit's DRC deck on the final GDS
    # Density rules are left out, because they are judged on the whole chip
    # after fill and a block of this size cannot meet them alone.
    progress("KLayout DRC without density rules")
    database = os.path.join(work, "drc.lyrdb")
    drc_log = os.path.join(work, "drc.log")
    run(["klayout", "-zz", "-rd", f"in_gds={read_path(results, '6_final.gds')}",
         "-rd", f"report_file={database}", "-rd", "densityRules=false", "-rd", "threads=1",
         "-r", os.path.join(platform_dir, "drc", "sg13g2_minimal.lydrc")], drc_log, environment)
    layout_drc = layout_drc_count(read(database), read(drc_log))
    progress(f"layout DRC violations: {layout_drc}")

    # time each corner alone on the final design
    figures = {}
    antenna = None
    electrical = 0
    cmp_slew = 0
    pulse = 0
    for corner, (liberty, cmp_edge) in CORNERS.items():
        progress(f"OpenSTA at the {corner} corner, CMP edge {cmp_edge} ns")
        corner_environment = dict(environment,
                                  KT_CMP_EDGE=str(cmp_edge),
                                  KT_LIB=os.path.join(platform_dir, "lib", liberty),
                                  KT_ODB=read_path(results, "6_final.odb"),
                                  KT_SPEF=read_path(results, "6_final.spef"),
                                  KT_SDC=os.path.join(FLOW_DIR, "kt_ctrl.sdc"))
        log_path = os.path.join(work, f"sta_{corner}.log")
        run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW_DIR, "sta_corner.tcl")],
            log_path, corner_environment)
        text = read(log_path)
        check_constraints(text)
        figures[f"setup_slack_{corner}_ns"] = worst_slack(text, "max")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(text, "min")
        counted, exempt = electrical_count(electrical_violators(text), cmp_receivers(text))
        electrical += counted
        cmp_slew = max(cmp_slew, exempt)
        antenna = antenna_count(text)
        check_cells(synthesised, routed_cells(text))

        # check pulse widths in a session of their own
        log_path = os.path.join(work, f"pulse_{corner}.log")
        run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW_DIR, "sta_pulse.tcl")],
            log_path, corner_environment)
        violators, slack = pulse_widths(read(log_path))
        pulse += violators
        if slack is not None:
            figures[f"pulse_slack_{corner}_ns"] = slack

    # print the figures
    violations = route_drc + layout_drc + sum(antenna) + electrical + pulse
    print(f"route_drc = {route_drc}")
    print(f"layout_drc = {layout_drc}")
    print(f"antenna_nets = {antenna[0]}")
    print(f"antenna_pins = {antenna[1]}")
    print(f"electrical = {electrical}")
    print(f"cmp_slew_pins = {cmp_slew}")
    print(f"pulse_width = {pulse}")
    print(f"violations = {violations}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: error: {error}", file=sys.stderr)
        sys.exit(1)
