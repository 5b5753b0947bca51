#!/usr/bin/env python3
"""Full-oscillator runs for command benches"""

import os
import re
import subprocess

import kt_measure

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


class SimulationError(Exception):
    pass


def environment():
    """Header, netlist and work folder that signoff hands to a command bench."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "dir": "SIGNOFF_DIR"}
    found = {key: os.environ.get(name) for key, name in names.items()}
    missing = [names[key] for key, value in found.items() if not value]
    if missing:
        raise SimulationError(f"not set: {' '.join(missing)}")
    for key in ("header", "netlist"):
        if not os.path.exists(found[key]):
            raise SimulationError(f"{names[key]} names a missing file {found[key]}")
    return found


def oscillator_deck(env, code, tag, stop_us, temp=None, vdd=None):
    """One oscillator transient at a trim code, recording CLK, EN and the supply current."""
    lines = [f"KOHO-TICK oscillator, code {code}, {tag}", f'.include "{env["header"]}"']
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    lines += [
        f'.include "{env["netlist"]}"',
        f".param code={code:d}",
        f'.include "{ROOT}/cells/koho_tick.sp"',
        f'.include "{ROOT}/benches/fixture.sp"',
        "Btemp temp_probe 0 v=temper",
        "Rtemp temp_probe 0 1meg",
        ".control",
        "save v(clk) v(en) i(vdd) v(temp_probe)",
        f"tran 20n {stop_us:g}u",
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
    """Run one ngspice deck in the folder; fail on any error it reports."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if status.returncode != 0 or re.search(r"(?im)^\s*error|fatal|aborted|timestep too small", output):
        raise SimulationError(f"ngspice failed on {deck}, see {log}")
    return output


def used_temperature(output):
    """The temperature that ngspice reports for the run."""
    match = re.search(r"(?im)^\s*temper\s*=\s*([-+0-9.eE]+)", output)
    if not match:
        raise SimulationError("the run did not report its temperature")
    return float(match.group(1))


def oscillate(env, code, tag, stop_us, skip=3, count=2, temp=None, vdd=None):
    """Steady figures of one oscillator run."""
    output = run_deck(env["dir"], tag, oscillator_deck(env, code, tag, stop_us, temp, vdd))
    record = kt_measure.read_record(os.path.join(env["dir"], f"{tag}.dat"))
    figures = kt_measure.steady(record, skip=skip, count=count)
    figures["temp_c"] = used_temperature(output)
    return figures
