#!/usr/bin/env python3
# Jitter estimate from .noise

import math
import os
import re
import subprocess
import sys

import numpy as np

from bias_bench import BenchError, column, complex_column, parse_table

BOLTZMANN = 1.380649e-23

# trim code 53 on the array pins
TRIM_PINS = {"T0": 0, "T1": 1, "T2": 1, "B4": 1, "B3": 0, "B2": 1, "B1": 0, "B0": 1}

PROBE_CURRENT = 1e-6
RESISTOR_TOLERANCE = 0.1

LEVEL_SPAN = 0.03
LEVEL_OPS = 14
LEVEL_WINDOW = 0.15
SEED_LEVEL = 0.3
VBP_TOLERANCE = 0.01
LOAD_TOLERANCE = 0.05
STARTED_VR = 0.1

# bias nodes whose first operating point seeds the mirror deck
CORE_NODES = ("vbp", "xbias.ng", "iref")
COMPARATOR_NODES = ("vbp_cmp", "xbias_cmp.ng", "iref_cmp")

NOISE_START = 10.0
NOISE_STOP = 1e9
POINTS_PER_DECADE = 20
CAPACITANCE_FREQUENCY = 1e6

# Above this many cycles per phase the weights are replaced by their averages,
# because the spectra are sampled far more coarsely than the weights oscillate.
AVERAGED_ABOVE = 200
FINE_POINTS = 4000

# Device groups by top-level instance. Every other instance is bench fixture.
COMPARATOR = ("xcmp", "xschmitt", "xload", "xbias_cmp")
RESISTOR = ("xrarray",)
MIRRORS = ("xmirrors",)
BIAS = ("xbias",)
SWITCHES = ("xswitches", "xcarray1", "xcarray2")


def progress(message):
    print(f"jitter_bench: {message}", file=sys.stderr, flush=True)


def parse_values(text, names):
    """Values of 'name = number' lines that a deck echoes, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"expected one value of {name}, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise BenchError(f"{name} is not a number: {found[0]}") from error
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is not finite")
    return values


def parse_raw(blob, plot="Noise Spectral Density Curves"):
    """Names and values of one plot of real data in a binary ngspice raw file."""
    marker = b"Binary:\n"
    if marker not in blob:
        raise BenchError("raw file has no binary section")
    cut = blob.index(marker)
    head = blob[:cut].decode(errors="replace").splitlines()
    fields = {}
    for line in head:
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Plotname") != plot:
        raise BenchError(f"raw file holds {fields.get('Plotname')!r}, not {plot!r}")
    if fields.get("Flags") != "real":
        raise BenchError(f"raw file flags are {fields.get('Flags')!r}, not real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = head.index("Variables:") + 1
    except (KeyError, ValueError) as error:
        raise BenchError("raw file header is incomplete") from error
    names = []
    for line in head[start:start + count]:
        parts = line.split("\t")
        if len(parts) < 4 or not parts[1].strip().isdigit():
            raise BenchError(f"unparsed raw variable line: {line.strip()}")
        names.append(parts[2])
    if len(names) != count:
        raise BenchError(f"raw file lists {len(names)} of {count} variables")
    body = blob[cut + len(marker):]
    if len(body) != 8 * count * points:
        raise BenchError(f"raw file holds {len(body)} bytes, {8 * count * points} expected")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise BenchError("raw file holds non-finite values")
    return names, data


def devices(names):
    """Device totals among the noise vectors: the names that others extend by a generator suffix."""
    ordered = sorted(set(name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"))
    return [name for name, after in zip(ordered, ordered[1:]) if after.startswith(name + "_")]


def instance(name):
    """Top-level instance of a device noise vector such as onoise_n.xcmp.x3.nsg13_lv_pmos."""
    parts = name.split(".")
    if len(parts) < 3:
        raise BenchError(f"noise vector {name} names no instance")
    return parts[1]


def group_spectra(names, data):
    """Frequency, total output spectrum and the summed power spectrum of each top-level instance."""
    frequency = column(names, data, "frequency")
    total = column(names, data, "onoise_spectrum") ** 2
    groups = {}
    found = devices(names)
    if not found:
        raise BenchError("the noise run lists no device contributions")
    for name in found:
        key = instance(name)
        groups[key] = groups.get(key, 0.0) + column(names, data, name) ** 2
    summed = sum(groups.values())
    if np.max(np.abs(summed - total) / np.maximum(total, 1e-300)) > 1e-3:
        raise BenchError("device contributions do not add up to the total noise")
    return frequency, total, groups


def pick(groups, members, zero):
    return sum((groups[name] for name in members if name in groups), zero)


def fine_grid(low, high, phase):
    """Log grid, plus a linear grid that resolves the phase's cycles up to the averaging limit."""
    limit = min(high, AVERAGED_ABOVE / phase)
    step = 1 / (40 * phase)
    linear = np.arange(step, limit, step)
    linear = linear[linear > low]
    return np.unique(np.concatenate([np.geomspace(low, high, FINE_POINTS), linear]))


def integrate(frequency, spectrum, weight, phase):
    """Integral of spectrum times weight(f, phase) over the sweep, on a fine grid."""
    if np.any(spectrum < 0):
        raise BenchError("negative spectral density")
    grid = fine_grid(frequency[0], frequency[-1], phase)
    values = np.interp(np.log(grid), np.log(frequency), spectrum)
    return float(np.trapezoid(values * weight(grid, phase), grid))


def band_power(frequency, spectrum):
    """Integral of a spectrum over its own sweep, trapezoids in log frequency."""
    return float(np.trapezoid(spectrum * frequency, np.log(frequency)))


def averaged(frequency, phase, exact, mean):
    return np.where(frequency * phase > AVERAGED_ABOVE, mean, exact)


def flat(frequency, phase):
    return np.ones_like(frequency)


def twice(frequency, phase):
    return 2 * np.ones_like(frequency)


def held(frequency, phase):
    # the same source, with the same sign, at both decisions of a period
    return averaged(frequency, phase, 4 * np.cos(np.pi * frequency * phase) ** 2, 2.0)


def swapped(frequency, phase):
    # the input swap turns the sign of the comparator's own noise every phase
    return averaged(frequency, phase, 4 * np.sin(np.pi * frequency * phase) ** 2, 2.0)


def window(frequency, phase):
    # charge of a current over one phase
    exact = (np.sin(np.pi * frequency * phase) / (np.pi * frequency)) ** 2
    return averaged(frequency, phase, exact, 1 / (2 * np.pi ** 2 * frequency ** 2))


def ramp_average(x):
    return (1 - np.exp(-1j * x)) / (1j * x)


def common_edge(frequency, phase):
    # I_R and I_C move together, so V_R at the decision is set against the phase's mean charging current
    x = 2 * np.pi * frequency * phase
    exact = np.abs(1 - ramp_average(x)) ** 2
    return averaged(frequency, phase, exact, 1.0)


def common_period(frequency, phase):
    x = 2 * np.pi * frequency * phase
    exact = np.abs(np.exp(1j * x) + np.exp(2j * x) - (np.exp(2j * x) - 1) / (1j * x)) ** 2
    return averaged(frequency, phase, exact, 2.0)


def timing(volts, slope):
    """Time error of a ramp of the given slope for a voltage error."""
    if slope <= 0:
        raise BenchError("the ramp slope is not positive")
    return volts / slope


def split_mirrors(same, difference):
    """Own and common current noise of one mirror branch from the R node and the R-to-C1 difference.

    Both branches carry equal loads, so the difference holds twice the own noise of one
    branch and none of the gate line that they share."""
    own = difference / 2
    common = np.maximum(same - own, 0.0)
    return own, common


def ties(supply):
    lines = [f"xhigh tie_high {supply} 0 sg13g2_tiehi", f"xlow tie_low {supply} 0 sg13g2_tielo"]
    for pin, value in TRIM_PINS.items():
        lines.append(f"v{pin.lower()} {pin.lower()} {'tie_high' if value else 'tie_low'} 0")
    return "\n".join(lines)


def header(environment):
    # KLU breaks .noise, so the sparse solver is set after the header.
    return "\n".join([
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        f".include {environment['stdcells']}",
        ".options sparse",
    ])


def resistor_deck(environment):
    return f"""* lone resistor noise
{header(environment)}
ippd 0 nppd dc {PROBE_CURRENT:g} ac 1
xppd nppd 0 0 rppd w=0.5u l=198u b=0
ihigh 0 nhigh dc {PROBE_CURRENT:g} ac 1
xhigh nhigh 0 0 rhigh w=0.5u l=20u b=0
.control
set wr_singlescale
set wr_vecnames
op
echo "rppd_v = $&v(nppd)"
echo "rhigh_v = $&v(nhigh)"
* Drop the probe current so that only thermal noise remains, without the flicker terms.
alter ippd dc = 0
alter ihigh dc = 0
noise v(nppd) ippd dec 5 1k 10k
setplot previous
wrdata noise_rppd.dat onoise_spectrum
noise v(nhigh) ihigh dec 5 1k 10k
setplot previous
wrdata noise_rhigh.dat onoise_spectrum
rusage time
.endc
.end
"""


def nodesets(environment, nodes):
    """Hints that keep the self-biased blocks out of their zero-current state."""
    seed = environment.get("seed", {})
    return "\n".join(f".nodeset v({node})={seed[node]:.6f}" for node in nodes if node in seed)


def core(environment):
    """Bias, mirrors and resistor string as in the oscillator at code 53."""
    return f"""vdd vdd 0 {environment['vdd']:g}
{ties("vdd")}
xbias vdd 0 tie_high vbp iref bgood kt_bias
xbgood_load bgood_load bgood vdd 0 sg13g2_inv_1
xmirrors vdd iref r c1_mirror c2_mirror kt_mirrors
vc1_meter c1_mirror c1 0
xrarray r 0 t0 t1 t2 kt_rarray
cw_vbp vbp vdd 5f
cw_iref iref vdd 5f
cw_r r 0 5f"""


def sweep():
    return f"dec {POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}"


def mirror_deck(environment):
    """Charging branch into a copy of the resistor string, so that both branches see one load."""
    return f"""* mirror branch noise
{header(environment)}
{core(environment)}
xterm c1 0 t0 t1 t2 kt_rarray
cw_c1 c1 0 5f
vc2_meter c2_mirror c2 0
xtermc2 c2 0 t0 t1 t2 kt_rarray
iprobe 0 r dc 0 ac 1
{nodesets(environment, CORE_NODES)}
.control
set wr_singlescale
set wr_vecnames
op
echo "vr = $&v(r)"
echo "vc1 = $&v(c1)"
echo "ic1 = $&i(vc1_meter)"
ac {sweep()}
wrdata mirror_ac.dat v(r)
noise v(r) iprobe {sweep()} 1
setplot previous
write mirror_same.raw
noise v(r,c1) iprobe {sweep()} 1
setplot previous
write mirror_difference.raw
rusage time
.endc
.end
"""


def decision_circuit(environment, level, hints):
    """Phase A at its decision: C1 through S1 on INP, R through S2 on INN, C2 held by S6."""
    return f"""{header(environment)}
{core(environment)}
xcarray1 c1 0 b0 b1 b2 b3 b4 kt_carray
xcarray2 c2 0 b0 b1 b2 b3 b4 kt_carray
vc2_meter c2_mirror c2 0
xswitches 0 c1 c2 r v1 v2 pa pb ra rb kt_switches
vpa pa tie_high 0
vpb pb tie_low 0
vra ra tie_low 0
vrb rb tie_high 0
* The comparator takes VBP from a bias block of its own. On one VBP a loop closes from OUT
* through the load devices' gate capacitance to VBP, the mirrors and R back to INN. It peaks
* near 6 kHz and holds only while the comparator is linear, which it is not between decisions.
xbias_cmp vdd 0 tie_high vbp_cmp iref_cmp bgood_cmp kt_bias
xmirrors_cmp vdd iref_cmp 0 0 0 kt_mirrors
cw_vbp_cmp vbp_cmp vdd 5f
cw_iref_cmp iref_cmp vdd 5f
xcmp vdd 0 v1 v2 vbp_cmp tie_high cmpout kt_cmp
xschmitt vdd 0 cmpout cmp kt_schmitt
xload cmp_b cmp vdd 0 sg13g2_inv_2
cw_v1 v1 0 2f
cw_v2 v2 0 2f
cw_cmpout cmpout 0 1f
cw_cmp cmp 0 2f
* Hold C1 at the level through 10 kOhm of rppd. Its mirror's noise is taken from the mirror deck.
vramp ramp 0 dc {level:.9f} ac 1
xsource ramp c1 0 rppd w=0.5u l=19u b=0
iprobe 0 c1 dc 0 ac 0
{hints}"""


def level_deck(environment, level, hints, name):
    return f"""* comparator at one ramp level
{decision_circuit(environment, level, hints)}
.control
op
echo "vr = $&v(r)"
echo "vout = $&v(cmpout)"
echo "vbp = $&v(vbp)"
echo "vbp_cmp = $&v(vbp_cmp)"
echo "ng = $&v(xbias.ng)"
echo "ng_cmp = $&v(xbias_cmp.ng)"
echo "iref = $&v(iref)"
echo "iref_cmp = $&v(iref_cmp)"
write {name}.raw
rusage time
.endc
.end
"""


def decision_deck(environment, level, hints):
    return f"""* comparator decision noise
{decision_circuit(environment, level, hints)}
.control
set wr_singlescale
set wr_vecnames
op
echo "vr = $&v(r)"
echo "vout = $&v(cmpout)"
echo "vbp = $&v(vbp)"
echo "vbp_cmp = $&v(vbp_cmp)"
echo "ic1 = $&i(vc1_meter)"
ac {sweep()}
wrdata decision_ac.dat v(cmpout)
alter vramp acmag = 0
alter iprobe acmag = 1
ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}
let node = imag(1 / v(c1)) / (2 * pi * {CAPACITANCE_FREQUENCY:g})
echo "node = $&node"
noise v(cmpout) vramp {sweep()} 1
setplot previous
write decision.raw
rusage time
.endc
.end
"""


# A singular matrix that gmin stepping then resolves is only a warning. An operating
# point that falls back to a transient one fails, because it can leave a latch undecided.
# Warnings land inside other lines, since ngspice interleaves its two output streams.
FAILURE = re.compile(r"(?i)\berror\b|fatal|no such vector|(?<!warning: )singular matrix|timestep too small|transient op")


def run_deck(directory, name, text):
    path = os.path.join(directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    progress(f"running {name}")
    log_path = os.path.join(directory, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        output = handle.read()
    if result.returncode != 0 or FAILURE.search(output):
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {log_path}")
    return output


def read_file(directory, name):
    path = os.path.join(directory, name)
    if not os.path.exists(path):
        raise BenchError(f"{name} was not written")
    with open(path, "rb") as handle:
        return handle.read()


def read_table(directory, name):
    return parse_table(read_file(directory, name).decode())


def read_spectra(directory, name):
    return group_spectra(*parse_raw(read_file(directory, name)))


def read_ac(directory, name, vector, frequency):
    names, data = read_table(directory, name)
    if len(data) != len(frequency) or np.max(np.abs(column(names, data, "frequency") / frequency - 1)) > 1e-6:
        raise BenchError(f"{name} does not share the noise sweep's frequencies")
    return complex_column(names, data, vector)


def environment_from(variables):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not variables.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    stdcells = os.path.join(variables.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                            "spice", "sg13g2_stdcell.spice")
    for path in (variables["SIGNOFF_HEADER"], variables["SIGNOFF_NETLIST"], stdcells):
        if not os.path.isfile(path):
            raise BenchError(f"missing file {path}")
    try:
        vdd, temp = float(variables["SIGNOFF_VDD"]), float(variables["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from error
    return {
        "stdcells": stdcells,
        "header": os.path.abspath(variables["SIGNOFF_HEADER"]),
        "netlist": os.path.abspath(variables["SIGNOFF_NETLIST"]),
        "directory": os.path.abspath(variables["SIGNOFF_DIR"]),
        "vdd": vdd,
        "temp": temp,
    }


def check_resistors(environment, kelvin):
    """A lone rppd and rhigh must each show 4kTR in .noise."""
    directory = environment["directory"]
    values = parse_values(run_deck(directory, "resistor", resistor_deck(environment)), ["rppd_v", "rhigh_v"])
    ratios = {}
    for kind in ("rppd", "rhigh"):
        resistance = values[f"{kind}_v"] / PROBE_CURRENT
        names, data = read_table(directory, f"noise_{kind}.dat")
        measured = float(np.mean(column(names, data, "onoise_spectrum") ** 2))
        ratios[kind] = measured / (4 * BOLTZMANN * kelvin * resistance)
        progress(f"{kind}: {resistance / 1e3:.1f} kOhm, noise over 4kTR {ratios[kind]:.3f}")
        if abs(ratios[kind] - 1) > RESISTOR_TOLERANCE:
            raise BenchError(f"{kind} noise is {ratios[kind]:.3f} of 4kTR, so .noise cannot be trusted")
    return ratios


def check_bias(values):
    """The comparator's bias block must run at the same VBP as the main one."""
    if abs(values["vbp"] - values["vbp_cmp"]) > VBP_TOLERANCE:
        raise BenchError(f"VBP {values['vbp']:.4f} V and the comparator's VBP {values['vbp_cmp']:.4f} V differ")


def operating_point(environment, level, hints, count):
    """Comparator output against half the supply at one level, and nodesets from its solution."""
    name = f"level_{count}"
    text = run_deck(environment["directory"], name, level_deck(environment, level, hints, name))
    echoed = ["vbp", "ng", "iref", "vbp_cmp", "ng_cmp", "iref_cmp"]
    values = parse_values(text, ["vr", "vout"] + echoed)
    check_bias(values)
    if values["vr"] < STARTED_VR:
        raise BenchError(f"V_R is {values['vr'] * 1e3:.1f} mV at {level * 1e3:.2f} mV, so the bias has not started")
    environment.setdefault("seed", {node: values[key] for node, key in zip(CORE_NODES + COMPARATOR_NODES, echoed)})
    names, data = parse_raw(read_file(environment["directory"], f"{name}.raw"), "Operating Point")
    return values["vout"] - environment["vdd"] / 2, values["vr"], node_hints(names, data[0])


def node_hints(names, values):
    """Nodesets of every node voltage of a solution."""
    lines = [f".nodeset {name}={value:.9g}" for name, value in zip(names, values)
             if name.startswith("v(") and name.endswith(")") and "#" not in name]
    if not lines:
        raise BenchError("the operating point holds no node voltages")
    return "\n".join(lines)


def find_level(environment):
    """Ramp level at which the comparator output sits at half the supply, and nodesets for it.

    Each operating point starts from the solution at the nearest level found so far, because
    a lone operating point near the trip level can fail at ss_cold. A DC sweep is no way
    round that: it carries V_R about 1.7 mV away from the operating point's solution."""
    solved = {}
    _, vr, solved[SEED_LEVEL] = operating_point(environment, SEED_LEVEL, "", 0)

    def measure(level, count):
        nearest = min(solved, key=lambda known: abs(known - level))
        error, _, solved[level] = operating_point(environment, level, solved[nearest], count)
        return error

    low, high = vr - LEVEL_SPAN, vr + LEVEL_SPAN
    error_low, error_high = measure(low, 1), measure(high, 2)
    if error_low * error_high > 0:
        raise BenchError(f"the output does not cross half the supply between {low:.4f} V and {high:.4f} V")
    tolerance = LEVEL_WINDOW * environment["vdd"]

    # Illinois steps, halving the weight of an end that stays
    kept = 0
    for count in range(3, LEVEL_OPS):
        level = (low * error_high - high * error_low) / (error_high - error_low)
        error = measure(level, count)
        if abs(error) < tolerance:
            return level, solved[level]
        if error * error_low > 0:
            low, error_low = level, error
            error_high = error_high / 2 if kept < 0 else error_high
            kept = -1
        else:
            high, error_high = level, error
            error_low = error_low / 2 if kept > 0 else error_low
            kept = 1
    raise BenchError(f"no level within {tolerance * 1e3:.0f} mV of half the supply after {LEVEL_OPS} operating points")


def mirror_noise(environment):
    """Own and common current noise spectra of one mirror branch, and how far the bias cancels."""
    directory = environment["directory"]
    text = run_deck(directory, "mirror", mirror_deck(environment))
    values = parse_values(text, ["vr", "vc1", "ic1"])
    if abs(values["vc1"] / values["vr"] - 1) > LOAD_TOLERANCE:
        raise BenchError(f"the charging branch's load sits at {values['vc1']:.4f} V against V_R {values['vr']:.4f} V")
    frequency, _, same = read_spectra(directory, "mirror_same.raw")
    other, _, difference = read_spectra(directory, "mirror_difference.raw")
    if len(other) != len(frequency):
        raise BenchError("the mirror noise runs differ in frequency")
    impedance = np.abs(read_ac(directory, "mirror_ac.dat", "v(r)", frequency)) ** 2
    zero = np.zeros_like(frequency)
    own, common = split_mirrors(pick(same, MIRRORS, zero), pick(difference, MIRRORS, zero))
    bias_same = pick(same, BIAS, zero)
    bias_difference = pick(difference, BIAS, zero)
    return {
        "frequency": frequency,
        "own": own / impedance,
        "common": common / impedance,
        "bias_rejection": math.sqrt(band_power(frequency, bias_difference) / max(band_power(frequency, bias_same), 1e-300)),
    }


def main():
    environment = environment_from(os.environ)
    kelvin = environment["temp"] + 273.15
    directory = environment["directory"]
    progress(f"estimate from .noise at {environment['temp']:g} C and {environment['vdd']:g} V, code 53")

    # check the resistors' noise
    ratios = check_resistors(environment, kelvin)

    # find the trip level
    level, hints = find_level(environment)
    progress(f"comparator trips at {level * 1e3:.3f} mV")

    # split the mirror noise into own and shared parts
    mirrors = mirror_noise(environment)

    # linearise the decision
    text = run_deck(directory, "decision", decision_deck(environment, level, hints))
    decision = parse_values(text, ["vr", "vout", "vbp", "vbp_cmp", "ic1", "node"])
    check_bias(decision)
    frequency, total, groups = read_spectra(directory, "decision.raw")
    if len(frequency) != len(mirrors["frequency"]) or np.max(np.abs(frequency / mirrors["frequency"] - 1)) > 1e-6:
        raise BenchError("the decision and mirror sweeps differ in frequency")
    gain = abs(read_ac(directory, "decision_ac.dat", "v(cmpout)", frequency)[0])
    capacitance, current = decision["node"], decision["ic1"]
    if capacitance <= 0 or current <= 0 or gain < 10:
        raise BenchError(f"implausible decision: C1 node {capacitance:g} F, IC1 {current:g} A, gain {gain:g}")
    slope = current / capacitance
    phase = capacitance * level / current
    progress(f"V_R {decision['vr'] * 1e3:.1f} mV, IC1 {current * 1e9:.2f} nA, C1 node {capacitance * 1e12:.3f} pF, "
             f"phase {phase * 1e6:.2f} us, gain {gain:.1f}")

    # refer every source to the ramp
    zero = np.zeros_like(frequency)
    referred = {name: spectrum / gain ** 2 for name, spectrum in groups.items()}
    mirror_total = mirrors["own"] + mirrors["common"]
    own_share = np.where(mirror_total > 0, mirrors["own"] / np.maximum(mirror_total, 1e-300), 1.0)
    mirror_referred = pick(referred, MIRRORS, zero)
    sources = {
        "comparator": (pick(referred, COMPARATOR, zero), flat, swapped),
        "resistor": (pick(referred, RESISTOR, zero), flat, held),
        "mirror_r": (mirror_referred * own_share, flat, held),
        "gate_line": (mirror_referred * (1 - own_share) + pick(referred, BIAS, zero), common_edge, common_period),
        "switches": (pick(referred, SWITCHES, zero), flat, twice),
    }
    known = set(COMPARATOR + RESISTOR + MIRRORS + BIAS + SWITCHES)
    fixture = sum((spectrum for name, spectrum in referred.items() if name not in known), zero)

    # convert to time
    edge_power = {name: integrate(frequency, spectrum, edge, phase)
                  for name, (spectrum, edge, period) in sources.items()}
    period_power = {name: integrate(frequency, spectrum, period, phase)
                    for name, (spectrum, edge, period) in sources.items()}
    charge = integrate(frequency, mirrors["own"], window, phase) / capacitance ** 2
    edge_power["mirror_c"], period_power["mirror_c"] = charge, 2 * charge
    reset = BOLTZMANN * kelvin / capacitance
    edge_power["reset_ktc"], period_power["reset_ktc"] = reset, 2 * reset
    edge = timing(math.sqrt(sum(edge_power.values())), slope)
    period = timing(math.sqrt(sum(period_power.values())), slope)

    progress("ESTIMATE from .noise, not a transient noise run")
    print(f"rppd_noise_ratio = {ratios['rppd']:.4f}")
    print(f"rhigh_noise_ratio = {ratios['rhigh']:.4f}")
    print(f"trip_mv = {level * 1e3:.4f}")
    print(f"vr_mv = {decision['vr'] * 1e3:.4f}")
    print(f"ic1_na = {current * 1e9:.4f}")
    print(f"node_pf = {capacitance * 1e12:.4f}")
    print(f"phase_us = {phase * 1e6:.4f}")
    print(f"slope_mv_per_us = {slope * 1e-3:.4f}")
    print(f"cmp_gain = {gain:.2f}")
    print(f"bias_rejection = {mirrors['bias_rejection']:.4f}")
    print(f"fixture_uv_rms = {math.sqrt(integrate(frequency, fixture, flat, phase)) * 1e6:.4f}")
    for name in edge_power:
        print(f"{name}_uv_rms = {math.sqrt(edge_power[name]) * 1e6:.4f}")
        print(f"{name}_edge_ns_rms = {timing(math.sqrt(edge_power[name]), slope) * 1e9:.4f}")
        print(f"{name}_period_ns_rms = {timing(math.sqrt(period_power[name]), slope) * 1e9:.4f}")
    print(f"edge_ns_rms = {edge * 1e9:.4f}")
    print(f"period_ns_rms = {period * 1e9:.4f}")
    print(f"period_ppm_rms = {period / (2 * phase) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"jitter_bench: error: {error}", file=sys.stderr)
        sys.exit(1)
