#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# toggle.py   out0 current through both lp edges
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from startup import FOOTER, PlotError, read_text, read_waves, run_facts

WIDTH_IN     = 8.0
HEIGHT_IN    = 5.4
DPI          = 100
ZOOM_US      = 20
ZOOM_LEAD_US = 2
ZOOM_PCT     = 3
SETTLED_US   = 10
OUT0         = "i(out0)"
FIGURES      = ("overshoot_pct", "undershoot_pct")
SUFFIXES     = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                "k": 1e3, "meg": 1e6}


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*", text, re.I)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES[(match.group(2) or "").lower()]


def lp_edges(deck, path):
    """Rise and fall times of the PULSE source that drives lp."""
    match = re.search(r"^Vlp\s+\S+\s+\S+\s+PULSE\s*\(([^)]*)\)", deck, re.M | re.I)
    if not match:
        raise PlotError(f"{path}: no PULSE source Vlp")
    # the levels may be parameters such as {vdd}, so only the times are read
    fields = match.group(1).split()
    if len(fields) < 6:
        raise PlotError(f"{path}: Vlp PULSE({match.group(1)}) has no width")
    try:
        delay, rise, width = (spice_number(fields[index]) for index in (2, 3, 5))
    except ValueError:
        raise PlotError(f"{path}: unreadable Vlp PULSE({match.group(1)})")
    return delay, delay + rise + width


def printed_figures(log_path):
    log = read_text(log_path)
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise PlotError(f"{log_path}: no {name} printed")
        figures[name] = float(match.group(1))
    return figures


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="out0 current of the toggle bench.")
    parser.add_argument("raw", help="toggle.raw of one toggle run")
    parser.add_argument("picture", help="PNG to write")
    arguments = parser.parse_args(argv)

    try:
        raw_path = Path(arguments.raw)
        waves = read_waves(raw_path, (OUT0,))
        facts = run_facts(raw_path.parent)
        rise, fall = (edge * 1e6 for edge in lp_edges(facts["deck"], raw_path.parent / "run.sp"))
        figures = printed_figures(raw_path.parent / "run.log")

        time = waves["time"] * 1e6
        current = waves[OUT0] * 1e6

        figure = plt.figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
        grid = figure.add_gridspec(2, 2, height_ratios=(1.2, 1))
        whole = figure.add_subplot(grid[0, :])
        whole.plot(time, current, color="tab:blue")
        for edge, text in ((rise, "lp rises"), (fall, "lp falls")):
            whole.axvline(edge, color="tab:red", linewidth=0.8, linestyle="--")
            whole.annotate(text, xy=(edge, 0.5), xycoords=("data", "axes fraction"),
                           xytext=(-4, 0), textcoords="offset points", color="tab:red",
                           fontsize=8, rotation=90, ha="right", va="center")
        whole.set_xlim(0, time[-1])
        whole.set_ylim(bottom=0)
        whole.set_xlabel("Time (us)")
        whole.set_ylabel("out0 (uA)")
        whole.grid(alpha=0.3)
        figure.suptitle(f"lp toggle at {facts['corner']}\n{facts['source']}", fontsize=8)

        # Zooms on the level that each edge settles to
        zooms = (
            (grid[1, 0], rise, fall, figures["undershoot_pct"], "after lp rises, undershoot"),
            (grid[1, 1], fall, time[-1], figures["overshoot_pct"], "after lp falls, overshoot"),
        )
        for place, start, stop, excursion, text in zooms:
            axis = figure.add_subplot(place)
            settled = current[(time >= stop - SETTLED_US) & (time <= stop)].mean()
            margin = max(ZOOM_PCT, 1.5 * abs(excursion)) / 100 * settled
            axis.plot(time, current, color="tab:blue")
            axis.axhline(settled, color="0.5", linewidth=0.6, linestyle=":")
            axis.set_xlim(start - ZOOM_LEAD_US, start + ZOOM_US)
            axis.set_ylim(settled - margin, settled + margin)
            axis.set_xlabel("Time (us)")
            axis.set_ylabel("out0 (uA)")
            axis.grid(alpha=0.3)
            axis.set_title(f"{text} {excursion:.2f} %", fontsize=9)

        figure.tight_layout(rect=(0, FOOTER, 1, 1))
        figure.text(0.01, 0.01, f"signoff sim, bench {facts['bench']}, run {facts['run']}",
                    fontsize=7, color="0.4")
        figure.savefig(arguments.picture, dpi=DPI)
    except PlotError as error:
        sys.exit(f"toggle.py: {error}")
    except OSError as error:
        sys.exit(f"toggle.py: cannot write {arguments.picture} ({error.strerror})")


if __name__ == "__main__":
    main()
