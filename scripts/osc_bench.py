#!/usr/bin/env python3
"""Full-oscillator command benches: steady run, supply sweep, start-up, EN toggle and EN-low current"""

import os
import sys

import kt_measure
import kt_sim

NOMINAL_CODE = 53
STEADY_US = 400
SUPPLY_LOW = 1.08
SUPPLY_HIGH = 1.32

# The start-up record stops at the sixth CLK rise, which leaves 3 whole
# periods after a settling point as late as the third rise.
STARTUP_US = 600
STARTUP_RISES = 6

# EN falls 10 ns after CLK rise 2, inside that phase B, and stays low for
# longer than a phase, so the core stops before EN returns.
TOGGLE_RISE = 2
TOGGLE_DELAY = 10e-9
TOGGLE_LOW = 20e-6
TOGGLE_AFTER = 2
TOGGLE_US = 500
SHORT_FRACTION = 0.9

# EN is high for 1 us only, so the core stops in its first phase A; the
# current is averaged once the bias and the logic have come to rest.
STANDBY_OFF = 3e-6
STANDBY_FROM = 30e-6
STANDBY_TO = 59e-6
STANDBY_US = 60


def trim_code():
    """Trim code of the run: the nominal one, or the code that a crossing run sets."""
    text = os.environ.get("SIGNOFF_CODE", str(NOMINAL_CODE))
    try:
        code = int(float(text))
    except ValueError:
        raise kt_sim.SimulationError(f"SIGNOFF_CODE is not a number: {text!r}")
    if not 0 <= code <= 127 or code != float(text):
        raise kt_sim.SimulationError(f"SIGNOFF_CODE is no trim code: {text!r}")
    return code


def steady(env):
    figures = kt_sim.oscillate(env, trim_code(), "osc", STEADY_US)
    del figures["temp_c"]
    return figures


def mismatch(env):
    # The first whole period, from the release of C1 at the settled start to
    # the first CLK fall, carries the start transient of every sample alike,
    # so the spread over the samples is that of the settled period.
    data, _, step = kt_sim.record(env, trim_code(), "osc", STEADY_US, 1, end_on_fall=True)
    figures = kt_measure.release_period(data)
    figures["step_ns"] = step
    return figures


def supply(env):
    low = kt_sim.oscillate(env, trim_code(), "supply_low", STEADY_US, vdd=SUPPLY_LOW)
    high = kt_sim.oscillate(env, trim_code(), "supply_high", STEADY_US, vdd=SUPPLY_HIGH)
    change = kt_measure.supply_sensitivity(low["freq_khz"], high["freq_khz"], SUPPLY_LOW, SUPPLY_HIGH)
    return {"freq_low_khz": low["freq_khz"], "freq_high_khz": high["freq_khz"], "sens_pct_per_v": abs(change),
            "step_ns": min(low["step_ns"], high["step_ns"])}


def startup(env):
    data, _, step = kt_sim.record(env, trim_code(), "startup", STARTUP_US, STARTUP_RISES, start=kt_sim.RAMPED)
    figures = kt_measure.settling(data)
    figures["step_ns"] = step
    return figures


def entoggle(env):
    # Move EN in the run itself once it reaches the CLK rise, so one settled
    # run gives both the steady phase before the toggle and the restart.
    data, _, step = kt_sim.record(env, trim_code(), "entoggle", TOGGLE_US, TOGGLE_RISE + TOGGLE_AFTER,
                                  toggle=(TOGGLE_RISE, TOGGLE_DELAY, TOGGLE_LOW))
    fall = kt_sim.enable_fall(data)
    time = kt_measure.column(data, "time")
    before = {name: wave[time < fall] for name, wave in data.items()}
    figures = kt_measure.enable_toggle(data, kt_measure.steady_phase(before), SHORT_FRACTION)
    figures["step_ns"] = step
    return figures


def standby(env):
    data, _, step = kt_sim.record(env, trim_code(), "standby", STANDBY_US, 1, enable_low=(STANDBY_OFF, 1.0),
                                  start=kt_sim.RAMPED)
    clock = kt_measure.column(data, "clk")
    if clock.max() > 0.5 * env["vdd"]:
        time = kt_measure.column(data, "time")
        raise kt_measure.MeasureError(f"CLK rose at {time[clock > 0.5 * env['vdd']][0]:.6g} s with EN low")
    return {"current_na": kt_measure.mean_current(data, STANDBY_FROM, STANDBY_TO), "step_ns": step}


BENCHES = {"osc": steady, "mc": mismatch, "supply": supply, "startup": startup, "entoggle": entoggle,
           "standby": standby}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: osc_bench.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](kt_sim.environment())
    except (kt_sim.SimulationError, kt_measure.MeasureError) as error:
        print(f"osc_bench: {error}", file=sys.stderr)
        return 1
    kt_measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
