#!/usr/bin/env python3
"""Trim search at 27 C and the trimmed code's drift from 0 to 70 C"""

import math
import sys

import kt_measure
import kt_sim

TARGET_KHZ = 32.768
NOMINAL_CODE = 53
FINE_LSB = 0.0057
COARSE_RATIO = (1 + FINE_LSB / 2) * (1 + 31 * FINE_LSB)
MAX_RUNS = 6
DRIFT_TEMPS = (0.0, 70.0)
STOP_US = 240


def rc_law(code):
    """Relative period of a trim code by the design's R and C laws."""
    coarse, fine = divmod(code, 32)
    return COARSE_RATIO ** coarse * (1 + FINE_LSB * fine)


def predict(code, freq_khz, target=TARGET_KHZ):
    """Code whose frequency by the RC law lands nearest the target, from one measured code."""
    return min(range(128), key=lambda other: abs(freq_khz * rc_law(code) / rc_law(other) - target))


def error_pct(freq_khz, target=TARGET_KHZ):
    return 100.0 * abs(freq_khz - target) / target


def search(measure, start=NOMINAL_CODE, max_runs=MAX_RUNS, target=TARGET_KHZ):
    """Measure the predicted code and walk one code at a time until the target is bracketed."""
    seen = {start: measure(start)}
    code = predict(start, seen[start], target)
    while len(seen) < max_runs:
        if code not in seen:
            seen[code] = measure(code)
        # Frequency falls as the code rises, so a fast code steps up.
        step = 1 if seen[code] > target else -1
        neighbour = code + step
        if not 0 <= neighbour <= 127:
            break
        if neighbour in seen:
            break
        seen[neighbour] = measure(neighbour)
        if (seen[neighbour] > target) != (seen[code] > target):
            break
        code = neighbour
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

        def measure(code):
            figures = kt_sim.oscillate(env, code, f"code{code}", STOP_US)
            runs.append(code)
            print(f"trim_search: code {code} at {figures['temp_c']:g} C gives {figures['freq_khz']:.4f} kHz", flush=True)
            return figures["freq_khz"]

        code, seen = search(measure)
        reference = seen[code]
        hot_cold = []
        for temp in DRIFT_TEMPS:
            figures = kt_sim.oscillate(env, code, f"code{code}_t{temp:g}", STOP_US, temp=temp)
            if not math.isclose(figures["temp_c"], temp, abs_tol=1e-6):
                raise kt_sim.SimulationError(f"the run reported {figures['temp_c']} C, not {temp} C")
            print(f"trim_search: code {code} at {figures['temp_c']:g} C gives {figures['freq_khz']:.4f} kHz", flush=True)
            hot_cold.append(figures["freq_khz"])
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
        "runs": len(runs) + len(DRIFT_TEMPS),
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
