#!/usr/bin/env python3
"""Real-number model against the transistors at one corner"""

import contextlib
import os
import re
import subprocess
import sys
import time

import numpy as np

import kt_measure
import kt_sim
import osc_bench

ROOT = kt_sim.ROOT
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
MODEL_SOURCES = ("model/kt_osc.sv", "model/koho_tick.sv", "model/kt_period_tb.sv", "rtl/kt_ctrl.sv")

# same settled period as the transistor run
SKIP = kt_sim.SETTLED_SKIP
COUNT = 1
STEADY_US = osc_bench.STEADY_US

# second temperature of every temperature coefficient
TEMP_STEP = 20.0
TEMP_HIGHEST = 70.0

# node run: phases A0, B1 and A2 at the code, then B3 with C2 at another fine code
SETTLE_US = 5.0
HALF_US = 30.0
EDGE_NS = 2.0
DRIVE_OHMS = "2k"
LOW_FRACTION = 0.1
SWAP_DELAY_NS = 2.0
SWAP_MARGIN_NS = 300.0
GAP_NS = 5.0

# mirror run: charge outputs held at these levels, one sweep point each
CHARGE_LEVELS = (0.0, 0.1, 0.2, 0.3, 0.4)
VBP_LOAD_UNITS = 10
RUNNING_CURRENT = 5e-9

# logic run: EN, then BGOOD, then CMP edges from the Schmitt trigger
LOGIC_EN_US = 2.0
LOGIC_BGOOD_US = 3.0
LOGIC_FALL_US = 5.0
LOGIC_RISE_US = 10.0
LOGIC_STOP_US = 13.0


class BenchError(Exception):
    pass


def progress(message):
    print(f"model_bench: {message}", flush=True)


@contextlib.contextmanager
def timed(part):
    """Print the wall time of a part of the bench once it ends."""
    start = time.monotonic()
    yield
    progress(f"{part} took {time.monotonic() - start:.1f} s")


# Measurements

def window_mean(time, value, start, stop):
    """Time-weighted mean of a sampled signal over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def first_crossing(time, value, level, after, rising=True, before=None):
    """First time after a moment at which the signal crosses a level in one direction."""
    times = kt_measure.crossings(time, value, level, rising)
    times = times[times > after]
    if before is not None:
        times = times[times < before]
    if len(times) == 0:
        sense = "rise" if rising else "fall"
        raise BenchError(f"no {sense} through {level:.4g} after {after:.4g} s")
    return float(times[0])


def count_crossings(time, value, level, start, stop, rising):
    times = kt_measure.crossings(time, value, level, rising)
    return int(np.count_nonzero((times > start) & (times < stop)))


def integral(time, value, start, stop):
    """Integral of a sampled signal from start to stop."""
    return window_mean(time, value, start, stop) * (stop - start)


def line_fit(levels, values):
    """Intercept and relative slope per unit level of a straight line through the points."""
    if len(levels) < 2 or len(levels) != len(values):
        raise BenchError("a line needs two or more points of each")
    slope, intercept = np.polyfit(np.asarray(levels, float), np.asarray(values, float), 1)
    if intercept <= 0:
        raise BenchError(f"intercept {intercept:.4g} is not positive")
    return float(intercept), float(slope / intercept)


def relative_tc(first, second, first_temp, second_temp):
    """Linear temperature coefficient, per kelvin, of a value measured at two temperatures."""
    if second_temp == first_temp:
        raise BenchError("the two temperatures are equal")
    if first == 0:
        raise BenchError("the first value is zero")
    return (second / first - 1.0) / (second_temp - first_temp)


def absolute_tc(first, second, first_temp, second_temp):
    if second_temp == first_temp:
        raise BenchError("the two temperatures are equal")
    return (second - first) / (second_temp - first_temp)


def split_delay(rise, fall, slope):
    """Common delay and effective offset from the two decision delays at a ramp slope.

    Rise is timed from the C1 ramp crossing V_R to the CMP fall, fall from the
    C2 ramp crossing V_R to the CMP rise. An offset that lengthens phase A adds
    offset/slope to the first and takes it from the second.
    """
    if slope <= 0:
        raise BenchError("the ramp slope is not positive")
    return 0.5 * (rise + fall), 0.5 * (rise - fall) * slope


def second_temperature(temp):
    return temp + TEMP_STEP if temp + TEMP_STEP <= TEMP_HIGHEST else temp - TEMP_STEP


def other_fine_code(fine):
    return 0 if fine >= 16 else 31


def period_from_rises(rises, skip=SKIP, count=COUNT):
    if len(rises) < skip + count + 1:
        raise BenchError(f"{len(rises)} rising edges, {skip + count + 1} are needed")
    return (rises[skip + count] - rises[skip]) / count


# Netlist helpers

WIRE = re.compile(r"^\s*(cw_\w+)\s+(\w+)\s+(\w+)\s+([0-9.]+[a-z]*)\s*$", re.I)


def wire_loads(text, nets):
    """Estimated wire loads of the top level on the given nets, as deck lines."""
    lines = []
    found = set()
    for line in text.splitlines():
        match = WIRE.match(line)
        if not match:
            continue
        name, first, second, value = match.groups()
        first, second = first.lower(), second.lower()
        if first in nets:
            ground = {"vss": "0", "vdd": "vdd"}.get(second)
            if ground is None:
                raise BenchError(f"wire load {name} goes to {second}, not to a supply")
            lines.append(f"{name.lower()} {first} {ground} {value}")
            found.add(first)
    missing = sorted(set(nets) - found)
    if missing:
        raise BenchError(f"no wire load on {' '.join(missing)} in the top level")
    return "\n".join(lines)


def top_level():
    with open(os.path.join(ROOT, "cells", "koho_tick.sp")) as handle:
        return handle.read()


def coarse_levels(coarse, high):
    """T0, T1, T2 for a coarse code; Tk high shorts segment k."""
    return [high * (coarse < 1), high * (coarse < 2), high * (coarse < 3)]


def fine_levels(fine, high):
    return [high * ((fine >> bit) & 1) for bit in range(5)]


def deck_header(env, title, temp):
    return "\n".join([
        f"KOHO-TICK {title}",
        f'.include "{env["header"]}"',
        f".temp {temp:g}",
        ".option chgtol=1e-16 method=gear",
        f'.include "{env["netlist"]}"',
        "Btemp temp_probe 0 v=temper",
        "Rtemp temp_probe 0 1meg",
    ])


def running_bias(vdd):
    """Supply, RUN held high through a driver's resistance, and the bias with its BGOOD load."""
    enable = [f"vdd vdd 0 {vdd:g}", f"vrun run_source 0 {vdd:g}", f"rrun run_source run {DRIVE_OHMS}"]
    return enable + ["xbias vdd 0 run vbp iref bgood kt_bias", "xbgood bgoodb bgood vdd 0 sg13g2_inv_1"]


def record_tail(data, vectors):
    """Write the saved vectors, report the temperature used and the CPU time, and end the deck."""
    writing = ["set wr_singlescale", "set wr_vecnames", f"wrdata {data} {vectors}"]
    return writing + ["let used = v(temp_probe)[0]", 'echo "temper = $&used"', "rusage time", ".endc", ".end"]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


# Mirror run: I_R and R at every coarse code, I_C against the ramp voltage
# The points are one nested DC sweep from the running state. The string node
# settles with a time constant of several microseconds through the rppd
# parasitics, so a transient window would need tens of microseconds for each
# code. A lone operating point can land on the bias's zero-current state (at
# ss, 1.08 V and 20 C with the string shorted it fails every stepping method),
# while a sweep starts each point from the one before it.

MIRROR_LINE = re.compile(r"^mirror coarse (\d) level (\d) (.*)$")
MIRROR_NAMES = ("i_r", "v_r", "i_c1", "i_c2", "v_c1", "v_c2")
BIAS_NODES = ("vbp", "iref", "bgood", "xbias.ng", "xbias.ns", "xbias.det", "xbias.done", "xbias.doneb",
              "xbias.tmr", "xbias.kickb", "xbias.boost")
COARSE_STEPS = 4


def mirror_deck(env, code, temp):
    vdd = env["vdd"]
    lines = [deck_header(env, f"mirror and resistor, code {code}", temp)] + running_bias(vdd)
    # the comparator's VBP units
    lines += [f"xvbp{unit} 0 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1" for unit in range(VBP_LOAD_UNITS)]
    lines += [
        "xmirrors vdd iref ir ic1 ic2 kt_mirrors",
        "vir ir r 0",
        "xrarray r 0 t0 t1 t2 kt_rarray",
        # the coarse code falls from 3 to 0 and raises Tk in turn, so each pin moves on its own
        "vcoarse coarse 0 3",
    ]
    for pin in range(3):
        lines += [f"bt{pin} t{pin}_source 0 v={vdd:g}*min(max({pin + 1}-v(coarse),0),1)",
                  f"rt{pin} t{pin}_source t{pin} 10k"]
    step = CHARGE_LEVELS[1] - CHARGE_LEVELS[0]
    lines += [
        "vlevel level 0 0",
        f"bcharge charge 0 v={CHARGE_LEVELS[0]:g}+{step:g}*v(level)",
        "vic1 ic1 load1 0",
        "rcharge1 load1 charge 10k",
        "vic2 ic2 load2 0",
        "rcharge2 load2 charge 10k",
        # start in the running state with the assist latched off, as the mirror ratio bench does
        f".nodeset v(vbp)={vdd - 0.34:g} v(xbias.ng)=0.16 v(iref)={vdd - 0.51:g} v(xbias.det)={vdd:g} "
        f"v(xbias.done)={vdd:g} v(xbias.doneb)=0 v(xbias.tmr)={vdd:g}",
        ".control",
        f"dc vlevel 0 {len(CHARGE_LEVELS) - 1} 1 vcoarse 3 0 {-1.0 / COARSE_STEPS:g}",
        f"let points = length(v(r))",
        'echo "mirror points $&points"',
    ]
    # print each point on a line of its own, so that solver notes cannot split one
    for coarse, index in mirror_points(code):
        number = mirror_index(coarse, index)
        probes = ("i(vir)", "v(r)", "i(vic1)", "i(vic2)", "v(ic1)", "v(ic2)")
        lines += [f"let {name} = {probe}[{number}]" for name, probe in zip(MIRROR_NAMES, probes)]
        fields = " ".join(f"{name} $&{name}" for name in MIRROR_NAMES)
        lines.append(f'echo "mirror coarse {coarse} level {index} {fields}"')
    # the running bias at the code, as nodesets for the node run
    number = mirror_index(code // 32, 0)
    for node in BIAS_NODES:
        lines += [f"let bias = v({node})[{number}]", f'echo "bias {node} $&bias"']
    lines += [
        "let used = v(temp_probe)[0]",
        'echo "temper = $&used"',
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_bias(text):
    """Bias node voltages that the mirror run printed."""
    found = dict(re.findall(r"(?m)^bias (\S+) (\S+)\s*$", text))
    missing = [node for node in BIAS_NODES if node not in found]
    if missing:
        raise BenchError(f"the mirror run printed no bias voltage on {' '.join(missing)}")
    try:
        return {node: float(found[node]) for node in BIAS_NODES}
    except ValueError:
        raise BenchError("unreadable bias voltage in the mirror run")


def mirror_points(code):
    """Coarse code and charge level of each point that the model needs."""
    points = [(coarse, 0) for coarse in range(4)]
    points += [(code // 32, index) for index in range(1, len(CHARGE_LEVELS))]
    return points


def mirror_index(coarse, index):
    """Place of a point in the nested sweep, whose inner sweep is the charge level."""
    return (3 - coarse) * COARSE_STEPS * len(CHARGE_LEVELS) + index


def mirror_count():
    return (3 * COARSE_STEPS + 1) * len(CHARGE_LEVELS)


def parse_mirror(text):
    """Operating points that the mirror run printed, keyed by coarse code and charge level."""
    counts = re.findall(r"(?m)^mirror points (\S+)\s*$", text)
    if counts != [f"{mirror_count()}"]:
        raise BenchError(f"the mirror sweep printed point counts {counts}, not one of {mirror_count()}")
    points = {}
    for line in text.splitlines():
        match = MIRROR_LINE.match(line.strip())
        if not line.startswith("mirror coarse"):
            continue
        if not match:
            raise BenchError(f"unreadable mirror line {line!r}")
        fields = match.group(3).split()
        if len(fields) != 12 or tuple(fields[0::2]) != MIRROR_NAMES:
            raise BenchError(f"unreadable mirror line {line!r}")
        try:
            values = {name: float(value) for name, value in zip(fields[0::2], fields[1::2])}
        except ValueError:
            raise BenchError(f"unreadable mirror line {line!r}")
        key = (int(match.group(1)), int(match.group(2)))
        if values["i_r"] < RUNNING_CURRENT:
            raise BenchError(f"resistor current {values['i_r']:.4g} A at coarse code {key[0]}, level {key[1]}: "
                             "the bias is not running")
        points[key] = values
    return points


def mirror_figures(points, code):
    coarse_code = code // 32
    needed = [(coarse, 0) for coarse in range(4)] + [(coarse_code, index) for index in range(len(CHARGE_LEVELS))]
    missing = [key for key in needed if key not in points]
    if missing:
        raise BenchError(f"the mirror run gave no operating point for {missing}")
    resistance = []
    for coarse in range(4):
        resistance.append(points[(coarse, 0)]["v_r"] / points[(coarse, 0)]["i_r"])
    if not all(later > earlier for earlier, later in zip(resistance, resistance[1:])):
        raise BenchError("the string does not grow with the coarse code")
    branches = []
    for branch in ("1", "2"):
        levels = [points[(coarse_code, index)][f"v_c{branch}"] for index in range(len(CHARGE_LEVELS))]
        values = [points[(coarse_code, index)][f"i_c{branch}"] for index in range(len(CHARGE_LEVELS))]
        branches.append(line_fit(levels, values))
    at_code = points[(coarse_code, 0)]
    figures = {
        "r_base": resistance[0],
        "r_seg0": resistance[1] - resistance[0],
        "r_seg1": resistance[2] - resistance[1],
        "r_seg2": resistance[3] - resistance[2],
        "r_code": resistance[coarse_code],
        "i_r": at_code["i_r"],
        "i_c1": branches[0][0],
        "i_c2": branches[1][0],
        "ic_slope": 0.5 * (branches[0][1] + branches[1][1]),
        "slope1": branches[0][1],
        "slope2": branches[1][1],
    }
    figures["ratio"] = 0.5 * (figures["i_c1"] + figures["i_c2"]) / figures["i_r"]
    return figures


# Node run: whole capacitor node, reset residue, decision delays and offset

NODE_LINE = re.compile(r"^node swap ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)$")


def node_deck(env, code, other, temp, bias, third_ramp=True):
    vdd = env["vdd"]
    release = SETTLE_US * 1e-6
    half = HALF_US * 1e-6
    edge = EDGE_NS * 1e-9
    gap = GAP_NS * 1e-9
    fine = code % 32

    def wave(start, changes):
        """Drive that starts at a level and steps at each time expression."""
        level = start
        points = [("0", level)]
        for moment, value in changes:
            points += [(moment, level), (f"{moment}+{edge:g}", value)]
            level = value
        return "pwl(" + " ".join(f"{{{moment}}} {value:g}" for moment, value in points) + ")"

    # phases A0, B1, A2, B3; break-before-make order: disconnect, connect, reset, release
    pa = wave(vdd, [("swap1", 0), (f"swap2+{gap:g}", vdd), ("swap3", 0)])
    pb = wave(0, [(f"swap1+{gap:g}", vdd), ("swap2", 0), (f"swap3+{gap:g}", vdd)])
    ra = wave(vdd, [(f"{release:g}", 0), (f"swap1+{gap:g}", vdd), (f"swap2+{2 * gap:g}", 0), (f"swap3+{gap:g}", vdd)])
    rb = wave(vdd, [(f"swap1+{2 * gap:g}", 0), (f"swap2+{gap:g}", vdd), (f"swap3+{2 * gap:g}", 0)])
    lines = [deck_header(env, f"capacitor node, delay and offset, code {code}", temp)] + running_bias(vdd)
    lines += [
        "xmirrors vdd iref r ic1 ic2 kt_mirrors",
        "xrarray r 0 t0 t1 t2 kt_rarray",
        "vic1 ic1 c1 0",
        "vic2 ic2 c2 0",
        "xcarray1 c1 0 b0 b1 b2 b3 b4 kt_carray",
        "xcarray2 c2 0 d0 d1 d2 d3 d4 kt_carray",
        "xswitches 0 c1 c2 r v1 v2 pa pb ra rb kt_switches",
        "xcmp vdd 0 v1 v2 vbp run cmpout kt_cmp",
        "xschmitt vdd 0 cmpout cmp kt_schmitt",
        # the logic's one input gate on CMP and its own wire, as build/rtl/kt_ctrl.sp has them
        "xload_phase phase cmp vdd 0 sg13g2_inv_2",
        "cload_wire cmp 0 1f",
    ]
    for pin, level in enumerate(coarse_levels(code // 32, vdd)):
        lines += [f"vt{pin} t{pin}_source 0 {level:g}", f"rt{pin} t{pin}_source t{pin} 10k"]
    # C2 takes the other fine code while it is held in phase A2
    for pin, (now, later) in enumerate(zip(fine_levels(fine, vdd), fine_levels(other, vdd))):
        lines += [f"vb{pin} b{pin}_source 0 {now:g}", f"rb{pin} b{pin}_source b{pin} 10k"]
        lines += [f"vd{pin} d{pin}_source 0 {wave(now, [('swap2+2e-6', later)])}", f"rd{pin} d{pin}_source d{pin} 10k"]
    for name, drive in (("pa", pa), ("pb", pb), ("ra", ra), ("rb", rb)):
        lines += [f"v{name} {name}_source 0 {drive}", f"r{name} {name}_source {name} {DRIVE_OHMS}"]
    lines += [
        wire_loads(top_level(), ["vbp", "iref", "r", "v1", "v2", "cmpout", "cmp", "run", "bgood",
                                 "pa", "pb", "ra", "rb"]),
        # Start from the bias state of the mirror run, and shunt every node with
        # 1 TOhm. Without the shunt the operating point at ss and 20 C fails every
        # stepping method, and the transient operating point that ngspice falls
        # back on leaves the bias in its start-up kick, so CMP never decides.
        # The shunt draws 0.3 pA from a ramp, 10 ppm of the charging current.
        ".option rshunt=1e12",
        ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in bias.items()) + f" v(cmp)={vdd:g}",
        f".param swap1={release + half:g} swap2={release + 2 * half:g} swap3={release + 3 * half:g}",
        ".control",
        "save v(c1) v(c2) v(r) v(cmp) i(vic1) i(vic2) v(temp_probe)",
        # Time phase A0, then repeat the run with every later swap a logic delay after
        # its decision, as in the oscillator. A0 starts from rest and serves only to
        # time the others, which start from a swap.
        "let decide = -1",
        "let swap1 = -1",
        "let swap2 = -1",
        "let swap3 = -1",
        "let stop = -1",
        f"tran 20n {release + half:g}",
        f"meas tran decide when v(cmp)={0.5 * vdd:g} fall=1 td={release:g}",
        "if decide < 0",
        '  echo "error: CMP made no decision in phase A0"',
        "  quit 1",
        "end",
        f"let swap1 = decide + {SWAP_DELAY_NS * 1e-9:g}",
        f"let swap2 = swap1 + decide - {release:g} + {SWAP_MARGIN_NS * 1e-9:g}",
        f"let swap3 = swap2 + decide - {release:g} + {SWAP_MARGIN_NS * 1e-9:g}",
        f"let stop = {'swap3' if third_ramp else 'swap2'} + {half:g}",
        "alterparam swap1 = $&swap1",
        "alterparam swap2 = $&swap2",
        "alterparam swap3 = $&swap3",
        "reset",
        "tran 20n $&stop",
        'echo "node swap $&swap1 $&swap2 $&swap3"',
    ]
    lines += record_tail("node.dat", "v(c1) v(c2) v(r) v(cmp) i(vic1) i(vic2)")
    return "\n".join(lines) + "\n"


def parse_swap(text):
    """Swap times that the node run printed."""
    found = [NODE_LINE.match(line.strip()) for line in text.splitlines() if line.startswith("node swap")]
    if len(found) != 1 or not found[0]:
        raise BenchError("the node run printed no single readable swap line")
    swaps = tuple(float(value) for value in found[0].groups())
    if not SETTLE_US * 1e-6 < swaps[0] < swaps[1] < swaps[2]:
        raise BenchError(f"swap times {swaps} are out of order")
    return swaps


def ramp_figures(time, ramp, current, reference, start, stop, channel):
    """Charge, capacitance and crossing of one ramp from its release at start.

    The crossing is where the ramp meets the resistor node itself, because that
    node drifts by a few millivolts after each swap.
    """
    t_cross = first_crossing(time, ramp - reference, 0.0, start, True, stop)
    level = float(np.interp(t_cross, time, reference))
    t_low = first_crossing(time, ramp, LOW_FRACTION * level, start, True, t_cross)
    v_low = float(np.interp(t_low, time, ramp))
    swing = level - v_low
    if swing <= 0:
        raise BenchError("the ramp does not rise")
    node = integral(time, current, t_low, t_cross) / swing
    whole = integral(time, channel(ramp), t_low, t_cross) / swing
    slope = swing / (t_cross - t_low)
    # where the straight ramp through the two levels meets the release
    start_level = v_low - slope * (t_low - start)
    return {"c_node": node, "c_whole": whole, "slope": slope, "t_cross": t_cross, "v_start": start_level,
            "level": level}


def node_figures(record, mirror, vdd, swaps, third_ramp=True):
    time = kt_measure.column(record, "time")
    c1 = kt_measure.column(record, "c1")
    c2 = kt_measure.column(record, "c2")
    r = kt_measure.column(record, "r")
    cmp = kt_measure.column(record, "cmp")
    i1 = kt_measure.column(record, "i(vic1)")
    i2 = kt_measure.column(record, "i(vic2)")
    swap1, swap2, swap3 = swaps
    late = 2 * GAP_NS * 1e-9 + 0.5 * EDGE_NS * 1e-9
    half = 0.5 * vdd

    # the ramps start at the middle of the reset edge
    start_b1 = swap1 + late
    start_a2 = swap2 + late
    start_b3 = swap3 + late
    end_a2 = min(swap3, time[-1])

    # residue of each reset just before its release
    residue2 = window_mean(time, c2, swap1 - 1e-6, swap1 - 0.1e-6)
    current2 = window_mean(time, i2, swap1 - 1e-6, swap1 - 0.1e-6)
    residue1 = window_mean(time, c1, swap2 - 1e-6, swap2 - 0.1e-6)
    current1 = window_mean(time, i1, swap2 - 1e-6, swap2 - 0.1e-6)
    if current1 <= 0 or current2 <= 0 or residue1 <= 0 or residue2 <= 0:
        raise BenchError("no charging current flows into a reset switch")

    def channel(branch):
        current, slope = mirror[f"i_c{branch}"], mirror[f"slope{branch}"]
        return lambda voltage: current * (1.0 + slope * voltage)

    ramp_b = ramp_figures(time, c2, i2, r, start_b1, swap2, channel("2"))
    ramp_a = ramp_figures(time, c1, i1, r, start_a2, end_a2, channel("1"))

    # one CMP edge in each measured phase
    for start, finish, rising, name in ((start_b1, swap2, True, "B1"), (start_a2, end_a2, False, "A2")):
        edges = count_crossings(time, cmp, half, start, finish, rising)
        if edges != 1:
            raise BenchError(f"CMP makes {edges} edges in phase {name}, one is needed")
    rise = first_crossing(time, cmp, half, ramp_a["t_cross"], False, end_a2) - ramp_a["t_cross"]
    fall = first_crossing(time, cmp, half, ramp_b["t_cross"], True, swap2) - ramp_b["t_cross"]
    slope = 0.5 * (ramp_a["slope"] + ramp_b["slope"])
    delay, offset = split_delay(rise, fall, slope)

    figures = {
        "v_r": 0.5 * (ramp_a["level"] + ramp_b["level"]),
        "c_code": 0.5 * (ramp_a["c_whole"] + ramp_b["c_whole"]),
        "c_node": 0.5 * (ramp_a["c_node"] + ramp_b["c_node"]),
        "r_on": 0.5 * (residue1 / current1 + residue2 / current2),
        "residue": 0.5 * (residue1 + residue2),
        "release_step": 0.5 * (ramp_a["v_start"] - residue1 + ramp_b["v_start"] - residue2),
        "rise": rise,
        "fall": fall,
        "t_d": delay,
        "v_os": offset,
        "slope": slope,
    }
    if third_ramp:
        ramp_c = ramp_figures(time, c2, i2, r, start_b3, time[-1], channel("2"))
        figures["c_other2"] = ramp_c["c_whole"]
        figures["c_code2"] = ramp_b["c_whole"]
    return figures


# Logic run: release delay from a CMP edge to the next capacitor's release

def logic_deck(env, code, temp):
    vdd = env["vdd"]
    fall = LOGIC_FALL_US * 1e-6
    rise = LOGIC_RISE_US * 1e-6
    # the Schmitt input moves as fast as the comparator output does
    swing = 30e-9
    drive = pwl([(0, 0), (fall, 0), (fall + swing, vdd), (rise, vdd), (rise + swing, 0)])
    supply = pwl([(0, 0), (1e-6, vdd)])
    # C1 is held until EN and then BGOOD are high, as after a start of the bias
    enable = pwl([(0, 0), (LOGIC_EN_US * 1e-6, 0), (LOGIC_EN_US * 1e-6 + 2e-9, vdd)])
    bias = pwl([(0, 0), (LOGIC_BGOOD_US * 1e-6, 0), (LOGIC_BGOOD_US * 1e-6 + 2e-9, vdd)])
    lines = [deck_header(env, f"logic release delay, code {code}", temp)]
    lines += [
        f"vdd vdd 0 {supply}",
        f"ven en_source 0 {enable}",
        "ren en_source en 1k",
        f"vbgood bgood_source 0 {bias}",
        f"rbgood bgood_source bgood {DRIVE_OHMS}",
        f"va a_source 0 {drive}",
        "ra_source a_source a 10k",
        "xschmitt vdd 0 a cmp kt_schmitt",
        "xctrl vdd 0 en bgood cmp trim6 trim5 run pa pb ra rb t0 t1 t2 clk rdy kt_ctrl",
        "xswitches 0 c1 c2 r v1 v2 pa pb ra rb kt_switches",
        "cc1 c1 0 2.4p",
        "cc2 c2 0 2.4p",
        "cr r 0 10f",
        "cv1 v1 0 5f",
        "cv2 v2 0 5f",
        "xruninv runb run vdd 0 sg13g2_inv_1",
        "cclk clk 0 20f",
        "crdy rdy 0 10f",
    ]
    for pin in (5, 6):
        level = vdd * ((code >> pin) & 1)
        lines += [f"vtrim{pin} trim{pin}_source 0 {pwl([(0, 0), (1e-6, level)])}",
                  f"rtrim{pin} trim{pin}_source trim{pin} 10k"]
    lines += [
        wire_loads(top_level(), ["cmp", "run", "pa", "pb", "ra", "rb"]),
        ".control",
        "save v(cmp) v(pa) v(pb) v(ra) v(rb) v(temp_probe)",
        # cap the step at 20 ns away from the CMP edges, whose breakpoints and the logic's own edges set finer steps
        f"tran 2n {LOGIC_STOP_US * 1e-6:.6g} 0 20n",
    ]
    lines += record_tail("logic.dat", "v(cmp) v(pa) v(pb) v(ra) v(rb)")
    return "\n".join(lines) + "\n"


def logic_figures(record, vdd):
    time = kt_measure.column(record, "time")
    half = 0.5 * vdd
    fall = LOGIC_FALL_US * 1e-6
    rise = LOGIC_RISE_US * 1e-6
    signal = {name: kt_measure.column(record, name) for name in ("cmp", "pa", "pb", "ra", "rb")}

    # C1 held before BGOOD, phase A before the CMP fall, phase B before the CMP rise
    held = (LOGIC_BGOOD_US - 0.5) * 1e-6
    for moment, levels in ((held, {"pa": 1, "pb": 0, "ra": 1, "rb": 1}),
                           (fall - 0.1e-6, {"pa": 1, "pb": 0, "ra": 0, "rb": 1}),
                           (rise - 0.1e-6, {"pa": 0, "pb": 1, "ra": 1, "rb": 0})):
        for name, level in levels.items():
            value = float(np.interp(moment, time, signal[name]))
            if (value > half) != bool(level):
                raise BenchError(f"{name} is {value:.3f} V at {moment * 1e6:.2f} us, not {'high' if level else 'low'}")
    cmp_fall = first_crossing(time, signal["cmp"], half, fall, False, rise)
    cmp_rise = first_crossing(time, signal["cmp"], half, rise, True)
    release_b = first_crossing(time, signal["rb"], half, cmp_fall, False, rise) - cmp_fall
    release_a = first_crossing(time, signal["ra"], half, cmp_rise, False) - cmp_rise
    return {"release_a": release_a, "release_b": release_b, "t_release": 0.5 * (release_a + release_b)}


# Block runs at one temperature

def block_runs(env, code, temp, reference):
    """Mirror and node runs at one temperature; the reference one adds the LSB ramp and the logic run."""
    tag = f"{temp:g}".replace("-", "m").replace(".", "p")
    fine = code % 32
    other = other_fine_code(fine)

    progress(f"mirror and resistor run at {temp:g} C")
    with timed(f"mirror and resistor run at {temp:g} C"):
        output = kt_sim.run_deck(env["dir"], f"mirror_{tag}", mirror_deck(env, code, temp))
        check_temperature(output, temp)
        check_operating_point(output, "mirror")
        mirror = mirror_figures(parse_mirror(output), code)
        bias = parse_bias(output)
    progress(f"  R {mirror['r_code'] / 1e6:.4f} MOhm, I_R {mirror['i_r'] * 1e9:.3f} nA, ratio {mirror['ratio']:.5f}")

    progress(f"node run at {temp:g} C (fine codes {fine} and {other})")
    with timed(f"node run at {temp:g} C"):
        output = kt_sim.run_deck(env["dir"], f"node_{tag}", node_deck(env, code, other, temp, bias, reference))
        check_temperature(output, temp)
        check_operating_point(output, "node")
        node = node_figures(kt_measure.read_record(os.path.join(env["dir"], "node.dat")), mirror, env["vdd"],
                            parse_swap(output), reference)
    progress(f"  C {node['c_code'] * 1e12:.5f} pF, decisions {node['rise'] * 1e9:.2f} and {node['fall'] * 1e9:.2f} ns, "
             f"V_R {node['v_r'] * 1e3:.3f} mV, start {node['release_step'] * 1e3:.3f} mV from the residue")
    progress(f"  t_d {node['t_d'] * 1e9:.2f} ns, "
             f"V_os {node['v_os'] * 1e3:.3f} mV, R_on {node['r_on'] / 1e3:.2f} kOhm")

    if not reference:
        return mirror, node, None
    node["c_lsb"] = (node["c_code2"] - node["c_other2"]) / (fine - other)

    # The release delay is a few ns of a 30 us period, so it takes no temperature coefficient.
    progress(f"logic run at {temp:g} C")
    with timed(f"logic run at {temp:g} C"):
        output = kt_sim.run_deck(env["dir"], f"logic_{tag}", logic_deck(env, code, temp))
        check_temperature(output, temp)
        logic = logic_figures(kt_measure.read_record(os.path.join(env["dir"], "logic.dat")), env["vdd"])
    progress(f"  release {logic['t_release'] * 1e9:.2f} ns")
    return mirror, node, logic


def check_operating_point(output, name):
    """A transient operating point starts the bias in its kick and the latches anywhere."""
    if "Transient op started" in output:
        raise BenchError(f"the {name} run fell back to a transient operating point")


def check_temperature(output, temp):
    used = kt_sim.used_temperature(output)
    if abs(used - temp) > 1e-6:
        raise BenchError(f"the run used {used:g} C, not {temp:g} C")


def parameters(code, temp, first, second, second_temp):
    """Model parameters at the corner's temperature from the two sets of block runs."""
    mirror, node, logic = first
    mirror2, node2, _ = second
    fine = code % 32
    scale = node["c_code"]
    c_base = scale - node["c_lsb"] * fine
    r_code = mirror["r_code"]
    # the resistor node at the decisions against its DC value I_R * R
    shift = node["v_r"] / (mirror["i_r"] * r_code) - 1.0
    shift2 = node2["v_r"] / (mirror2["i_r"] * mirror2["r_code"]) - 1.0
    # the step at the release, as a charge on the node, so that it scales with the fine code
    release = node["release_step"] * node["c_code"]
    release2 = node2["release_step"] * node2["c_code"]
    return {
        "temp_ref": temp,
        "r_base": mirror["r_base"],
        "r_seg0": mirror["r_seg0"],
        "r_seg1": mirror["r_seg1"],
        "r_seg2": mirror["r_seg2"],
        "tc_r": relative_tc(r_code, mirror2["r_code"], temp, second_temp),
        "c_base": c_base,
        "c_lsb": node["c_lsb"],
        "tc_c": relative_tc(node["c_code"], node2["c_code"], temp, second_temp),
        "i_r": mirror["i_r"],
        "tc_i_r": relative_tc(mirror["i_r"], mirror2["i_r"], temp, second_temp),
        "v_r_shift": shift,
        "tc_v_r_shift": absolute_tc(shift, shift2, temp, second_temp),
        "ratio": mirror["ratio"],
        "tc_ratio": relative_tc(mirror["ratio"], mirror2["ratio"], temp, second_temp),
        "ic_slope": mirror["ic_slope"],
        "r_on": node["r_on"],
        "tc_r_on": relative_tc(node["r_on"], node2["r_on"], temp, second_temp),
        "q_release": release,
        "tc_q_release": absolute_tc(release, release2, temp, second_temp),
        "v_os": node["v_os"],
        "tc_v_os": absolute_tc(node["v_os"], node2["v_os"], temp, second_temp),
        "t_d": node["t_d"],
        "tc_t_d": relative_tc(node["t_d"], node2["t_d"], temp, second_temp),
        "t_release": logic["t_release"],
    }


PARAM_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def write_params(path, values):
    with open(path, "w") as handle:
        handle.write("# kt_osc parameters, written by scripts/model_bench.py from the block runs\n")
        for name, value in values.items():
            if not np.isfinite(value):
                raise BenchError(f"parameter {name} is not finite")
            handle.write(f"{name} = {value:.10g}\n")


def read_params(text):
    """Parameters of a file in the model's format; any other line is an error."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = PARAM_LINE.match(line)
        if not match:
            raise BenchError(f"line {number} is not 'name = value': {line!r}")
        values[match.group(1)] = float(match.group(2))
    return values


# Model run in Icarus

RISE_LINE = re.compile(r"^kt_period_tb: rise (\d+) at ([-+0-9.eE]+) ns$")


def parse_rises(text, needed):
    """Rising CLK edge times, in seconds, that the period testbench printed."""
    rises = []
    for line in text.splitlines():
        if line.startswith("kt_period_tb: rise"):
            match = RISE_LINE.match(line.strip())
            if not match:
                raise BenchError(f"unreadable testbench line {line!r}")
            if int(match.group(1)) != len(rises):
                raise BenchError(f"rise {match.group(1)} out of order")
            rises.append(float(match.group(2)) * 1e-9)
    if re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)", text) or "kt_period_tb: done" not in text:
        raise BenchError("the model run did not finish cleanly")
    if len(rises) < needed:
        raise BenchError(f"the model gave {len(rises)} rising edges, {needed} are needed")
    return np.array(rises)


def run_model(env, code, temp, vdd, params_path):
    folder = env["dir"]
    program = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, name) for name in MODEL_SOURCES]
    sources += [os.path.join(STDCELL, "sg13g2_stdcell.v"), os.path.join(STDCELL, "sg13g2_udp.v")]
    for path in sources:
        if not os.path.exists(path):
            raise BenchError(f"missing model source {path}")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "kt_period_tb", "-o", program] + sources,
                              cwd=folder, capture_output=True, text=True)
    # the kit's cells carry specify paths that Icarus skips with a note
    notes = [line for line in compiled.stderr.splitlines() if line.strip() and "sorry: ifnone" not in line]
    if compiled.returncode != 0 or notes:
        raise BenchError("iverilog failed: " + " ".join(notes[:5]))
    needed = SKIP + COUNT + 1
    run = subprocess.run(["vvp", "-n", program, f"+params={params_path}", f"+code={code}",
                          f"+temp={temp:g}", f"+vdd={vdd:g}", f"+rises={needed}"],
                         cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed (exit {run.returncode}), see model.log")
    return period_from_rises(parse_rises(run.stdout, needed))


# model parameters printed with the figures, in the unit of their name
PRINTED_PARAMETERS = (
    ("r_base", "mohm", 1e-6), ("r_seg0", "mohm", 1e-6), ("r_seg1", "mohm", 1e-6), ("r_seg2", "mohm", 1e-6),
    ("tc_r", "ppm", 1e6), ("v_r_shift", "pct", 100), ("c_lsb", "ff", 1e15), ("tc_c", "ppm", 1e6),
    ("i_r", "na", 1e9), ("tc_i_r", "ppm", 1e6), ("ratio", "", 1), ("tc_ratio", "ppm", 1e6),
    ("ic_slope", "pct_per_v", 100), ("r_on", "kohm", 1e-3), ("q_release", "fc", 1e15), ("t_d", "ns", 1e9), ("tc_t_d", "ppm", 1e6),
    ("v_os", "mv", 1e3), ("t_release", "ns", 1e9),
)


def main():
    start = time.monotonic()
    try:
        env = kt_sim.environment()
        code = osc_bench.trim_code()
        temp = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None
        if temp is None:
            raise BenchError("not set: SIGNOFF_TEMP")
        other_temp = second_temperature(temp)
        progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {env['vdd']:g} V, {temp:g} C, code {code}")

        # run the blocks at both temperatures
        first = block_runs(env, code, temp, True)
        second = block_runs(env, code, other_temp, False)
        values = parameters(code, temp, first, second, other_temp)
        params_path = os.path.join(env["dir"], "kt_osc.params")
        write_params(params_path, values)
        progress(f"parameters in {params_path}")

        # run the model, then the transistors
        with timed("model run"):
            model = run_model(env, code, temp, env["vdd"], params_path)
        progress(f"model period {model * 1e6:.5f} us")
        with timed("oscillator run"):
            transistor = kt_sim.oscillate(env, code, "osc", STEADY_US)
        progress(f"transistor period {transistor['period_us']:.5f} us")
    except (BenchError, kt_sim.SimulationError, kt_measure.MeasureError, OSError, ValueError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1

    mirror, node, logic = first
    transistor_us = transistor["period_us"]
    figures = {
        "period_us": model * 1e6,
        "transistor_period_us": transistor_us,
        "period_err_pct": 100.0 * abs(model * 1e6 - transistor_us) / transistor_us,
        "r_code_mohm": mirror["r_code"] / 1e6,
        "v_r_mv": node["v_r"] * 1e3,
        "c_code_pf": node["c_code"] * 1e12,
        "c_node_pf": node["c_node"] * 1e12,
        "residue_mv": node["residue"] * 1e3,
        "release_step_mv": node["release_step"] * 1e3,
    }
    figures.update({f"{name}_{unit}" if unit else name: values[name] * scale
                    for name, unit, scale in PRINTED_PARAMETERS})
    figures.update({"temp_c": temp, "second_temp_c": other_temp, "step_ns": transistor["step_ns"]})
    progress(f"whole bench took {time.monotonic() - start:.1f} s")
    kt_measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
