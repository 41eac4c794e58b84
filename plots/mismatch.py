#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch.py   histogram of the out0 to out7 mismatch samples
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from startup import FOOTER, PlotError, read_text, run_facts

WIDTH_IN    = 8.0
HEIGHT_IN   = 4.2
DPI         = 100
ROW         = "mismatch"
FIGURE      = "pair_pct"
LIMITS      = Path(__file__).resolve().parents[1] / "signoff" / "spindle_bias.limits.toml"

# signoff's own sigma is printed to about 16 digits
SIGMA_TOLERANCE = 1e-9


# ----------------------------------------------------------------------------
# Samples and limit
# ----------------------------------------------------------------------------

def read_samples(run):
    """pair_pct and seed of every sample folder, in seed order."""
    if not run.is_dir():
        raise PlotError(f"{run}: no such run folder")
    folders = sorted((run / "spec" / ROW).glob("*_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"{run}: no sample folders under spec/{ROW}")
    values, seeds = [], []
    for folder in folders:
        log = read_text(folder / "run.log")
        match = re.search(rf"^{FIGURE}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise PlotError(f"{folder / 'run.log'}: no {FIGURE} printed")
        seed = re.search(r"^\.option\s+seed=(\d+)", read_text(folder / "run.sp"), re.M)
        if not seed:
            raise PlotError(f"{folder / 'run.sp'}: no seed option")
        try:
            values.append(float(match.group(1)))
        except ValueError:
            raise PlotError(f"{folder / 'run.log'}: {FIGURE} = {match.group(1)} is not a number")
        seeds.append(int(seed.group(1)))
    return np.array(values), seeds, folders[0]


def signoff_sigma(run):
    """The sigma that signoff wrote to spec/values.csv, or None."""
    path = run / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            for record in csv.DictReader(stream):
                if record.get("row") == ROW and "sigma" in record.get("where", ""):
                    return float(record["value"])
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})")
    except (ValueError, KeyError):
        raise PlotError(f"{path}: unreadable {ROW} row")
    return None


def sigma_limit(path):
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}")
    for spec in limits.get("spec", []):
        if spec.get("name") == ROW and spec.get("statistic") == "sigma" and "max" in spec:
            return float(spec["max"])
    raise PlotError(f"{path}: no sigma row named {ROW}")


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Histogram of the mismatch bench's samples.")
    parser.add_argument("run", help="--out folder of a signoff sim mismatch run with samples")
    parser.add_argument("picture", help="PNG to write")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file holding the sigma row")
    arguments = parser.parse_args(argv)

    try:
        run = Path(arguments.run)
        values, seeds, first = read_samples(run)
        if len(values) < 2:
            raise PlotError(f"{run}: one sample gives no sigma")
        limit = sigma_limit(arguments.limits)
        facts = run_facts(first)

        # Take the sample sigma (n - 1), as signoff does. A sigma that differs
        # from signoff's own figure means a sample was missed or misread.
        sigma = values.std(ddof=1)
        mean = values.mean()
        reported = signoff_sigma(run)
        if reported is not None and abs(reported - sigma) > SIGMA_TOLERANCE * max(1.0, reported):
            raise PlotError(f"{run}: sigma of the sample logs {sigma:.6g} % differs "
                            f"from spec/values.csv {reported:.6g} %")

        # Histogram and normal curves
        figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
        span = max(abs(values).max(), 3 * limit)
        bins = np.linspace(-span, span, 41)
        width = bins[1] - bins[0]
        axis.hist(values, bins=bins, color="tab:blue", alpha=0.75, label=f"{len(values)} samples")

        grid = np.linspace(-span, span, 400)
        for spread, centre, style, text in ((sigma, mean, "-", f"normal, sigma {sigma:.3f} %"),
                                            (limit, 0.0, "--", f"normal at the limit, sigma {limit:g} %")):
            density = np.exp(-0.5 * ((grid - centre) / spread) ** 2) / (spread * np.sqrt(2 * np.pi))
            axis.plot(grid, density * len(values) * width, color="0.2", linestyle=style,
                      linewidth=1, label=text)

        # Limit
        for edge in (-limit, limit):
            axis.axvline(edge, color="tab:red", linewidth=0.8, linestyle=":")
        axis.plot([], [], color="tab:red", linewidth=0.8, linestyle=":",
                  label=f"+/-{limit:g} %, limit on sigma")

        # Figures and labels
        axis.text(0.02, 0.95,
                  f"sigma  {sigma:.3f} %\nmean   {mean:+.3f} %\n"
                  f"range  {values.min():+.2f} to {values.max():+.2f} %",
                  transform=axis.transAxes, ha="left", va="top", fontsize=9,
                  family="monospace", bbox={"facecolor": "white", "edgecolor": "0.7"})
        axis.set_xlim(-span, span)
        axis.set_xlabel("out0 against out7, 1 uA range (%)")
        axis.set_ylabel("Samples")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, loc="upper right")
        if seeds == list(range(seeds[0], seeds[0] + len(seeds))):
            drawn = f"seeds {seeds[0]} to {seeds[-1]}"
        else:
            drawn = f"{len(seeds)} seeds from {min(seeds)} to {max(seeds)}"
        axis.set_title(f"Mismatch at {facts['corner']}, {drawn}\n"
                       f"{facts['source']}", fontsize=9)

        figure.tight_layout(rect=(0, FOOTER, 1, 1))
        figure.text(0.01, 0.01, f"signoff sim, bench {facts['bench']}, {len(values)} samples "
                    f"in {run}", fontsize=7, color="0.4")
        figure.savefig(arguments.picture, dpi=DPI)
    except PlotError as error:
        sys.exit(f"mismatch.py: {error}")
    except OSError as error:
        sys.exit(f"mismatch.py: cannot write {arguments.picture} ({error.strerror})")


if __name__ == "__main__":
    main()
