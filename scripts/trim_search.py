#!/usr/bin/env python3
"""Trim search at 27 C and the trimmed code's drift from 0 to 70 C"""

import math
import sys

import kt_measure
import kt_sim

TARGET_KHZ = 32.768
NOMINAL_CODE = 53
MAX_RUNS = 4

# A search run whose second period lies further than this from the target
# stops there, because that code cannot be the one kept. The second period
# reads about 0.04% long from the settled start, far inside this margin.
EARLY_PCT = 0.4
EARLY_RISE = 3

# A code this close to the target ends the search, so a corner whose first or
# predicted code lands there needs no neighbour run. The best code is within
# half a step (0.3%) of the target, so 0.2% keeps the search on a good code.
ACCEPT_PCT = 0.2
DRIFT_TEMPS = (0.0, 70.0)
STOP_US = 400

# Trim laws of the arrays at tt: the coarse ratios of the three resistor
# segments and the node capacitance per fine LSB relative to fine code 0.
COARSE_RATIOS = (1.1740, 1.1743, 1.1746)
FINE_LSB = (2.540 / 2.167 - 1) / 31


def rc_law(code):
    """Relative period of a trim code by the R and C laws."""
    coarse, fine = divmod(code, 32)
    resistance = 1.0
    for ratio in COARSE_RATIOS[:coarse]:
        resistance *= ratio
    return resistance * (1 + FINE_LSB * fine)


def predict(code, freq_khz, target=TARGET_KHZ):
    """Code whose frequency by the RC law lands nearest the target, from one measured code."""
    return min(range(128), key=lambda other: abs(freq_khz * rc_law(code) / rc_law(other) - target))


def error_pct(freq_khz, target=TARGET_KHZ):
    return 100.0 * abs(freq_khz - target) / target


def search(measure, start=NOMINAL_CODE, max_runs=MAX_RUNS, target=TARGET_KHZ, accept=ACCEPT_PCT):
    """Predict from the laws and the last run until a code is close enough, else bracket with a neighbour."""
    seen = {start: measure(start)}
    latest = start

    # predict from the latest run, leaving one run for the neighbour
    while len(seen) < max_runs - 1 and error_pct(seen[latest], target) > accept:
        code = predict(latest, seen[latest], target)
        if code in seen:
            break
        seen[code] = measure(code)
        latest = code

    # Frequency falls as the code rises, so a fast best code is bracketed from above.
    best = min(seen, key=lambda other: error_pct(seen[other], target))
    neighbour = best + (1 if seen[best] > target else -1)
    if (error_pct(seen[best], target) > accept and len(seen) < max_runs and 0 <= neighbour <= 127
            and neighbour not in seen):
        seen[neighbour] = measure(neighbour)
    best = min(seen, key=lambda other: error_pct(seen[other], target))
    return best, seen


def drift_pct(reference_khz, others):
    """Worst deviation of the other frequencies from the reference, in percent."""
    if not others:
        raise ValueError("no frequencies to compare")
    return max(100.0 * abs(freq - reference_khz) / reference_khz for freq in others)


def main():
    try:
        env = kt_sim.environment()
        runs = []
        steps = []

        settled = {}

        def measure(code, early=True):
            tag = f"code{code}" if early else f"code{code}_settled"
            band = (TARGET_KHZ * 1e3 * (1 - EARLY_PCT / 100), TARGET_KHZ * 1e3 * (1 + EARLY_PCT / 100))
            data, used, step = kt_sim.record(env, code, tag, STOP_US, kt_sim.SETTLED_SKIP + 2,
                                             early=(EARLY_RISE, *band) if early else None)
            runs.append(code)
            steps.append(step)
            rises, _ = kt_measure.clock_edges(kt_measure.column(data, "time"), kt_measure.column(data, "clk"))
            settled[code] = len(rises) >= kt_sim.SETTLED_SKIP + 2
            if settled[code]:
                freq = kt_measure.steady(data, skip=kt_sim.SETTLED_SKIP, count=1)["freq_khz"]
            else:
                freq = 1e-3 / kt_measure.last_period(data)
            state = "settled" if settled[code] else f"period {len(rises) - 1}, stopped early"
            print(f"trim_search: code {code} at {used:g} C gives {freq:.4f} kHz ({state})", flush=True)
            return freq

        code, seen = search(measure)

        # keep no figure from a run that stopped early
        if not settled[code]:
            seen[code] = measure(code, early=False)
            if not settled[code]:
                raise kt_sim.SimulationError(f"code {code} did not reach its settled period")
        reference = seen[code]
        hot_cold = []
        for temp in DRIFT_TEMPS:
            figures = kt_sim.oscillate(env, code, f"code{code}_t{temp:g}", STOP_US, temp=temp)
            if not math.isclose(figures["temp_c"], temp, abs_tol=1e-6):
                raise kt_sim.SimulationError(f"the run reported {figures['temp_c']} C, not {temp} C")
            print(f"trim_search: code {code} at {figures['temp_c']:g} C gives {figures['freq_khz']:.4f} kHz", flush=True)
            hot_cold.append(figures["freq_khz"])
            steps.append(figures["step_ns"])
    except (kt_sim.SimulationError, kt_measure.MeasureError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1

    kt_measure.print_figures({
        "code": code,
        "freq_khz": reference,
        "err_pct": error_pct(reference),
        "freq_0c_khz": hot_cold[0],
        "freq_70c_khz": hot_cold[1],
        "drift_pct": drift_pct(reference, hot_cold),
        "search_runs": len(runs),
        "step_ns": min(steps),
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
