#!/usr/bin/env python3
"""Datasheet plots from the recorded curves"""

import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CURVES = "doc/curves.csv"
WAKE = "doc/wake_error.csv"
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (5.0, 3.2)


class PlotError(Exception):
    pass


def read(path, columns):
    """Rows of a generated CSV file, skipping its comment line."""
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing; run its make target first")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != columns:
        raise PlotError(f"{path} has columns {reader.fieldnames}, {columns} are needed")
    rows = list(reader)
    failed = [row for row in rows if row[columns[0]] == "failed"]
    if failed:
        raise PlotError(f"{path} records {len(failed)} failed runs")
    return rows


def series(rows, kind):
    """x and value lists of one kind, by corner."""
    found = {}
    for row in rows:
        if row["kind"] != kind:
            continue
        xs, values = found.setdefault((row["corner"], row["code"] if kind != "trim" else ""), ([], []))
        xs.append(float(row["x"]))
        values.append(float(row["value"]))
    if not found:
        raise PlotError(f"no {kind} rows in {CURVES}")
    return {key: tuple(zip(*sorted(zip(*pair)))) for key, pair in found.items()}


def figure(xlabel, ylabel):
    fig, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(name)
    plt.close(fig)
    print(f"plots: wrote {name}", flush=True)


def change(rows, kind, reference, xlabel, title, name):
    fig, axes = figure(xlabel, f"change from {reference:g} {xlabel.split('(')[1][:-1]} (%)")
    for (corner, code), (xs, freqs) in series(rows, kind).items():
        base = dict(zip(xs, freqs))[reference]
        axes.plot(xs, [100 * (freq / base - 1) for freq in freqs], "o-", color=COLOURS[corner],
                  label=f"{corner}, code {code}")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    save(fig, name)


def temperature(rows):
    change(rows, "temp", 27.0, "temperature (°C)", "Frequency against temperature, 1.2 V (extracted core)",
           "doc/freq_temp.png")


def supply(rows):
    change(rows, "supply", 1.2, "supply (V)", "Frequency against supply (extracted core)", "doc/freq_supply.png")


def trim(rows):
    fig, axes = figure("trim code", "frequency / frequency at code 53")
    for (corner, _), (codes, values) in series(rows, "trim").items():
        axes.plot(codes, values, "-", color=COLOURS[corner], label=corner)
    axes.set_title("Trim characteristic, RC law of the arrays (schematic)", fontsize=9)
    axes.legend(fontsize=8)
    save(fig, "doc/trim.png")


def startup(rows):
    fig, axes = figure("time after EN (µs)", "CLK period (µs)")
    for (corner, code), (times, spans) in series(rows, "startup").items():
        axes.plot(times, spans, "o-", color=COLOURS[corner], label=f"{corner}, code {code}")
    axes.set_title("Start-up from EN, each period at its closing edge (extracted core)", fontsize=9)
    axes.legend(fontsize=8)
    save(fig, "doc/startup.png")


def wake():
    rows = read(WAKE, ["profile", "corner", "time_s", "temp_c", "error_ppm", "error_ms", "drift_ppm", "drift_ms"])
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.2), dpi=100, sharex=True)
    for profile, style in (("ramp", "-"), ("day", "--")):
        chosen = [row for row in rows if row["profile"] == profile]
        if not chosen:
            raise PlotError(f"no {profile} rows in {WAKE}")
        for corner in COLOURS:
            points = [row for row in chosen if row["corner"] == corner]
            if not points:
                raise PlotError(f"no {profile} rows at {corner} in {WAKE}")
            minutes = [float(row["time_s"]) / 60 for row in points]
            lower.plot(minutes, [float(row["drift_ms"]) for row in points], style, color=COLOURS[corner],
                       label=f"{corner}, {profile}")
            if corner == "tt":
                upper.plot(minutes, [float(row["temp_c"]) for row in points], style, color="black", label=profile)
    upper.set_ylabel("temperature (°C)")
    upper.legend(fontsize=7)
    upper.grid(True, alpha=0.3)
    upper.set_title("Accumulated wake-up error over one hour (model)", fontsize=9)
    lower.set_xlabel("time (min)")
    lower.set_ylabel("drift from 27 °C (ms)")
    lower.legend(fontsize=7, ncol=2)
    lower.grid(True, alpha=0.3)
    save(fig, "doc/wake_error.png")


def main():
    try:
        rows = read(CURVES, ["kind", "corner", "code", "x", "value"])
        temperature(rows)
        supply(rows)
        trim(rows)
        startup(rows)
        wake()
    except (PlotError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    os.chdir(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    sys.exit(main())
