#!/usr/bin/env python3
"""The datasheet's curves, from a whole signoff run, the datasheet runs and the model records."""

import argparse
import csv
import math
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from spectrum import SpectrumError, read_wrdata, tone  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
SWEEP_LEVELS_DBM = [-30, -20, -15, -10, -7, -5, -3, 0]
SWEEP_START, SWEEP_STEP = 120e-9, 150e-9
TRANSISTORS = "transistors, analog top on the five extracted blocks"


class PlotError(Exception):
    pass


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def row_values(rows, name):
    found = [(row["where"], float(row["value"])) for row in rows if row["row"] == name and row["value"]]
    if not found:
        raise PlotError(f"no values of row {name}")
    return found


def read_record(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def finish(figure, axes, title, source, path):
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    width = int(figure.get_figwidth() * 17)
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(source, width)), fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {os.path.relpath(path, ROOT)}")


# CURVES

def compression(sweeps, label, target):
    """Gain at each step of the RF level sweep, by the conversion bench's coherent tone fit."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        path = os.path.join(sweeps, corner, "spec", "compression_sweep", corner, "sweep.dat")
        time, columns = read_wrdata(path)
        gains = []
        for step, _ in enumerate(SWEEP_LEVELS_DBM):
            start = SWEEP_START + SWEEP_STEP * step + 50e-9
            if_amplitude, _ = tone(time, columns[0], 10e6, start, 100e-9)
            rf_amplitude, _ = tone(time, columns[1], 450e6, start, 100e-9)
            gains.append(20 * math.log10(if_amplitude / rf_amplitude))
        axes.plot(SWEEP_LEVELS_DBM, gains, marker="o", label=corner)
    axes.set_xlabel("RF input level (dBm, 100 ohm)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.legend(fontsize=8)
    finish(figure, axes, "Gain against input level", f"{label}; compression_sweep bench; {TRANSISTORS}",
           os.path.join(target, "compression.png"))


def gain_supply_temperature(rows, label, target):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    points = {}
    for where, value in row_values(rows, "gain_high_db"):
        fields = dict(field.split("=") for field in where.split()[1:])
        points.setdefault(float(fields["vdd"]), []).append((float(fields["temp"]), value))
    for vdd in sorted(points):
        temperatures, gains = zip(*sorted(points[vdd]))
        axes.plot(temperatures, gains, marker="o", label=f"tt, {vdd:.1f} V")
    for where, value in row_values(rows, "gain_db"):
        if where != "tt":
            temperature = -40 if where == "slow_cold" else 125
            axes.plot([temperature], [value], marker="s", linestyle="none", label=where)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.legend(fontsize=8)
    finish(figure, axes, "Gain against temperature and supply", f"{label}; conversion bench; {TRANSISTORS}",
           os.path.join(target, "gain_pvt.png"))


def offsets(rows, yield_record, label, target):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.6))
    before = dict(row_values(rows, "offset_before_mv"))
    after = dict(row_values(rows, "offset_after_mismatch_mv"))
    for corner in CORNERS:
        keys = [key for key in before if key.startswith(corner + " sample")]
        left.plot([before[key] for key in keys], [after[key] for key in keys], marker="o",
                  linestyle="none", label=corner)
    left.axhspan(-4, 4, color="green", alpha=0.08)
    left.set_xlabel("Offset before trim (mV)")
    left.set_ylabel("Offset after trim (mV)")
    left.legend(fontsize=8)
    left.set_title("Transistor draws (8 a corner)", fontsize=9)
    left.grid(True, alpha=0.3)
    record = read_record(yield_record)
    for corner in CORNERS:
        values = [float(row["after_mv"]) for row in record if row["corner"] == corner]
        right.hist(values, bins=30, histtype="step", label=corner)
    right.set_xlabel("Offset after trim (mV)")
    right.set_ylabel("Draws")
    right.legend(fontsize=8)
    finish(figure, right, "Model record (200 a corner)",
           f"{label}; calibration bench, {TRANSISTORS} (left); "
           f"model record {os.path.relpath(yield_record, ROOT)} (right)",
           os.path.join(target, "offset_trim.png"))


def largest_draw(rows, corner="tt"):
    """The draw at a corner with the largest offset before trim, as 'tt sample N'."""
    draws = [(abs(value), where) for where, value in row_values(rows, "offset_before_mv")
             if where.startswith(f"{corner} sample ")]
    if not draws:
        raise PlotError(f"no mismatch draws of offset_before_mv at {corner}")
    return max(draws)[1]


def calibration_waveform(run, rows, label, target):
    draw = largest_draw(rows)
    folders = {"nominal": "tt", draw: draw.replace(" ", "_")}
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.4), sharex=True)
    for (name, folder), axes in zip(folders.items(), (top, bottom)):
        path = os.path.join(run, "spec", "calibration", folder, "calibration.dat")
        time, (vif, code) = read_wrdata(path)
        axes.plot(time * 1e6, vif * 1e3, linewidth=0.6)
        axes.set_ylabel("IFP - IFN (mV)")
        codes = axes.twinx()
        codes.step(time * 1e6, code, where="post", color="C3")
        codes.set_ylabel("Code", color="C3")
        axes.axvline(0.101, color="0.5", linestyle=":", linewidth=0.8)
        axes.grid(True, alpha=0.3)
    bottom.set_title(draw, fontsize=10)
    bottom.set_xlabel("Time (us)")
    finish(figure, top, "Calibration from reset release at 0.1 us: nominal (top) and a mismatch draw",
           f"{label}; calibration bench at tt; {TRANSISTORS}", os.path.join(target, "calibration.png"))


def feedthrough(rows, record_path, label, target):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    record = read_record(record_path)
    for corner in CORNERS:
        values = [float(row["lo_feedthrough_dbc"]) for row in record if row["corner"] == corner]
        axes.hist(values, bins=30, histtype="step", label=f"model, {corner}")
    draws = [value for where, value in row_values(rows, "lo_feedthrough_mismatch_dbc")]
    axes.plot(draws, [1] * len(draws), marker="v", linestyle="none", color="k", label="transistors, tt")
    axes.axvline(-40, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlabel("LO feedthrough at the IF pins (dBc against -30 dBm RF)")
    axes.set_ylabel("Draws")
    axes.legend(fontsize=8)
    finish(figure, axes, "LO feedthrough over mismatch draws",
           f"{label}; model record {os.path.relpath(record_path, ROOT)}; transistor draws: conversion bench",
           os.path.join(target, "lo_feedthrough.png"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="output folder of a whole signoff run of the macro")
    parser.add_argument("--sweeps", required=True, help="output folder of make datasheet-runs")
    parser.add_argument("--label", required=True, help="the run that made the figures, named on each plot")
    parser.add_argument("--sweep-label", required=True, help="the run that made the RF level sweep")
    parser.add_argument("--target", default=os.path.join(ROOT, "doc", "plots"))
    options = parser.parse_args(argv)

    os.makedirs(options.target, exist_ok=True)
    records = os.path.join(ROOT, "model", "records")
    try:
        rows = read_values(options.run)
        compression(options.sweeps, options.sweep_label, options.target)
        gain_supply_temperature(rows, options.label, options.target)
        offsets(rows, os.path.join(records, "calibration_yield.csv"), options.label, options.target)
        calibration_waveform(options.run, rows, options.label, options.target)
        feedthrough(rows, os.path.join(records, "lo_feedthrough.csv"), options.label, options.target)
    except (PlotError, SpectrumError, OSError, ValueError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
