#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   output current of model and transistors, three sweeps
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

WIDTH_IN  = 8.0
HEIGHT_IN = 5.0
DPI       = 100
COLOURS   = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
RANGES    = {"fr": "full rate", "lp": "low power"}


def read_curves(path):
    """{(sweep, range): ([x], [transistors uA], [model uA])} of out0."""
    curves = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["sweep", "range", "x", "output", "transistors_a", "model_a"]:
                sys.exit(f"model: unexpected columns in {path}")
            for row in reader:
                if row["output"] != "0":
                    continue
                values = [float(row[key]) for key in ("x", "transistors_a", "model_a")]
                if not all(math.isfinite(value) for value in values):
                    sys.exit(f"model: value not finite in {path}")
                x, transistors, model = curves.setdefault((row["sweep"], row["range"]), ([], [], []))
                x.append(values[0])
                transistors.append(values[1] * 1e6)
                model.append(values[2] * 1e6)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"model: cannot read {path}: {error}")
    if not curves:
        sys.exit(f"model: no curves in {path}")
    return curves


def corner_of(path):
    return Path(path).parent.name


def read_record(path):
    """{(sweep, range, source): ([x], [uA])} of a model record."""
    record = {}
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
        reader = csv.DictReader(lines)
        if reader.fieldnames != ["sweep", "range", "x", "source", "out0_a"]:
            sys.exit(f"model: unexpected columns in {path}")
        for row in reader:
            x, current = float(row["x"]), float(row["out0_a"])
            if not (math.isfinite(x) and math.isfinite(current)):
                sys.exit(f"model: value not finite in {path}")
            xs, currents = record.setdefault((row["sweep"], row["range"], row["source"]), ([], []))
            xs.append(x)
            currents.append(current * 1e6)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"model: cannot read {path}: {error}")
    if not record:
        sys.exit(f"model: empty record {path}")
    return record


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def finish(figure, axis, xlabel, title, output):
    axis.set_xlabel(xlabel)
    axis.set_ylabel("out0 current (uA)")
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, ncol=3, loc="center", bbox_to_anchor=(0.5, 0.66))
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def supply_record(files, title, output):
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    for path in files:
        corner = Path(path).stem.removeprefix("model_")
        record = read_record(path)
        colour = COLOURS.get(corner, "black")
        for key in (("supply", "fr", "model"), ("supply", "fr", "transistors")):
            if key not in record:
                sys.exit(f"model: no {' '.join(key)} points in {path}")
        x, current = record[("supply", "fr", "model")]
        axis.plot(x, current, "-", color=colour, label=f"{corner}, model")
        x, current = record[("supply", "fr", "transistors")]
        axis.plot(x, current, "o", markersize=4, color=colour, label=f"{corner}, transistors")
    axis.axvspan(3.0, 3.6, color="grey", alpha=0.1, label="specified supply")
    finish(figure, axis, "supply (V)", title, output)


def against_corner_sweep(files, sweep, range_name, xlabel, title, output):
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    for path in files:
        corner = corner_of(path)
        curves = read_curves(path)
        if (sweep, range_name) not in curves:
            sys.exit(f"model: no {sweep} sweep in {path}")
        x, transistors, model = curves[(sweep, range_name)]
        colour = COLOURS.get(corner, "black")
        axis.plot(x, transistors, "o", markersize=3, color=colour, label=f"{corner}, transistors")
        axis.plot(x, model, "-", color=colour, label=f"{corner}, model")
    finish(figure, axis, xlabel, title, output)


def compliance(path, output, title):
    curves = read_curves(path)
    figure, axes = plt.subplots(1, 2, figsize=(WIDTH_IN, HEIGHT_IN * 0.8), dpi=DPI)
    for axis, range_name in zip(axes, RANGES):
        if ("output", range_name) not in curves:
            sys.exit(f"model: no output sweep in {path}")
        x, transistors, model = curves[("output", range_name)]
        axis.plot(x, transistors, "o", markersize=3, color="tab:blue", label="transistors")
        axis.plot(x, model, "-", color="tab:orange", label="model")
        axis.axvline(0.8, color="grey", linestyle="--", linewidth=0.8)
        axis.set_xlabel("output voltage (V)")
        axis.set_ylabel("out0 current (uA)")
        axis.set_title(RANGES[range_name], fontsize=10)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8, loc="lower right")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(prog="model.py")
    parser.add_argument("--temperature", metavar="PNG", required=True)
    parser.add_argument("--supply", metavar="PNG", required=True)
    parser.add_argument("--compliance", metavar="PNG", required=True)
    parser.add_argument("--compliance-corner", default="slow_cold")
    parser.add_argument("--source", default="drawn blocks extracted")
    parser.add_argument("--records", nargs="+", metavar="CSV", required=True,
                        help="model records of the corners, doc/records/model_CORNER.csv")
    parser.add_argument("--curves", nargs="+", metavar="CSV", required=True,
                        help="model_curves.csv of each corner, in its corner's run folder")
    arguments = parser.parse_args()

    source = arguments.source
    against_corner_sweep(arguments.curves, "temperature", "fr", "temperature (C)",
                         f"Full-rate output against temperature, {source}", arguments.temperature)
    supply_record(arguments.records, f"Full-rate output against supply, loaded, {source}", arguments.supply)
    corner = arguments.compliance_corner
    chosen = [path for path in arguments.curves if corner_of(path) == corner]
    if not chosen:
        sys.exit(f"model: no {corner} curves for the compliance plot")
    compliance(chosen[0], arguments.compliance, f"Output current against output voltage, {corner}, {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
