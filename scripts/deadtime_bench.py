#!/usr/bin/env python3
"""Break-before-make dead times of the switch drivers on transistors"""

import os
import sys

import numpy as np

import kt_measure
import kt_sim
import osc_bench

# Switch threshold: the gate voltage at which one device of a kt_switches
# stack, source and bulk at 0 V and drain at 50 mV, passes 100 nA per square.
# A capacitor being reset or connected sits at 0 V, the lowest level that any
# switch passes, so this is the lowest threshold of each stack. It makes a
# break-before-make gap look shortest and is exact for S1, S4, S5 and S6 at
# the moment they connect or release a capacitor.
THRESHOLD_VDS = 0.05
CURRENT_PER_SQUARE = 100e-9
PASS_DEVICE = {"w": 0.3e-6, "l": 0.13e-6}
RESET_DEVICE = {"w": 0.5e-6, "l": 0.13e-6}
THRESHOLD_STEP = "1m"

# Edges of the comparator output are measured between these fractions of the supply.
EDGE_LOW = 0.2
EDGE_HIGH = 0.8

# The ramp reaches the Schmitt trigger through about 1/gm of the comparator's
# output device at its 40 nA. EN and BGOOD come through a driver's
# resistance, and the trim pins through 10 kOhm as in the oscillator fixture.
SOURCE_OHMS = "1meg"
DRIVE_OHMS = "1k"
TRIM_OHMS = "10k"

# The dead-time run starts from a supply ramp in phase B with BGOOD low, so
# RA and RB hold both capacitors at ground while the bias starts. BGOOD rises
# at the release and frees C2. The bias must raise its own BGOOD a margin
# before the release. The operating point of the whole deck fails at ss_cold
# (see the note on the dead-time bench operating point).
SUPPLY_RAMP = 1e-6
RELEASE = 50e-6
BIAS_MARGIN = 10e-6
BGOOD_EDGE = 2e-9

# Runs stop this long after the last edge, and the comparator run gives up here.
TAIL = 1e-6
EDGE_STOP_US = 60

# Largest steps, tried in order when a run stalls, with the charge tolerance
# of the oscillator runs (see the note on the phase-swap timestep).
STEPS = ("20n", "10n")
OPTIONS = ".option chgtol=1e-16"

# Wire loads between blocks, as in the top level, and the fixture's CLK and RDY loads.
WIRES = """Cw_vbp vbp vdd 5f
Cw_iref iref vdd 5f
Cw_r r 0 5f
Cw_v1 v1 0 2f
Cw_v2 v2 0 2f
Cw_cmpout cmpout 0 1f
Cw_cmp cmp 0 2f
Cw_run run 0 3f
Cw_bgood bgood 0 2f
Cw_bias_bgood bias_bgood 0 2f
Cw_pa pa 0 2f
Cw_pb pb 0 2f
Cw_ra ra 0 2f
Cw_rb rb 0 2f
Cclk clk 0 20f
Crdy rdy 0 10f"""

# Gate crossings at each CMP edge: signal, direction, device that it drives.
# CMP falls as the comparator output rises, which starts phase B.
TO_PHASE_A = {"pb": ("fall", "pass"), "pa": ("rise", "pass"), "rb": ("rise", "reset"), "ra": ("fall", "reset")}
TO_PHASE_B = {"pa": ("fall", "pass"), "pb": ("rise", "pass"), "ra": ("rise", "reset"), "rb": ("fall", "reset")}

# Dead times: name, CMP edge, earlier event, later event. Each is positive
# when the required order holds.
DEAD_TIMES = (
    ("pa_fall_pb_rise_ns", "to_phase_b", "pa", "pb"),
    ("pb_fall_pa_rise_ns", "to_phase_a", "pb", "pa"),
    ("pb_rise_rb_fall_ns", "to_phase_b", "pb", "rb"),
    ("pa_rise_ra_fall_ns", "to_phase_a", "pa", "ra"),
)


def progress(message):
    print(f"deadtime_bench: {message}", file=sys.stderr, flush=True)


def trim_levels(code, supply):
    """Trim pin drive levels, TRIM6 first."""
    return {f"trim{bit}": supply * ((code >> bit) & 1) for bit in range(6, -1, -1)}


def coarse_levels(code, supply):
    """T0 to T2 as kt_ctrl decodes them, for the comparator run that has no logic."""
    trim6, trim5 = (code >> 6) & 1, (code >> 5) & 1
    return {"t0": supply * (1 - (trim6 | trim5)), "t1": supply * (1 - trim6), "t2": supply * (1 - (trim6 & trim5))}


def driven(levels, ohms, ramp=None):
    """Sources through a resistance, either constant or rising with the supply ramp."""
    lines = []
    for node, level in levels.items():
        value = f"{level:g}" if ramp is None else f"pwl(0 0 {ramp:g} {level:g})"
        lines.append(f"v{node} {node}_source 0 {value}")
        lines.append(f"r{node} {node}_source {node} {ohms}")
    return "\n".join(lines)


def threshold_deck(env):
    vdd = env["vdd"]
    return f"""* switch device thresholds
.include "{env['header']}"
vgate gate 0 0
vdrain_pass drain_pass 0 {THRESHOLD_VDS:g}
vdrain_reset drain_reset 0 {THRESHOLD_VDS:g}
xpass drain_pass gate 0 0 sg13_lv_nmos w={PASS_DEVICE['w']:g} l={PASS_DEVICE['l']:g} ng=1
xreset drain_reset gate 0 0 sg13_lv_nmos w={RESET_DEVICE['w']:g} l={RESET_DEVICE['l']:g} ng=1
.control
dc vgate 0 {vdd:g} {THRESHOLD_STEP}
let pass = -i(vdrain_pass)
let reset = -i(vdrain_reset)
set wr_singlescale
set wr_vecnames
wrdata threshold.dat pass reset
rusage time
.endc
.end
"""


def core(code, supply, ramp=None):
    """Bias, mirrors, resistor and capacitor arrays as the top level joins them."""
    return f"""xbias vdd 0 run vbp iref bias_bgood kt_bias
xmirrors vdd iref r c1 c2 kt_mirrors
xrarray r 0 t0 t1 t2 kt_rarray
xcarray1 c1 0 trim0 trim1 trim2 trim3 trim4 kt_carray
xcarray2 c2 0 trim0 trim1 trim2 trim3 trim4 kt_carray
{driven({key: value for key, value in trim_levels(code, supply).items() if key not in ("trim6", "trim5")}, TRIM_OHMS, ramp)}"""


def edge_deck(env, code, step):
    """Both comparator output edges, C1 and C2 charged from 0 V against the resistor node."""
    vdd = env["vdd"]
    return f"""* comparator output edges
.include "{env['header']}"
.include "{env['netlist']}"
{OPTIONS}
vdd vdd 0 {vdd:g}
{core(code, vdd)}
{driven(coarse_levels(code, vdd), TRIM_OHMS)}
xrun run 0 vdd 0 sg13g2_inv_1
Cw_run run 0 3f
Cw_vbp vbp vdd 5f
Cw_iref iref vdd 5f
Cw_r r 0 5f

* C1 rises through R: OUT rises
xcmprise vdd 0 c1 r vbp run outrise kt_cmp
xschmittrise vdd 0 outrise yrise kt_schmitt
xphaserise phaserise yrise vdd 0 sg13g2_inv_2
Cw_outrise outrise 0 1f
Cw_yrise yrise 0 3f

* C2 rises through R: OUT falls
xcmpfall vdd 0 r c2 vbp run outfall kt_cmp
xschmittfall vdd 0 outfall yfall kt_schmitt
xphasefall phasefall yfall vdd 0 sg13g2_inv_2
Cw_outfall outfall 0 1f
Cw_yfall yfall 0 3f

.ic v(c1)=0 v(c2)=0
.save v(outrise) v(outfall) v(c1) v(c2) v(r)
.control
stop when v(outrise) > {0.9 * vdd:g}
tran {step} {EDGE_STOP_US}u 0 {step}
if v(outfall)[length(time) - 1] > {0.1 * vdd:g}
  delete all
  stop when v(outfall) < {0.1 * vdd:g}
  resume
end
set wr_singlescale
set wr_vecnames
wrdata edges.dat v(outrise) v(outfall) v(c1) v(c2) v(r)
rusage time
.endc
.end
"""


def ramp_source(vdd, edges):
    """PWL of the comparator output: high in phase B from the supply ramp, then its own falling and rising edge."""
    points = [(0.0, 0.0), (SUPPLY_RAMP, vdd), (edges["fall_start"], vdd), (edges["fall_end"], 0.0),
              (edges["rise_start"], 0.0), (edges["rise_end"], vdd)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise kt_measure.MeasureError("the comparator output edges start before the supply ramp ends")
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def bgood_source(vdd, release=RELEASE):
    """PWL of BGOOD: low through the supply ramp and the bias start, rising at the release."""
    return f"pwl(0 0 {release:.6e} 0 {release + BGOOD_EDGE:.6e} {vdd:g})"


def deadtime_deck(env, code, edges, step):
    """The logic driving its switches, with CMP from the Schmitt trigger on the comparator's edges."""
    vdd = env["vdd"]
    trims = trim_levels(code, vdd)
    return f"""* switch driver dead times
.include "{env['header']}"
.include "{env['netlist']}"
{OPTIONS}
vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {vdd:g})
{core(code, vdd, SUPPLY_RAMP)}
xswitches 0 c1 c2 r v1 v2 pa pb ra rb kt_switches

* comparator on V1 and V2, with its next stage
xcmp vdd 0 v1 v2 vbp run cmp_load kt_cmp
xcmp_load vdd 0 cmp_load cmp_load_y kt_schmitt
xcmp_load_phase cmp_load_phase cmp_load_y vdd 0 sg13g2_inv_2

* comparator output edges into the Schmitt trigger
vcmpout cmpout_source 0 {ramp_source(vdd, edges)}
rcmpout cmpout_source cmpout {SOURCE_OHMS}
xschmitt vdd 0 cmpout cmp kt_schmitt

* logic
{driven({"en": vdd}, DRIVE_OHMS, SUPPLY_RAMP)}
vbgood bgood_source 0 {bgood_source(vdd)}
rbgood bgood_source bgood {DRIVE_OHMS}
{driven({"trim6": trims["trim6"], "trim5": trims["trim5"]}, TRIM_OHMS, SUPPLY_RAMP)}
xctrl vdd 0 en bgood cmp trim6 trim5 run pa pb ra rb t0 t1 t2 clk rdy kt_ctrl
{WIRES}

.save v(pa) v(pb) v(ra) v(rb) v(cmp) v(c1) v(c2) v(r) v(bias_bgood)
.control
tran {step} {edges['stop']:.6e} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata deadtime.dat v(pa) v(pb) v(ra) v(rb) v(cmp) v(c1) v(c2) v(r) v(bias_bgood)
rusage time
.endc
.end
"""


def threshold(gate, current, target):
    """Gate voltage at which a rising drain current reaches the target, interpolated in log current."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(gate) < 2 or len(gate) != len(current):
        raise kt_measure.MeasureError("the threshold sweep is empty or ragged")
    if target <= 0 or not np.all(np.isfinite(current)):
        raise kt_measure.MeasureError("the threshold sweep or its target is not usable")
    if np.any(np.diff(gate) <= 0):
        raise kt_measure.MeasureError("the gate sweep does not rise")
    above = current >= target
    if above[0] or not above[-1]:
        raise kt_measure.MeasureError(f"the drain current never rises through {target:.3g} A in the sweep")
    index = int(np.argmax(above))
    if np.any(~above[index:]):
        raise kt_measure.MeasureError("the drain current falls back below the target")
    low, high = max(current[index - 1], 1e-30), current[index]
    fraction = (np.log(target) - np.log(low)) / (np.log(high) - np.log(low))
    return float(gate[index - 1] + fraction * (gate[index] - gate[index - 1]))


def thresholds(record):
    gate = kt_measure.column(record, "v-sweep")
    return {
        "pass": threshold(gate, kt_measure.column(record, "pass"),
                          CURRENT_PER_SQUARE * PASS_DEVICE["w"] / PASS_DEVICE["l"]),
        "reset": threshold(gate, kt_measure.column(record, "reset"),
                           CURRENT_PER_SQUARE * RESET_DEVICE["w"] / RESET_DEVICE["l"]),
    }


def one_crossing(time, signal, level, rising, what):
    found = kt_measure.crossings(time, signal, level, rising)
    if len(found) != 1:
        raise kt_measure.MeasureError(f"{what} crosses {level:.3f} V {len(found)} times {'rising' if rising else 'falling'}, once is needed")
    return float(found[0])


def comparator_edges(record, supply):
    """Start, 20% to 80% time and direction of both comparator output edges."""
    time = kt_measure.column(record, "time")
    edges = {}
    for name, rising in (("outrise", True), ("outfall", False)):
        signal = kt_measure.column(record, name)
        low = one_crossing(time, signal, EDGE_LOW * supply, rising, name)
        high = one_crossing(time, signal, EDGE_HIGH * supply, rising, name)
        span = high - low if rising else low - high
        if span <= 0:
            raise kt_measure.MeasureError(f"{name} passes its edge levels out of order")
        edges[name] = {"first": min(low, high), "span": span}
    return edges


def ramp_times(edges, release=RELEASE):
    """Times of the ramp's two edges after the release of C2: the fall when C2 crosses, the rise one C1 ramp later."""
    fall, rise = edges["outfall"], edges["outrise"]
    fall_full = fall["span"] / (EDGE_HIGH - EDGE_LOW)
    rise_full = rise["span"] / (EDGE_HIGH - EDGE_LOW)
    after_release = fall["first"] - (1 - EDGE_HIGH) * fall_full
    if after_release <= 0:
        raise kt_measure.MeasureError("the comparator output fell before the run began")
    fall_start = release + after_release
    rise_start = fall_start + fall_full + rise["first"] - EDGE_LOW * rise_full
    return {
        "fall_start": fall_start,
        "fall_end": fall_start + fall_full,
        "rise_start": rise_start,
        "rise_end": rise_start + rise_full,
        "stop": rise_start + rise_full + TAIL,
    }


def gate_events(record, windows, levels, supply):
    """Threshold crossing of every switch gate at each CMP edge, checked for a single clean edge."""
    time = kt_measure.column(record, "time")
    events = {}
    for edge, (start, stop, expected) in windows.items():
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 3:
            raise kt_measure.MeasureError(f"the record holds no samples around the {edge} edge")
        events[edge] = {}
        for name, (direction, device) in expected.items():
            signal = kt_measure.column(record, name)[inside]
            rising = direction == "rise"
            where = f"{name.upper()} at the {edge.replace('_', ' ')} edge"
            if (signal[0] > 0.5 * supply) == rising or (signal[-1] > 0.5 * supply) != rising:
                raise kt_measure.MeasureError(f"{where} does not {direction} from rail to rail")
            events[edge][name] = one_crossing(time[inside], signal, levels[device], rising, where)
            for other in ("pass", "reset"):
                one_crossing(time[inside], signal, levels[other], rising, where)
    return events


def schmitt_edges(record, windows, supply):
    """20% to 80% time of CMP at each edge: rising into phase A, falling into phase B."""
    time = kt_measure.column(record, "time")
    cmp = kt_measure.column(record, "cmp")
    spans = {}
    for edge, rising in (("to_phase_a", True), ("to_phase_b", False)):
        start, stop, _ = windows[edge]
        inside = (time >= start) & (time <= stop)
        low = one_crossing(time[inside], cmp[inside], EDGE_LOW * supply, rising, f"CMP at the {edge} edge")
        high = one_crossing(time[inside], cmp[inside], EDGE_HIGH * supply, rising, f"CMP at the {edge} edge")
        spans[edge] = abs(high - low)
    return spans


def bias_running(record, release, supply):
    """Time at which the bias's own BGOOD last rose, which must come a margin before the release."""
    time = kt_measure.column(record, "time")
    bgood = kt_measure.column(record, "bias_bgood")
    rises = kt_measure.crossings(time, bgood, 0.5 * supply, True)
    if len(rises) == 0:
        raise kt_measure.MeasureError("the bias never raised its BGOOD")
    held = time >= release - BIAS_MARGIN
    if rises[-1] > release - BIAS_MARGIN or np.any(bgood[held] < 0.5 * supply):
        raise kt_measure.MeasureError(f"the bias BGOOD is not high from {(release - BIAS_MARGIN) * 1e6:.0f} us on")
    return float(rises[-1])


def dead_times(events):
    figures = {}
    for name, edge, first, second in DEAD_TIMES:
        if edge not in events or first not in events[edge] or second not in events[edge]:
            raise kt_measure.MeasureError(f"{name} lacks a gate crossing")
        figures[name] = 1e9 * (events[edge][second] - events[edge][first])
    figures["min_ns"] = min(figures.values())
    return figures


def run(env, name, build):
    """Run a deck, repeating it once with a shorter step if it stalls."""
    for step in STEPS:
        try:
            kt_sim.run_deck(env["dir"], name, build(step))
        except kt_sim.StallError as error:
            progress(f"{error} with a {step} step")
            continue
        progress(f"{name} ran with a {step} step")
        return kt_measure.read_record(os.path.join(env["dir"], f"{name}.dat"))
    raise kt_sim.SimulationError(f"{name} stalled with every step")


def main():
    try:
        env = kt_sim.environment()
        code = osc_bench.trim_code()
        vdd = env["vdd"]
        progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd:g} V, "
                 f"{os.environ.get('SIGNOFF_TEMP', '?')} C, code {code}")

        # derive the switch thresholds
        kt_sim.run_deck(env["dir"], "threshold", threshold_deck(env))
        levels = thresholds(kt_measure.read_record(os.path.join(env["dir"], "threshold.dat")))
        progress(f"thresholds {levels['pass']:.4f} V (S1 to S4), {levels['reset']:.4f} V (S5, S6)")

        # measure the comparator's own output edges
        record = run(env, "edges", lambda step: edge_deck(env, code, step))
        edges = comparator_edges(record, vdd)
        times = ramp_times(edges)
        progress(f"comparator edges {edges['outrise']['span'] * 1e9:.1f} ns rising, "
                 f"{edges['outfall']['span'] * 1e9:.1f} ns falling ({EDGE_LOW:.0%} to {EDGE_HIGH:.0%})")

        # run the logic and its switches through both CMP edges
        record = run(env, "deadtime", lambda step: deadtime_deck(env, code, times, step))
        windows = {
            "to_phase_a": (times["fall_start"], times["rise_start"], TO_PHASE_A),
            "to_phase_b": (times["rise_start"], times["stop"], TO_PHASE_B),
        }
        bias_ready = bias_running(record, RELEASE, vdd)
        progress(f"bias BGOOD rose at {bias_ready * 1e6:.1f} us, C2 released at {RELEASE * 1e6:.0f} us")
        figures = dead_times(gate_events(record, windows, levels, vdd))
        schmitt = schmitt_edges(record, windows, vdd)
    except (kt_sim.SimulationError, kt_measure.MeasureError) as error:
        print(f"deadtime_bench: {error}", file=sys.stderr)
        return 1

    figures["vth_pass_v"] = levels["pass"]
    figures["vth_reset_v"] = levels["reset"]
    figures["cmp_rise_ns"] = edges["outrise"]["span"] * 1e9
    figures["cmp_fall_ns"] = edges["outfall"]["span"] * 1e9
    figures["schmitt_rise_ns"] = schmitt["to_phase_a"] * 1e9
    figures["schmitt_fall_ns"] = schmitt["to_phase_b"] * 1e9
    figures["bias_ready_us"] = bias_ready * 1e6
    kt_measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
