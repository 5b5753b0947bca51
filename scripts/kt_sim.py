#!/usr/bin/env python3
"""Full-oscillator runs for command benches"""

import os
import re
import subprocess

import kt_measure

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# Solver settings, tried in order. A short step keeps the first Newton
# iterate of each phase swap close to the solution: the PSP models have no
# iteration limiting, and an iterate that overflows stops the run for good
# (see the note on the phase-swap timestep). The 20 ns step ran 38 of the 39
# settled runs of the case set at two thirds of the cost of the 10 ns step,
# which ran the last one, so a run that stalls at 20 ns is repeated at 10 ns.
SETTINGS = (
    {"step": "20n", "chgtol": "1e-16", "trtol": "7", "method": "gear"},
    {"step": "10n", "chgtol": "1e-16", "trtol": "7", "method": "gear"},
)

# A settled run has the supply up and EN high from t = 0. Its operating point
# holds C1 and C2 at ground and CMP high, so the core starts a whole phase A at
# t = 0 with the bias and the mirror gate line at their operating point. CMP is
# held because phase B with both capacitors at ground is an operating point too.
SETTLED = "settled"
HELD_AT_START = (("xdut.c1", 0.0), ("xdut.c2", 0.0), ("xdut.cmp", 1.0))

# A ramped run raises the supply from 0 V in 1 us, where the operating point is
# trivial, and EN at 2 us, as a host does from power-up.
RAMPED = "ramped"
SUPPLY_RAMP = "1u"
ENABLE_RISE = "2u"

# EN stays high after it rises unless a run gives its own low interval.
ENABLE_HELD = (1.0, 2.0)

# The operating point with the supply up diverged at ss in gmin stepping,
# source stepping and the transient fallback alike. A first run finds it by
# source stepping alone with a shunt from every node to ground, and its node
# voltages become the nodesets of the run itself, which has no shunt. At ss,
# 27 C and 1.2 V the run with 1 TOhm diverged in kt_bias while 100 GOhm and
# 10 GOhm converged, so a failed run is repeated with the next shunt.
OPERATING_SHUNTS = ("1e12", "1e11", "1e10")

# state of a settled start at its first point: logic levels, grounded nodes,
# and bias nodes against their mean over a whole running period
START_LEVELS = {"xdut.bgood": True, "xdut.run": True, "xdut.cmp": True, "xdut.xbias.kickb": True,
                "xdut.xbias.boost": False}
START_GROUNDED = ("xdut.c1", "xdut.c2")
START_RUNNING = ("xdut.vbp", "xdut.iref")
GROUND_TOLERANCE = 1e-3
RUNNING_TOLERANCE = 3e-3

# The bias and the mirror gate line carry a ripple between the phases and
# settle to it over a few periods from any start, so a steady figure comes from
# the fourth whole period after the first CLK rise.
SETTLED_SKIP = 3

STALL = re.compile(r"(?i)timestep too small")
FAILURE = re.compile(r"(?im)^\s*error\b|fatal|aborted|no such vector")

# A failed operating point goes on as a transient one, which can leave the
# bias latches and the phase anywhere, so it fails the run.
OPERATING_POINT_LOST = re.compile(r"(?i)transient op started|operating point could not")


class SimulationError(Exception):
    pass


class StallError(SimulationError):
    pass


def environment():
    """Header, netlist, work folder and supply that signoff hands to a command bench."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "dir": "SIGNOFF_DIR", "vdd": "SIGNOFF_VDD"}
    found = {key: os.environ.get(name) for key, name in names.items()}
    missing = [names[key] for key, value in found.items() if not value]
    if missing:
        raise SimulationError(f"not set: {' '.join(missing)}")
    for key in ("header", "netlist"):
        if not os.path.exists(found[key]):
            raise SimulationError(f"{names[key]} names a missing file {found[key]}")
    try:
        found["vdd"] = float(found["vdd"])
    except ValueError:
        raise SimulationError(f"SIGNOFF_VDD is not a number: {found['vdd']!r}")
    return found


def circuit_lines(env, code, title, setting, temp, supply, enable_low, start, options=""):
    """Title, models, options, netlist, fixture and start of an oscillator deck."""
    fall, rise = ENABLE_HELD if enable_low is None else enable_low
    if not 0 < fall < rise:
        raise SimulationError(f"EN low interval {fall:g} s to {rise:g} s is not ordered")
    if start not in (SETTLED, RAMPED):
        raise SimulationError(f"unknown start {start!r}")
    lines = [title, f'.include "{env["header"]}"']
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [
        f".option chgtol={setting['chgtol']} trtol={setting['trtol']} method={setting['method']}{options}",
        f'.include "{env["netlist"]}"',
        f".param code={code:d} vsup={supply:g}",
    ]
    if start == SETTLED:
        lines.append(f".param vstart={supply:g} tramp={SUPPLY_RAMP} enstart={supply:g} ten={ENABLE_RISE}")
    else:
        lines.append(f".param vstart=0 tramp={SUPPLY_RAMP} enstart=0 ten={ENABLE_RISE}")
    lines += [
        f".param toff={fall:.12g} ton={rise:.12g}",
        f'.include "{ROOT}/cells/koho_tick.sp"',
        f'.include "{ROOT}/benches/fixture.sp"',
    ]
    if start == SETTLED:
        # held in the operating point only, released at t = 0
        lines.append(".ic " + " ".join(f"v({node})={level * supply:g}" for node, level in HELD_AT_START))
    return lines


def operating_point_deck(env, code, tag, setting, temp=None, vdd=None, shunt=OPERATING_SHUNTS[0]):
    """The settled operating point found with a shunt on every node, its node voltages written out."""
    supply = env["vdd"] if vdd is None else vdd
    lines = circuit_lines(env, code, f"KOHO-TICK operating point, code {code}, {tag}", setting, temp, supply,
                          None, SETTLED, f" rshunt={shunt} gminsteps=0")
    lines += [
        ".control",
        "save v(clk)",
        "tran 1n 1n",
        f"wrnodev {tag}.nodes",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def nodesets(path):
    """.nodeset lines for every node of the macro in a wrnodev file, except those held by .ic."""
    if not os.path.exists(path):
        raise SimulationError(f"the operating point run wrote no {path}")
    held = {node for node, _ in HELD_AT_START}
    found = []
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"\.ic v\((\S+)\) = (\S+)", line.strip())
            if not match or not match.group(1).startswith("xdut.") or match.group(1) in held:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{path}: no voltage in {line.strip()!r}")
            if value != value or abs(value) > 10:
                raise SimulationError(f"{path}: {match.group(1)} is at {value:g} V")
            found.append(f"+ v({match.group(1)})={value:.6g}")
    if len(found) < len(START_LEVELS):
        raise SimulationError(f"{path}: {len(found)} nodes of the macro")
    return [".nodeset"] + found


def oscillator_deck(env, code, tag, stop_us, rises, setting, temp=None, vdd=None, enable_low=None, start=SETTLED,
                    guesses=(), end_on_fall=False, toggle=None, early=None):
    """One oscillator transient at a trim code, stopped at a count of CLK rising edges.

    end_on_fall runs on to the CLK fall after the last rise. toggle = (rise, delay, low) lets EN fall
    that long after that CLK rise and rise again after the low time. early = (rise, lowest, highest)
    stops the run at that rise when the frequency of the period it ends lies outside the range (Hz)."""
    supply = env["vdd"] if vdd is None else vdd
    # Stop past the edge's middle, so the last edge is whole for the measurement.
    high, low = 0.8 * supply, 0.2 * supply
    lines = circuit_lines(env, code, f"KOHO-TICK oscillator, code {code}, {tag}", setting, temp, supply, enable_low,
                          start)
    lines += list(guesses)
    saved = ["v(clk)", "i(vdd)", "v(en)"]
    if start == SETTLED:
        saved += [f"v({node})" for node in (*START_LEVELS, *START_GROUNDED, *START_RUNNING)]
    lines += [
        "Btemp temp_probe 0 v=temper",
        "Rtemp temp_probe 0 1meg",
        ".control",
        f"save {' '.join(saved)} v(temp_probe)",
        # stop at each rising edge of CLK, then at the fall after it
        f"stop when v(clk) > {high:g}",
        f"tran {setting['step']} {stop_us:g}u",
        "let rises = 1",
        "let now = time[length(time) - 1]",
        f'echo "$&now $&rises" > {tag}.progress',
        f"while rises < {rises:d}",
        "  let previous = now",
        "  let now = time[length(time) - 1]",
        f"  if now > {stop_us * 0.999e-6:g}",
        "    break",
        "  end",
        "  delete all",
        f"  stop when v(clk) < {low:g}",
        "  resume",
        "  delete all",
        f"  stop when v(clk) > {high:g}",
        "  resume",
        "  let rises = rises + 1",
        "  let now = time[length(time) - 1]",
        f'  echo "$&now $&rises" > {tag}.progress',
    ]
    lines += toggle_lines(toggle, supply) + early_lines(early)
    lines += [
        "end",
    ]
    if end_on_fall:
        lines += ["delete all", f"stop when v(clk) < {low:g}", "resume"]
    lines += [
        "delete all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {tag}.dat {' '.join(saved)}",
        "let used = v(temp_probe)[0]",
        'echo "temper = $&used"',
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def toggle_lines(toggle, supply):
    """Control lines that move the EN edges of the fixture to a CLK rise that the run has reached."""
    if toggle is None:
        return []
    rise, delay, low = toggle
    if rise < 2 or delay <= 0 or low <= 0:
        raise SimulationError(f"EN toggle {toggle!r} needs a rise of 2 or later and positive times")
    # ngspice takes the new EN waveform at once, but places no time point on
    # its edges, so each edge is as long as the time step there.
    return [
        f"  if rises eq {rise:d}",
        f"    let enable_fall = now + {delay:.6g}",
        "    let enable_low = enable_fall + 2n",
        f"    let enable_rise = enable_fall + {low:.6g}",
        "    let enable_high = enable_rise + 2n",
        f"    alter @ven[pwl] = [ 0 {supply:g} $&enable_fall {supply:g} $&enable_low 0 $&enable_rise 0 "
        f"$&enable_high {supply:g} ]",
        "  end",
    ]


def early_lines(early):
    """Control lines that stop a run at a CLK rise when the period it ends is out of a frequency range."""
    if early is None:
        return []
    rise, lowest, highest = early
    if rise < 2 or not 0 < lowest < highest:
        raise SimulationError(f"early stop {early!r} needs a rise of 2 or later and an ordered range")
    return [
        f"  if rises eq {rise:d}",
        "    let estimate = 1 / (now - previous)",
        f"    if estimate < {lowest:.9g}",
        "      break",
        "    end",
        f"    if estimate > {highest:.9g}",
        "      break",
        "    end",
        "  end",
    ]


def run_deck(folder, name, text):
    """Run one ngspice deck in the folder; return its log, or raise on any failure."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    check_log(output, status.returncode, f"{deck}, see {log}")
    return output


def check_log(output, returncode, where):
    """Raise on a stalled or failed run; warnings such as gmin stepping notes pass."""
    if OPERATING_POINT_LOST.search(output):
        raise SimulationError(f"the operating point failed on {where}")
    if STALL.search(output):
        raise StallError(f"ngspice stalled on {where}")
    if returncode != 0 or FAILURE.search(output):
        raise SimulationError(f"ngspice failed on {where}")


def used_temperature(output):
    """The temperature that ngspice reports for the run."""
    match = re.search(r"(?im)^\s*temper\s*=\s*([-+0-9.eE]+)", output)
    if not match:
        raise SimulationError("the run did not report its temperature")
    return float(match.group(1))


def describe(setting):
    """The solver setting in words, for the bench's log."""
    return f"{setting['method']}, step {setting['step']}, chgtol {setting['chgtol']}, trtol {setting['trtol']}"


def step_ns(setting):
    """The largest step of a setting, in ns."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)n", setting["step"])
    if not match:
        raise SimulationError(f"step {setting['step']!r} is not given in ns")
    return float(match.group(1))


def record(env, code, tag, stop_us, rises, temp=None, vdd=None, settings=SETTINGS, enable_low=None, start=SETTLED,
           end_on_fall=False, toggle=None, early=None):
    """Run the oscillator, repeating a stalled run with the next setting; any other failure stops at once."""
    guesses = ()
    if start == SETTLED:
        guesses = settled_nodesets(env, code, tag, settings[0], temp, vdd)
    for number, setting in enumerate(settings, start=1):
        name = f"{tag}_try{number}"
        try:
            deck = oscillator_deck(env, code, name, stop_us, rises, setting, temp, vdd, enable_low, start, guesses,
                                   end_on_fall, toggle, early)
            output = run_deck(env["dir"], name, deck)
        except StallError as error:
            print(f"kt_sim: {error} with {describe(setting)}", flush=True)
            continue
        print(f"kt_sim: {tag} ran with {describe(setting)}", flush=True)
        data = kt_measure.read_record(os.path.join(env["dir"], f"{name}.dat"))
        if start == SETTLED:
            fall = enable_low[0] if enable_low is not None else enable_fall(data) if toggle is not None else None
            check_start(data, env["vdd"] if vdd is None else vdd, tag, fall)
        return data, used_temperature(output), step_ns(setting)
    raise SimulationError(f"{tag} stalled with every solver setting")


def settled_nodesets(env, code, tag, setting, temp=None, vdd=None, shunts=OPERATING_SHUNTS):
    """Nodesets of a settled start from the first shunted operating-point run that converges."""
    for shunt in shunts:
        name = f"{tag}_op{shunt}"
        try:
            run_deck(env["dir"], name, operating_point_deck(env, code, name, setting, temp, vdd, shunt))
        except SimulationError as error:
            print(f"kt_sim: {error} with a shunt of {shunt} Ohm", flush=True)
            continue
        print(f"kt_sim: {tag} operating point found with a shunt of {shunt} Ohm", flush=True)
        return nodesets(os.path.join(env["dir"], f"{name}.nodes"))
    raise SimulationError(f"{tag}: the operating point failed with every shunt")


def enable_fall(data):
    """Time of the first fall of EN in a record."""
    wave = kt_measure.column(data, "en")
    falls = kt_measure.crossings(kt_measure.column(data, "time"), wave, 0.5 * (wave.min() + wave.max()), False)
    if len(falls) < 1:
        raise kt_measure.MeasureError("EN never fell")
    return float(falls[0])


def check_start(data, supply, tag, enable_fall=None):
    """Fail a settled run whose first point is not the running operating point in phase A."""
    window = kt_measure.running_window(data, before=enable_fall)
    offsets = kt_measure.start_state(data, supply, window, START_LEVELS, START_GROUNDED, START_RUNNING,
                                     GROUND_TOLERANCE, RUNNING_TOLERANCE)
    print(f"kt_sim: {tag} started settled, " + ", ".join(
        f"{name.split('.')[-1].upper()} {value * 1e3:+.2f} mV" for name, value in offsets.items())
        + " from the mean of the last whole period", flush=True)
    return offsets


def oscillate(env, code, tag, stop_us, skip=SETTLED_SKIP, count=1, temp=None, vdd=None):
    """Steady figures of one settled run, stopped once the measured periods are in."""
    data, used, step = record(env, code, tag, stop_us, skip + count + 1, temp, vdd)
    figures = kt_measure.steady(data, skip=skip, count=count)
    figures["temp_c"] = used
    figures["step_ns"] = step
    return figures
