#!/usr/bin/env python3
"""Oscillator figures from an ngspice wrdata record"""

import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_record(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"no record {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
            if len(values) != len(header):
                raise MeasureError(f"{path}:{number}: {len(values)} columns, header has {len(header)}")
            rows.append(values)
    if len(rows) < 3 or not header:
        raise MeasureError(f"{path}: too few rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice repeats the time of a breakpoint; keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    data = data[keep]
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(record, name):
    for key in (name.lower(), f"v({name.lower()})", f"i({name.lower()})"):
        if key in record:
            return record[key]
    raise MeasureError(f"the record has no column {name}")


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_edges(time, clock):
    """Rising and falling edge times of a rail-to-rail clock."""
    low, high = float(np.min(clock)), float(np.max(clock))
    if high - low < 0.5:
        raise MeasureError(f"the clock does not toggle (swing {high - low:.3f} V)")
    level = 0.5 * (low + high)
    return crossings(time, clock, level, True), crossings(time, clock, level, False)


def periods(rises):
    return np.diff(rises)


def steady(record, clock="clk", skip=3, count=2, supply="vdd"):
    """Frequency, duty, phase-A time and supply current over settled periods."""
    time = column(record, "time")
    rises, falls = clock_edges(time, column(record, clock))
    if len(rises) < skip + count + 1:
        raise MeasureError(f"{len(rises)} clock periods began, {skip + count + 1} rising edges are needed")
    start, stop = rises[skip], rises[skip + count]
    period = (stop - start) / count

    highs = []
    for index in range(skip, skip + count):
        after = falls[(falls > rises[index]) & (falls < rises[index + 1])]
        if len(after) != 1:
            raise MeasureError(f"period {index} has {len(after)} falling edges")
        highs.append(after[0] - rises[index])
    high = float(np.mean(highs))

    figures = {
        "freq_khz": 1e-3 / period,
        "period_us": period * 1e6,
        "duty_pct": 100.0 * high / period,
        "phase_us": (period - high) * 1e6,
    }
    if supply:
        figures["idd_na"] = mean_current(record, start, stop, supply)
    return figures


def mean_current(record, start, stop, supply="vdd"):
    """Mean current drawn from the supply over [start, stop], in nA."""
    time = column(record, "time")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"current window {start:.6g} s to {stop:.6g} s is outside the record")
    current = -column(record, supply)
    window = (time >= start) & (time <= stop)
    inside = np.concatenate(([start], time[window], [stop]))
    values = np.interp(inside, time, current)
    charge = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(inside)))
    mean = 1e9 * charge / (stop - start)
    if mean <= 0:
        raise MeasureError(f"supply current {mean:.3f} nA is not positive")
    return mean


def settling(record, clock="clk", enable="en", tolerance=0.01, final_count=2, after=3):
    """Periods of the final clock, counted from enable, until every later period is within tolerance."""
    time = column(record, "time")
    rises, _ = clock_edges(time, column(record, clock))
    enable_wave = column(record, enable)
    edges = crossings(time, enable_wave, 0.5 * (np.min(enable_wave) + np.max(enable_wave)), True)
    if len(edges) != 1:
        raise MeasureError(f"enable rises {len(edges)} times, once is needed")
    spans = periods(rises)
    if len(spans) < final_count + after:
        raise MeasureError(f"only {len(spans)} clock periods in the record")
    final = float(np.mean(spans[-final_count:]))
    bad = np.nonzero(np.abs(spans / final - 1.0) > tolerance)[0]
    first_good = int(bad[-1]) + 1 if len(bad) else 0
    if len(spans) - first_good < after:
        raise MeasureError(f"the period has not settled within the record ({len(spans)} periods)")
    return {"periods": (rises[first_good] - edges[0]) / final, "final_period_us": final * 1e6}


def clock_pulses(rises, falls):
    """Start, width and level (1 high, 0 low) of every whole pulse from the first rise to the last edge."""
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    while edges and edges[0][1] == 0:
        edges.pop(0)
    pulses = []
    for (start, level), (stop, next_level) in zip(edges, edges[1:]):
        if next_level == level:
            raise MeasureError(f"two {'rising' if level else 'falling'} edges in a row at {stop:.6g} s")
        pulses.append((start, stop - start, level))
    return pulses


def steady_phase(record, clock="clk"):
    """The shorter phase of the last whole period of a record that stops at a CLK rise."""
    time = column(record, "time")
    rises, falls = clock_edges(time, column(record, clock))
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} clock rises, a whole period needs 2")
    inside = falls[(falls > rises[-2]) & (falls < rises[-1])]
    if len(inside) != 1:
        raise MeasureError(f"the last period has {len(inside)} falling edges")
    return min(inside[0] - rises[-2], rises[-1] - inside[0])


def enable_toggle(record, phase, fraction=0.9, clock="clk", enable="en"):
    """CLK pulses shorter than a fraction of the phase around one fall and rise of EN."""
    time = column(record, "time")
    rises, falls = clock_edges(time, column(record, clock))
    enable_wave = column(record, enable)
    level = 0.5 * (np.min(enable_wave) + np.max(enable_wave))
    enable_falls = crossings(time, enable_wave, level, False)
    enable_rises = crossings(time, enable_wave, level, True)
    if len(enable_falls) != 1:
        raise MeasureError(f"enable falls {len(enable_falls)} times, once is needed")
    off = enable_falls[0]
    # EN starts high, or rises once before it falls
    earlier = enable_rises[enable_rises < off]
    later = enable_rises[enable_rises > off]
    if len(later) != 1 or len(earlier) != (0 if enable_wave[0] > level else 1):
        raise MeasureError(f"enable rises {len(earlier)} times before its fall and {len(later)} after it; "
                           "it must be high before the fall and rise once after it")
    on = later[0]
    before = rises[rises < off]
    if len(before) == 0 or np.any((falls > before[-1]) & (falls < off)):
        raise MeasureError("enable does not fall inside a CLK high pulse")
    after = rises[rises > on]
    if len(after) < 2:
        raise MeasureError(f"CLK rose {len(after)} times after enable returned, 2 are needed")
    if phase <= 0:
        raise MeasureError(f"the steady phase {phase:g} s is not positive")

    pulses = clock_pulses(rises, falls)
    widths = np.array([width for _, width, _ in pulses])
    return {
        "short_pulses": int(np.sum(widths < fraction * phase)),
        "shortest_us": float(np.min(widths)) * 1e6,
        "phase_us": phase * 1e6,
        "en_delay_ns": (off - before[-1]) * 1e9,
        "restart_us": (after[0] - on) * 1e6,
    }


def running_window(record, clock="clk", before=None):
    """Start and end of the last whole clock period that ends before a time (default: the record's end).

    A record that holds one CLK rise and ends on the fall after it gives its first period, from the
    release of C1 at its start to that fall."""
    time = column(record, "time")
    rises, falls = clock_edges(time, column(record, clock))
    if before is not None:
        rises = rises[rises < before]
        falls = falls[falls < before]
    if len(rises) >= 2:
        return float(rises[-2]), float(rises[-1])
    if len(rises) == 1 and np.any(falls > rises[0]):
        return float(time[0]), float(falls[falls > rises[0]][0])
    raise MeasureError(f"{len(rises)} clock rises before {before if before is not None else 'the end'}, "
                       "a whole period needs 2, or 1 and the fall after it")


def release_period(record, clock="clk", supply="vdd"):
    """Frequency, duty, phase-A time and current of the first whole period of a settled run.

    C1 is released at the record's start, so phase A runs from there to the first CLK rise, and
    phase B from that rise to the fall after it."""
    time = column(record, "time")
    rises, falls = clock_edges(time, column(record, clock))
    if len(rises) < 1:
        raise MeasureError("CLK never rose")
    if np.any(falls < rises[0]):
        raise MeasureError(f"CLK fell at {falls[0]:.6g} s, before its first rise")
    after = falls[falls > rises[0]]
    if len(after) < 1:
        raise MeasureError("CLK did not fall after its first rise")
    start, rise, fall = float(time[0]), float(rises[0]), float(after[0])
    period = fall - start
    figures = {
        "freq_khz": 1e-3 / period,
        "period_us": period * 1e6,
        "duty_pct": 100.0 * (fall - rise) / period,
        "phase_us": (rise - start) * 1e6,
    }
    if supply:
        figures["idd_na"] = mean_current(record, start, fall, supply)
    return figures


def last_period(record, clock="clk"):
    """The last whole period of a record, from its last two CLK rises."""
    rises, _ = clock_edges(column(record, "time"), column(record, clock))
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} clock rises, a whole period needs 2")
    return float(rises[-1] - rises[-2])


def start_state(record, supply, window, levels, grounded, running, ground_tolerance, running_tolerance):
    """Offsets of a settled run's first point from the running mean of its bias nodes; fails on any node out of place."""
    time = column(record, "time")
    start, stop = window
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"running window {start:.6g} s to {stop:.6g} s is outside the record")
    faults = []
    for name, high in levels.items():
        value = float(column(record, name)[0])
        if (value < 0.9 * supply) if high else (value > 0.1 * supply):
            faults.append(f"{name} starts at {value:.4g} V, not {'high' if high else 'low'}")
    for name in grounded:
        value = float(column(record, name)[0])
        if abs(value) > ground_tolerance:
            faults.append(f"{name} starts at {value * 1e3:.3g} mV, not at ground")
    offsets = {}
    inside = (time >= start) & (time <= stop)
    for name in running:
        wave = column(record, name)
        mean = float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        offsets[name] = float(wave[0]) - mean
        if abs(offsets[name]) > running_tolerance:
            faults.append(f"{name} starts {offsets[name] * 1e3:.3g} mV from its running mean {mean:.4g} V")
    if faults:
        raise MeasureError("the run did not start settled: " + "; ".join(faults))
    return offsets


def supply_sensitivity(low, high, low_volts, high_volts):
    """Relative frequency change per volt, in %/V, of two steady records."""
    if high_volts <= low_volts:
        raise MeasureError("the high supply must exceed the low one")
    mean = 0.5 * (low + high)
    return 100.0 * (high - low) / mean / (high_volts - low_volts)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
