#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup.py   start-up transients on both supply ramps
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from measure import MeasureError, read_raw

WIDTH_IN    = 8.0
HEIGHT_IN   = 4.2
DPI         = 100
FOOTER      = 0.04
TITLE       = 0.11
LEGEND      = 0.06
CROSSING_V  = 3.0
SUPPLY      = "v(ramp_supply)"
FULL_OUT0   = "i(full_out0)"
LOW_OUT0    = "i(low_out0)"


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        return path.read_text(encoding="latin-1")
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})")


def read_waves(raw_path, wanted):
    """Time and the wanted vectors of an ascii or binary raw file."""
    try:
        names, data = read_raw(raw_path)
    except MeasureError as error:
        raise PlotError(str(error))
    if names[0] != "time" or len(data) < 2 or np.any(np.diff(data[:, 0]) < 0):
        raise PlotError(f"{raw_path}: no rising time scale")
    waves = {"time": data[:, 0]}
    for name in wanted:
        if name not in names:
            raise PlotError(f"{raw_path}: no vector {name}")
        waves[name] = data[:, names.index(name)]
    return waves


def run_facts(folder):
    """Deck text, corner and netlist source of a run folder left by signoff."""
    folder = Path(folder)
    deck = read_text(folder / "run.sp")
    corner = deck.splitlines()[0].lstrip("* ").strip() if deck else ""
    if not corner.startswith("run at"):
        raise PlotError(f"{folder / 'run.sp'}: no corner on the title line")

    cells = read_text(folder / "cells.spice")
    extracted, schematic = [], []
    for match in re.finditer(r"^\*\s+(\w+)(, extracted by Magic)?\s*$", cells, re.M):
        (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise PlotError(f"{folder / 'cells.spice'}: no cell headers")
    parts = []
    if extracted:
        parts.append(f"the extracted {plural('layout', extracted)} of {listed(extracted)}")
    if schematic:
        parts.append(f"the {plural('schematic', schematic)} of {listed(schematic)}")

    return {
        "deck":   deck,
        "corner": corner[len("run at"):].strip(),
        "source": "transistors with " + ", and ".join(parts),
        "bench":  folder.parent.name,
        "run":    folder.name,
    }


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def plural(word, names):
    return word if len(names) == 1 else word + "s"


def read_run(raw_path):
    raw_path = Path(raw_path)
    waves = read_waves(raw_path, (SUPPLY, FULL_OUT0, LOW_OUT0))
    facts = run_facts(raw_path.parent)
    ramp = re.search(r"^\.param\s+ramp\s*=\s*(\S+)", facts["deck"], re.M | re.I)
    if not ramp:
        raise PlotError(f"{raw_path.parent / 'run.sp'}: no ramp parameter")
    return {
        "time":   waves["time"],
        "supply": waves[SUPPLY],
        "full":   waves[FULL_OUT0],
        "low":    waves[LOW_OUT0],
        "ramp":   float(ramp.group(1)),
        "corner": facts["corner"],
        "source": facts["source"],
        "run":    facts["run"],
    }


def crossing(time, supply, level):
    above = np.nonzero(supply >= level)[0]
    if len(above) == 0 or above[0] == 0:
        return None
    index = above[0]
    fraction = (level - supply[index - 1]) / (supply[index] - supply[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


# ----------------------------------------------------------------------------
# Panels
# ----------------------------------------------------------------------------

def draw_panel(axis, run):
    if run["time"][-1] <= 200e-6:
        scale, unit = 1e6, "us"
    else:
        scale, unit = 1e3, "ms"
    time = run["time"] * scale
    ramp = run["ramp"] * 1e6
    ramp_text = f"{ramp:g} us ramp" if ramp < 1000 else f"{ramp / 1000:g} ms ramp"

    axis.plot(time, run["full"] * 1e6, color="tab:blue", label="out0, full rate")
    axis.plot(time, run["low"] * 1e6, color="tab:orange", label="out0, lp high")
    axis.set_xlabel(f"Time ({unit})")
    axis.set_ylabel("Output current (uA)")
    axis.set_xlim(0, time[-1])
    axis.set_ylim(bottom=0)
    axis.set_title(ramp_text, fontsize=10)
    axis.grid(alpha=0.3)

    rail = axis.twinx()
    rail.plot(time, run["supply"], color="0.5", linestyle="--", label="VDD")
    rail.set_ylabel("VDD (V)")
    rail.set_ylim(0, 1.1 * max(run["supply"].max(), CROSSING_V))

    # 3.0 V crossing
    when = crossing(run["time"], run["supply"], CROSSING_V)
    if when is None:
        raise PlotError(f"{ramp_text}: the supply never crosses {CROSSING_V} V")
    rail.axhline(CROSSING_V, color="0.5", linewidth=0.6, linestyle=":")
    axis.axvline(when * scale, color="tab:red", linewidth=0.8)
    axis.annotate(f"{CROSSING_V:.1f} V at {when * scale:.3g} {unit}",
                  xy=(when * scale, 0.3), xycoords=("data", "axes fraction"),
                  xytext=(-3, 0), textcoords="offset points",
                  color="tab:red", fontsize=8, rotation=90, ha="right", va="center")

    return axis.get_lines()[:2] + rail.get_lines()[:1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Start-up transients of the startup bench.")
    parser.add_argument("fast", help="startup.raw of the 10 us ramp run")
    parser.add_argument("slow", help="startup.raw of the 1 ms ramp run")
    parser.add_argument("picture", help="PNG to write")
    arguments = parser.parse_args(argv)

    try:
        runs = [read_run(arguments.fast), read_run(arguments.slow)]
        if runs[0]["corner"] != runs[1]["corner"]:
            raise PlotError(f"the runs are at different corners: "
                            f"{runs[0]['corner']} and {runs[1]['corner']}")
        if runs[0]["source"] != runs[1]["source"]:
            raise PlotError("the runs simulated different netlists")

        figure, axes = plt.subplots(1, 2, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
        for axis, run in zip(axes, runs):
            lines = draw_panel(axis, run)

        figure.suptitle(f"Start-up at {runs[0]['corner']}\n{runs[0]['source']}", fontsize=8)
        figure.tight_layout(rect=(0, FOOTER, 1, 1 - LEGEND))
        figure.legend(lines, [line.get_label() for line in lines], fontsize=8, ncol=3,
                      loc="upper center", bbox_to_anchor=(0.5, 1 - TITLE), frameon=False)
        figure.text(0.01, 0.01, f"signoff sim, bench startup, runs {runs[0]['run']} and {runs[1]['run']}",
                    fontsize=7, color="0.4")
        figure.savefig(arguments.picture, dpi=DPI)
    except PlotError as error:
        sys.exit(f"startup.py: {error}")
    except OSError as error:
        sys.exit(f"startup.py: cannot write {arguments.picture} ({error.strerror})")


if __name__ == "__main__":
    main()
