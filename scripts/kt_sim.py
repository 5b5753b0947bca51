#!/usr/bin/env python3
"""Full-oscillator runs for command benches"""

import os
import re
import subprocess

import kt_measure

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# Solver settings tried in order. The transient sometimes stops with
# "timestep too small" at a phase swap; a run that stops is repeated with a
# shorter step and a tighter charge tolerance, and only a run that reaches
# its end is measured. The sixth setting adds 1 TOhm from every node to
# ground, which lets the powered-down operating point converge where it
# otherwise fails at ss and 0 C. By estimate it moves the period by 10 ppm
# or less (0.25 pA against the 40 nA into each capacitor). Where even that
# operating point fails, the very last setting skips it: the supply ramps
# from 0 V in 1 us with EN low, and EN rises at 2 us as in every run.
ATTEMPTS = (
    {"step": "20n", "chgtol": "1e-16", "method": "gear"},
    {"step": "10n", "chgtol": "1e-16", "method": "gear"},
    {"step": "5n", "chgtol": "1e-17", "method": "gear"},
    {"step": "10n", "chgtol": "1e-16", "method": "trap"},
    {"step": "7n", "chgtol": "1e-16", "method": "gear"},
    {"step": "20n", "chgtol": "1e-16", "method": "gear", "rshunt": "1e12"},
    {"step": "20n", "chgtol": "1e-16", "method": "gear", "rshunt": "1e12", "power_up": True},
)
STALL = re.compile(r"(?i)timestep too small")
FAILURE = re.compile(r"(?im)^\s*error\b|fatal|aborted|no such vector")


class SimulationError(Exception):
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


def oscillator_deck(env, code, tag, stop_us, attempt, temp=None, vdd=None):
    """One oscillator transient at a trim code, recording CLK, EN and the supply current."""
    supply = env["vdd"] if vdd is None else vdd
    lines = [f"KOHO-TICK oscillator, code {code}, {tag}", f'.include "{env["header"]}"']
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [
        f".option chgtol={attempt['chgtol']} method={attempt['method']}"
        + (f" rshunt={attempt['rshunt']}" if attempt.get("rshunt") else ""),
        f'.include "{env["netlist"]}"',
        f".param code={code:d} vsup={supply:g}",
        f".param vstart={0 if attempt.get('power_up') else supply:g} tramp={'1u' if attempt.get('power_up') else '1n'}",
        f'.include "{ROOT}/cells/koho_tick.sp"',
        f'.include "{ROOT}/benches/fixture.sp"',
        "Btemp temp_probe 0 v=temper",
        "Rtemp temp_probe 0 1meg",
        ".control",
        "save v(clk) v(en) i(vdd) v(temp_probe)",
        f"tran {attempt['step']} {stop_us:g}u" + (" uic" if attempt.get("power_up") else ""),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {tag}.dat v(clk) i(vdd) v(en)",
        "let used = v(temp_probe)[0]",
        'echo "temper = $&used"',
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


class StallError(SimulationError):
    pass


def used_temperature(output):
    """The temperature that ngspice reports for the run."""
    match = re.search(r"(?im)^\s*temper\s*=\s*([-+0-9.eE]+)", output)
    if not match:
        raise SimulationError("the run did not report its temperature")
    return float(match.group(1))


def describe(attempt):
    """The solver setting in words, for the bench's log."""
    words = f"{attempt['method']}, step {attempt['step']}, chgtol {attempt['chgtol']}"
    if attempt.get("rshunt"):
        words += f", rshunt {attempt['rshunt']}"
    if attempt.get("power_up"):
        words += ", supply ramp without an operating point"
    return words


def record(env, code, tag, stop_us, temp=None, vdd=None, attempts=ATTEMPTS):
    """Run the oscillator, repeating a stalled run with the next solver setting."""
    for number, attempt in enumerate(attempts, start=1):
        name = f"{tag}_try{number}"
        try:
            output = run_deck(env["dir"], name, oscillator_deck(env, code, name, stop_us, attempt, temp, vdd))
        except StallError as error:
            print(f"kt_sim: {error} with {describe(attempt)}; trying the next setting", flush=True)
            continue
        print(f"kt_sim: {tag} ran with {describe(attempt)}", flush=True)
        return kt_measure.read_record(os.path.join(env["dir"], f"{name}.dat")), used_temperature(output)
    raise SimulationError(f"{tag} stalled with every solver setting")


def oscillate(env, code, tag, stop_us, skip=3, count=2, temp=None, vdd=None):
    """Steady figures of one oscillator run."""
    data, used = record(env, code, tag, stop_us, temp, vdd)
    figures = kt_measure.steady(data, skip=skip, count=count)
    figures["temp_c"] = used
    return figures
