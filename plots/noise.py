#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py   output current noise spectrum of out0, both ranges
# ----------------------------------------------------------------------------

import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

WIDTH_IN  = 8.0
HEIGHT_IN = 5.0
DPI       = 100

SOURCES = {
    "schematic": "schematic",
    "extracted": "extracted layout (C only)",
}


def read_spectrum(path):
    frequency, full_rate, low_power = [], [], []
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["frequency", "full_density", "low_density"]:
            sys.exit(f"noise: unexpected columns in {path}: {' '.join(header)}")
        for line in handle:
            if not line.strip():
                continue
            values = [float(field) for field in line.split()]
            if not all(math.isfinite(value) and value > 0 for value in values):
                sys.exit(f"noise: point not positive and finite in {path}: {line.strip()}")
            frequency.append(values[0])
            full_rate.append(values[1] * 1e12)
            low_power.append(values[2] * 1e12)
    if not frequency:
        sys.exit(f"noise: no points in {path}")
    return frequency, full_rate, low_power


def main():
    parser = argparse.ArgumentParser(description="Draw the output current noise of out0.")
    parser.add_argument("spectrum", help="noise_spectrum.txt written by benches/noise.sp")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--source", choices=sorted(SOURCES), default="extracted")
    parser.add_argument("--run", help="run that made the spectrum, printed under the plot")
    arguments = parser.parse_args()

    frequency, full_rate, low_power = read_spectrum(arguments.spectrum)

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.loglog(frequency, full_rate, label="full rate, 10 uA (lp low)")
    axes.loglog(frequency, low_power, label="low power, 1 uA (lp high)")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output current noise (pA/\u221aHz)")
    axes.set_title(f"out0 current noise, {arguments.corner}, {SOURCES[arguments.source]}")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.grid(True, which="major", linewidth=0.6)
    axes.grid(True, which="minor", linewidth=0.3, alpha=0.5)
    axes.legend()
    if arguments.run:
        figure.text(0.01, 0.01, arguments.run, fontsize=8, color="dimgray")
    figure.tight_layout(rect=(0, 0.03 if arguments.run else 0, 1, 1))
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
