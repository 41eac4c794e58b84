#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wakeup_path.py   wake-up path of two circuits after pd falls
# ----------------------------------------------------------------------------

import argparse
import io
import re
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from startup import FOOTER, PlotError, read_text, read_waves, run_facts

WIDTH_IN   = 6.4
HEIGHT_IN  = 7.2
DPI        = 100
START_US   = -1
STOP_US    = 12
BAND       = 0.1
PALETTE    = 64
PD         = "v(pd)"
DOWN       = "v(down)"
SENSE      = "v(sense)"
PG         = "v(pg)"
PC         = "v(pc)"
VCN_SW     = "v(vcn_sw)"
SUPPLY     = "v(supply)"
OUT0       = "i(out0)"
VECTORS    = (PD, DOWN, SENSE, PG, PC, VCN_SW, SUPPLY, OUT0)
STYLES     = {"before": "--", "after": "-"}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_run(raw_path):
    raw_path = Path(raw_path)
    waves = read_waves(raw_path, VECTORS)
    facts = run_facts(raw_path.parent)

    # the edge is the last time pd was above half the rail
    high = np.nonzero(waves[PD] > waves[SUPPLY] / 2)[0]
    if len(high) == 0 or high[-1] == len(waves[PD]) - 1:
        raise PlotError(f"{raw_path}: pd does not fall")
    edge = waves["time"][high[-1]]

    log = read_text(raw_path.parent / "run.log")
    settled = re.search(r"^tout0_us\s*=\s*(\S+)", log, re.M)
    try:
        settled = float(settled.group(1)) if settled else float("nan")
    except ValueError:
        settled = float("nan")
    if not np.isfinite(settled):
        raise PlotError(f"{raw_path.parent / 'run.log'}: no tout0_us printed")

    waves["time"] = (waves["time"] - edge) * 1e6
    waves["settled"] = settled
    waves["final"] = waves[OUT0][-1]
    waves.update(facts)
    return waves


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def draw(runs, picture):
    figure, axes = plt.subplots(5, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI,
                                gridspec_kw={"height_ratios": (1, 1, 1, 1, 1.4)})
    pins, sense, gates, line, current = axes

    for name, run in runs.items():
        style = STYLES[name]
        time = run["time"]
        pins.plot(time, run[PD], style, color="tab:blue", label=f"pd, {name}")
        pins.plot(time, run[DOWN], style, color="tab:orange", label=f"down, {name}")
        sense.plot(time, run[SENSE], style, color="tab:green", label=name)
        gates.plot(time, run[SUPPLY] - run[PG], style, color="tab:purple", label=f"vdd - pg, {name}")
        gates.plot(time, run[SUPPLY] - run[PC], style, color="tab:brown", label=f"vdd - pc, {name}")
        line.plot(time, run[VCN_SW], style, color="tab:cyan", label=name)
        current.plot(time, run[OUT0] * 1e6, style, color="tab:red",
                     label=f"{name}, in band from {run['settled']:.2f} us")

    # band around the final out0 of the circuit after the change
    final = runs["after"]["final"] * 1e6
    current.axhspan((1 - BAND) * final, (1 + BAND) * final, color="0.85", label="90 to 110 %")

    labels = ("pd, down (V)", "sense (V)", "vdd - node (V)", "vcn_sw (V)", "out0 (uA)")
    for axis, label in zip(axes, labels):
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6, loc="center right", ncol=2 if axis in (pins, gates) else 1)
    current.set_ylim(bottom=0)
    current.set_xlim(START_US, STOP_US)
    current.set_xlabel("Time after the pd edge (us)", fontsize=8)

    after = runs["after"]
    title = textwrap.fill(f"Wake-up at {after['corner']}, {after['source']}", 100)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout(rect=(0, FOOTER, 1, 1))
    figure.text(0.01, 0.01, f"signoff sim, bench {after['bench']}, runs {runs['before']['run']} "
                f"before and {after['run']} after", fontsize=7, color="0.4")
    # A palette of 64 colours keeps the picture near half its RGBA size.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE).save(picture, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake-up path of the wakeup_trace bench, before and after.")
    parser.add_argument("before", help="wakeup_trace.raw of the earlier circuit")
    parser.add_argument("after", help="wakeup_trace.raw of this circuit")
    parser.add_argument("picture", help="PNG to write")
    arguments = parser.parse_args(argv)

    try:
        runs = {"before": read_run(arguments.before), "after": read_run(arguments.after)}
        if runs["before"]["corner"] != runs["after"]["corner"]:
            raise PlotError(f"the runs are at different corners: "
                            f"{runs['before']['corner']} and {runs['after']['corner']}")
        draw(runs, arguments.picture)
    except PlotError as error:
        sys.exit(f"wakeup_path.py: {error}")
    except OSError as error:
        sys.exit(f"wakeup_path.py: cannot write {arguments.picture} ({error.strerror})")


if __name__ == "__main__":
    main()
