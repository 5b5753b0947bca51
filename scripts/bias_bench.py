#!/usr/bin/env python3
# Bias start-up and loop-gain bench

import os
import re
import subprocess
import sys

import numpy as np

# The loop is broken at the gate of this device, on this net, in a copy of kt_bias.
BREAK_DEVICE = "XMP1"
BREAK_NET = "VBP"

EN_DELAY = 5e-6
EDGE = 10e-9
SOURCE_OHMS = "2k"
RAMP_TIME = 10e-6
STOP_TIME = 300e-6
FINAL_WINDOW = 20e-6
SETTLED_TOLERANCE = 0.01
FRACTION = 0.95
VBP_LOAD_UNITS = 10

# Average IR over bins this wide, so that switching spikes of a few ns do not count as current.
AVERAGE_STEP = 0.1e-6


class BenchError(Exception):
    pass


def progress(message):
    print(f"bias_bench: {message}", file=sys.stderr, flush=True)


def parse_table(text):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError("table has no data rows")
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"table row has {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BenchError(f"table row is not numeric: {line.strip()}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError("table holds non-finite values")
    return names, data


def column(names, data, name):
    if name not in names:
        raise BenchError(f"column {name} missing")
    return data[:, names.index(name)]


def complex_column(names, data, name):
    index = [i for i, each in enumerate(names) if each == name]
    if len(index) != 2:
        raise BenchError(f"complex column {name} missing")
    return data[:, index[0]] + 1j * data[:, index[1]]


def bin_average(time, value, step=AVERAGE_STEP):
    """Time-weighted mean of value over consecutive bins of equal width, at the bin centres."""
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise BenchError("time axis is too short or not monotonic")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    edges = np.arange(time[0], time[-1] + step / 2, step)
    if len(edges) < 3:
        raise BenchError("run is shorter than two averaging bins")
    integral = np.interp(edges, time, area)
    return (edges[1:] + edges[:-1]) / 2, np.diff(integral) / np.diff(edges)


def final_value(time, value, window=FINAL_WINDOW, tolerance=SETTLED_TOLERANCE):
    """Mean over the last window, checked for drift between its halves."""
    end = time[-1]
    late = time >= end - window
    if np.count_nonzero(late) < 4:
        raise BenchError("too few samples in the final window")
    middle = end - window / 2
    first = np.mean(value[late & (time < middle)])
    second = np.mean(value[late & (time >= middle)])
    final = np.mean(value[late])
    if final <= 0:
        raise BenchError("final current is not positive")
    if abs(second - first) > tolerance * final:
        raise BenchError(f"current still drifts at the end ({first:.4g} to {second:.4g})")
    return final


def settle_time(time, value, final, start, fraction=FRACTION):
    """Time from start until value stays at or above fraction * final."""
    level = fraction * final
    below = np.nonzero(value < level)[0]
    if below.size == 0:
        raise BenchError("current never starts below the threshold")
    last = below[-1]
    if last == len(value) - 1:
        raise BenchError("current ends below the threshold")
    t0, t1 = time[last], time[last + 1]
    v0, v1 = value[last], value[last + 1]
    crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return crossing - start


def overshoot(time, value, final, start):
    after = value[time >= start]
    return max(0.0, np.max(after) / final - 1.0)


def worst(first, second):
    return max(first, second)


def return_ratio(v_x, v_y, i_probe):
    """Middlebrook's double injection, combined by his general formula.

    Voltage run: v_x and v_y are the loop-input and loop-output sides of the probe.
    Current run: i_probe is the current through the probe source, from the loop-input
    side to the loop-output side, for a unit current injected into the loop-input side.
    """
    t_voltage = -v_y / v_x
    t_current = i_probe / (1.0 - i_probe)
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def peak_db(ratio):
    magnitude = np.abs(ratio)
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)):
        raise BenchError("return ratio is empty or not finite")
    return 20.0 * np.log10(np.max(magnitude))


def extract_subckt(netlist, name):
    pattern = re.compile(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", re.I | re.M | re.S)
    match = pattern.search(netlist)
    if not match:
        raise BenchError(f"subcircuit {name} not found in the netlist")
    return match.group(0)


def break_loop(subckt, device=BREAK_DEVICE, net=BREAK_NET, new_name="kt_bias_loop", probe="PROBE"):
    """Copy of kt_bias with the device's gate moved to a new port."""
    lines = subckt.splitlines()
    header = lines[0].split()
    if net not in header[2:]:
        raise BenchError(f"net {net} is not a port of {header[1]}")
    lines[0] = " ".join([header[0], new_name] + header[2:] + [probe])
    found = 0
    for number, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].upper() == device.upper():
            if len(fields) < 3 or fields[2].upper() != net.upper():
                raise BenchError(f"gate of {device} is not on {net}")
            fields[2] = probe
            lines[number] = " ".join(fields)
            found += 1
    if found != 1:
        raise BenchError(f"device {device} found {found} times")
    return "\n".join(lines)


def deck_header(environment):
    return "\n".join([
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        ".options method=gear reltol=1e-4",
    ])


def loads(supply):
    lines = [
        "vref_meter iref_mirror iref_bias 0",
        f"xmirrors {supply} iref_mirror ir ic1 ic2 kt_mirrors",
        "vir ir ir_load 0",
        "xrload ir_load 0 0 rppd w=0.5u l=204.5u b=59",
        "vcharge charge 0 0.12",
        "rcharge1 ic1 charge 10k",
        "rcharge2 ic2 charge 10k",
        f"xbgood_load bgood_load bgood {supply} 0 sg13g2_inv_1",
    ]
    for unit in range(VBP_LOAD_UNITS):
        lines.append(f"xvbp_load{unit} 0 vbp {supply} {supply} sg13_lv_pmos w=1u l=10u ng=1")
    return "\n".join(lines)


def start_deck(environment, case):
    vdd = environment["vdd"]
    if case == "enable":
        supplies = "\n".join([
            f"vdd_bias vdd_bias 0 {vdd}",
            f"vdd_rest vdd_rest 0 {vdd}",
            f"ven en_drive 0 pulse(0 {vdd} {EN_DELAY} {EDGE} {EDGE} 1 2)",
            f"ren en_drive en {SOURCE_OHMS}",
        ])
    else:
        ramp = f"pwl(0 0 {RAMP_TIME} {vdd})"
        supplies = "\n".join([
            f"vdd_bias vdd_bias 0 {ramp}",
            f"vdd_rest vdd_rest 0 {ramp}",
            f"ren vdd_bias en {SOURCE_OHMS}",
        ])
    return f"""* bias start-up, {case}
{deck_header(environment)}
{supplies}
xbias vdd_bias 0 en vbp iref_bias bgood kt_bias
{loads("vdd_rest")}
.save i(vir) i(vdd_bias) i(vref_meter)
.control
set wr_singlescale
set wr_vecnames
tran 20n {STOP_TIME}
wrdata start_{case}.dat i(vir) i(vdd_bias) i(vref_meter)
rusage time
.endc
.end
"""


def loop_deck(environment, loop_subckt):
    vdd = environment["vdd"]
    return f"""* bias loop return ratio
{deck_header(environment)}
{loop_subckt}
vdd_bias vdd_bias 0 {vdd}
vdd_rest vdd_rest 0 {vdd}
ven en 0 {vdd}
xbias vdd_bias 0 en vbp iref_bias bgood probe kt_bias_loop
vprobe probe vbp dc 0 ac 1
iprobe 0 probe dc 0 ac 0
{loads("vdd_rest")}
.control
set wr_singlescale
set wr_vecnames
op
print v(vbp) v(xbias.ng)
ac dec 10 0.1 1g
wrdata loop_voltage.dat v(probe) v(vbp)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 10 0.1 1g
wrdata loop_current.dat i(vprobe)
rusage time
.endc
.end
"""


def run_deck(directory, name, text):
    path = os.path.join(directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    progress(f"running {name}")
    with open(os.path.join(directory, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode})")


def read_table(directory, name):
    path = os.path.join(directory, name)
    if not os.path.exists(path):
        raise BenchError(f"{name} was not written")
    with open(path) as handle:
        return parse_table(handle.read())


def start_case(directory, environment, case):
    run_deck(directory, f"start_{case}", start_deck(environment, case))
    names, data = read_table(directory, f"start_{case}.dat")
    time, current = bin_average(column(names, data, "time"), column(names, data, "i(vir)"))
    final = final_value(time, current)
    start = EN_DELAY if case == "enable" else 0.0
    settle = settle_time(time, current, final, start)
    peak = overshoot(time, current, final, start)
    supply = final_value(*bin_average(column(names, data, "time"), -column(names, data, "i(vdd_bias)")))
    reference = final_value(*bin_average(column(names, data, "time"), column(names, data, "i(vref_meter)")))
    progress(f"{case}: IR {final * 1e9:.2f} nA, 95% after {settle * 1e6:.1f} us, overshoot {peak * 100:.1f}%")
    return settle, peak, supply, reference


def loop_case(directory, environment):
    with open(environment["netlist"]) as handle:
        netlist = handle.read()
    loop_subckt = break_loop(extract_subckt(netlist, "kt_bias"))
    run_deck(directory, "loop", loop_deck(environment, loop_subckt))
    names, data = read_table(directory, "loop_voltage.dat")
    v_x = complex_column(names, data, "v(probe)")
    v_y = complex_column(names, data, "v(vbp)")
    names, data = read_table(directory, "loop_current.dat")
    i_probe = complex_column(names, data, "i(vprobe)")
    if len(i_probe) != len(v_x):
        raise BenchError("the two loop runs differ in length")
    ratio = return_ratio(v_x, v_y, i_probe)
    progress(f"loop: |T| at the lowest frequency {abs(ratio[0]):.3f}")
    return peak_db(ratio)


def environment_from(variables):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not variables.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    return {
        "header": os.path.abspath(variables["SIGNOFF_HEADER"]),
        "netlist": os.path.abspath(variables["SIGNOFF_NETLIST"]),
        "directory": os.path.abspath(variables["SIGNOFF_DIR"]),
        "vdd": float(variables["SIGNOFF_VDD"]),
    }


def main():
    try:
        environment = environment_from(os.environ)
        directory = environment["directory"]
        os.makedirs(directory, exist_ok=True)
        progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {environment['vdd']} V, {os.environ.get('SIGNOFF_TEMP', '?')} C")

        # Run both start-up cases
        enable = start_case(directory, environment, "enable")
        ramp = start_case(directory, environment, "ramp")

        # Measure the loop
        loop_db = loop_case(directory, environment)
    except (BenchError, OSError, ValueError) as error:
        print(f"bias_bench: error: {error}", file=sys.stderr)
        return 1

    print(f"start_us = {worst(enable[0], ramp[0]) * 1e6:.3f}")
    print(f"start_enable_us = {enable[0] * 1e6:.3f}")
    print(f"start_ramp_us = {ramp[0] * 1e6:.3f}")
    print(f"overshoot_pct = {worst(enable[1], ramp[1]) * 100:.2f}")
    print(f"loop_gain_db = {loop_db:.2f}")
    print(f"ibias_na = {enable[2] * 1e9:.2f}")
    print(f"iref_na = {enable[3] * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
