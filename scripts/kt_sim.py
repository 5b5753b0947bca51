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
# (see the note on the phase-swap timestep). The 20 ns step runs about 92%
# of the cases at two thirds of the cost of the 10 ns step, which ran every
# case measured, so a run that stalls at 20 ns is repeated once at 10 ns.
SETTINGS = (
    {"step": "20n", "chgtol": "1e-16", "method": "gear"},
    {"step": "10n", "chgtol": "1e-16", "method": "gear"},
)

# The supply ramps from 0 V, where the operating point is trivial, with EN
# low; EN rises at 2 us as in the fixture.
SUPPLY_RAMP = "1u"

# EN stays high after it rises unless a run gives its own low interval.
ENABLE_HELD = (1.0, 2.0)

STALL = re.compile(r"(?i)timestep too small")
FAILURE = re.compile(r"(?im)^\s*error\b|fatal|aborted|no such vector")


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


def oscillator_deck(env, code, tag, stop_us, rises, setting, temp=None, vdd=None, enable_low=None):
    """One oscillator transient at a trim code, stopped at a count of CLK rising edges."""
    supply = env["vdd"] if vdd is None else vdd
    fall, rise = ENABLE_HELD if enable_low is None else enable_low
    if not 0 < fall < rise:
        raise SimulationError(f"EN low interval {fall:g} s to {rise:g} s is not ordered")
    # Stop past the edge's middle, so the last edge is whole for the measurement.
    high, low = 0.8 * supply, 0.2 * supply
    lines = [f"KOHO-TICK oscillator, code {code}, {tag}", f'.include "{env["header"]}"']
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [
        f".option chgtol={setting['chgtol']} method={setting['method']}",
        f'.include "{env["netlist"]}"',
        f".param code={code:d} vsup={supply:g}",
        f".param vstart=0 tramp={SUPPLY_RAMP}",
        f".param toff={fall:.12g} ton={rise:.12g}",
        f'.include "{ROOT}/cells/koho_tick.sp"',
        f'.include "{ROOT}/benches/fixture.sp"',
        "Btemp temp_probe 0 v=temper",
        "Rtemp temp_probe 0 1meg",
        ".control",
        "save v(clk) v(en) i(vdd) v(temp_probe)",
        # stop at each rising edge of CLK, then at the fall after it
        f"stop when v(clk) > {high:g}",
        f"tran {setting['step']} {stop_us:g}u",
        "let rises = 1",
        f"while rises < {rises:d}",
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
        "end",
        "delete all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {tag}.dat v(clk) i(vdd) v(en)",
        "let used = v(temp_probe)[0]",
        'echo "temper = $&used"',
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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
    return f"{setting['method']}, step {setting['step']}, chgtol {setting['chgtol']}"


def step_ns(setting):
    """The largest step of a setting, in ns."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)n", setting["step"])
    if not match:
        raise SimulationError(f"step {setting['step']!r} is not given in ns")
    return float(match.group(1))


def record(env, code, tag, stop_us, rises, temp=None, vdd=None, settings=SETTINGS, enable_low=None):
    """Run the oscillator, repeating a stalled run with the next setting; any other failure stops at once."""
    for number, setting in enumerate(settings, start=1):
        name = f"{tag}_try{number}"
        try:
            deck = oscillator_deck(env, code, name, stop_us, rises, setting, temp, vdd, enable_low)
            output = run_deck(env["dir"], name, deck)
        except StallError as error:
            print(f"kt_sim: {error} with {describe(setting)}", flush=True)
            continue
        print(f"kt_sim: {tag} ran with {describe(setting)}", flush=True)
        data = kt_measure.read_record(os.path.join(env["dir"], f"{name}.dat"))
        return data, used_temperature(output), step_ns(setting)
    raise SimulationError(f"{tag} stalled with every solver setting")


def oscillate(env, code, tag, stop_us, skip=3, count=2, temp=None, vdd=None):
    """Steady figures of one oscillator run, stopped once the measured periods are in."""
    data, used, step = record(env, code, tag, stop_us, skip + count + 1, temp, vdd)
    figures = kt_measure.steady(data, skip=skip, count=count)
    figures["temp_c"] = used
    figures["step_ns"] = step
    return figures
