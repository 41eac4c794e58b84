#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wakeup.py   pd and out0 through one wake-up
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from startup import FOOTER, PlotError, read_text, read_waves, run_facts

WIDTH_IN   = 8.0
HEIGHT_IN  = 4.8
DPI        = 100
START_US   = -2
STOP_US    = 12
BAND       = 0.1
PD         = "v(pd)"
SUPPLY     = "v(supply)"
OUT0       = "i(out0)"


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def read_run(raw_path):
    raw_path = Path(raw_path)
    waves = read_waves(raw_path, (PD, SUPPLY, OUT0))
    facts = run_facts(raw_path.parent)

    # the edge is the last time pd was above half the rail, as in the bench
    high = np.nonzero(waves[PD] > waves[SUPPLY] / 2)[0]
    if len(high) == 0 or high[-1] == len(waves[PD]) - 1:
        raise PlotError(f"{raw_path}: pd does not fall")
    edge = waves["time"][high[-1]]

    log_path = raw_path.parent / "run.log"
    match = re.search(r"^tout0_us\s*=\s*(\S+)", read_text(log_path), re.M)
    try:
        settled = float(match.group(1)) if match else float("nan")
    except ValueError:
        settled = float("nan")
    if not np.isfinite(settled) or settled < 0:
        raise PlotError(f"{log_path}: no tout0_us printed")

    final = waves[OUT0][-1]
    if not final > 0:
        raise PlotError(f"{raw_path}: out0 does not run at the end")

    return {
        "time":    (waves["time"] - edge) * 1e6,
        "pd":      waves[PD],
        "out0":    waves[OUT0] * 1e6,
        "final":   final * 1e6,
        "half":    waves[SUPPLY][-1] / 2,
        "settled": settled,
        **facts,
    }


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def draw(run, picture):
    figure, (pin, current) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI,
                                          gridspec_kw={"height_ratios": (1, 2)})

    pin.plot(run["time"], run["pd"], color="tab:blue")
    pin.axhline(run["half"], color="0.5", linewidth=0.6, linestyle=":")
    pin.set_ylabel("pd (V)")
    pin.grid(alpha=0.3)

    final = run["final"]
    current.axhspan((1 - BAND) * final, (1 + BAND) * final, color="0.88", label="90 to 110 % of final")
    current.plot(run["time"], run["out0"], color="tab:red", label="out0, full rate")
    current.axvline(run["settled"], color="tab:red", linewidth=0.8, linestyle="--")
    current.annotate(f"in band from {run['settled']:.2f} us", xy=(run["settled"], 0.35),
                     xycoords=("data", "axes fraction"), xytext=(4, 0), textcoords="offset points",
                     color="tab:red", fontsize=8, rotation=90, ha="left", va="center")
    current.set_ylabel("out0 (uA)")
    current.set_ylim(0, 1.25 * final)
    current.set_xlim(START_US, STOP_US)
    current.set_xlabel("Time after pd falls through vdd/2 (us)")
    current.grid(alpha=0.3)
    current.legend(fontsize=8, loc="lower right")

    figure.suptitle(f"Wake-up at {run['corner']}\n{run['source']}", fontsize=8)
    figure.tight_layout(rect=(0, FOOTER, 1, 1))
    figure.text(0.01, 0.01, f"signoff sim, bench {run['bench']}, run {run['run']}", fontsize=7, color="0.4")
    figure.savefig(picture, dpi=DPI)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake-up of the wakeup_trace bench.")
    parser.add_argument("raw", help="wakeup_trace.raw of one run")
    parser.add_argument("picture", help="PNG to write")
    arguments = parser.parse_args(argv)

    try:
        draw(read_run(arguments.raw), arguments.picture)
    except PlotError as error:
        sys.exit(f"wakeup.py: {error}")
    except OSError as error:
        sys.exit(f"wakeup.py: cannot write {arguments.picture} ({error.strerror})")


if __name__ == "__main__":
    main()
