#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   return ratio of the core loop, broken at g2
# ----------------------------------------------------------------------------

"""Phase margin of sb_core's loop by Tian's two-injection method.

The cells file from signoff is copied with the gate of every device on g2
moved to g2_loop, and a series voltage probe and a shunt current probe are
placed between the two. Two ac runs give the exact return ratio with the dc
operating point undisturbed.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

NODE = "g2"
CELL = "sb_core"
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


class LoopError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_loop(text, cell=CELL, node=NODE):
    """Return the netlist with the loop of `cell` opened at `node`."""
    lines = join_continuations(text)
    inside = False
    found = False
    moved = 0
    result = []
    for line in lines:
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", cell]:
            inside = found = True
        elif inside and lowered and lowered[0].startswith(".ends"):
            if moved == 0:
                raise LoopError(f"no device in {cell} has its gate on {node}")
            result.append(f"Vloop {node}_loop {node} dc 0 ac {{loop_voltage}}")
            result.append(f"Iloop 0 {node} dc 0 ac {{loop_current}}")
            inside = False
        elif inside and lowered and lowered[0][0] in "xm" and len(words) > 5:
            is_mos = lowered[0][0] == "m" or any(word in MOS_MODELS for word in lowered)
            if is_mos and lowered[2] == node:
                words[2] = f"{node}_loop"
                line = " ".join(words)
                moved += 1
        result.append(line)
    if not found:
        raise LoopError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise LoopError(f"subcircuit {cell} has no .ends")
    return "\n".join(result) + "\n"


# ----------------------------------------------------------------------------
# Return ratio
# ----------------------------------------------------------------------------

def return_ratio(v_driver, v_load, i_probe_current_run):
    """Tian's return ratio.

    Run 1 drives the series probe: Tv = -v(driver) / v(load).
    Run 2 drives the shunt probe with 1 A into the driver side; the current
    through the series probe, from load to driver, is i_probe.
    """
    voltage_ratio = -v_driver / v_load
    into_load = -i_probe_current_run
    current_ratio = (1 - into_load) / into_load
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, ratio):
    """Phase margin in degrees at the first unity crossing of |T|."""
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise LoopError(f"return ratio {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below one")
    if np.real(ratio[0]) <= 0:
        raise LoopError("return ratio is not positive at low frequency: the loop is not negative")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopError("return ratio never falls to one")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    span = np.log(magnitude[index - 1]) - np.log(magnitude[index])
    share = np.log(magnitude[index - 1]) / span
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    log_f = np.log(frequency[index - 1]) + share * (np.log(frequency[index]) - np.log(frequency[index - 1]))
    return 180 + crossing_phase, float(np.exp(log_f))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

DECK = """* loop of sb_core
.include {header}
.include {cells}
.param loop_voltage = 1
.param loop_current = 0

Vsupply  rail  0  {{vdd}}
Xcore     rail 0 vr pg pc iref_a iref_b icas icas_sw 0 rail  sb_core
Xstartup  rail 0 vr pg pc 0                           sb_startup

* bank and cascode inputs held where their diodes sit
Vbank_a   iref_a   0  0.9
Vbank_b   iref_b   0  0.9
Vcas      icas     0  1.3
Vcas_sw   icas_sw  0  1.3

.control
set num_threads=1
ac dec 20 10 10g
let v_driver = v(xcore.{node})
let v_load = v(xcore.{node}_loop)
alterparam loop_voltage = 0
alterparam loop_current = 1
reset
ac dec 20 10 10g
let i_probe = i(v.xcore.vloop)
let v_driver = ac1.v_driver
let v_load = ac1.v_load
set wr_singlescale
set wr_vecnames
wrdata loop.txt real(v_driver) imag(v_driver) real(v_load) imag(v_load) real(i_probe) imag(i_probe)
.endc
.end
"""


def read_columns(path):
    rows = []
    for line in Path(path).read_text().splitlines()[1:]:
        if line.strip():
            rows.append([float(word) for word in line.split()])
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != 7 or len(data) < 10:
        raise LoopError(f"{path}: expected 7 columns of ac data")
    return data


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "loop_cells.spice").write_text(break_loop(cells))
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], cells=folder / "loop_cells.spice", node=NODE)
    (folder / "loop.sp").write_text(deck)

    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "loop.log").write_text(run.stdout + run.stderr)
    errors = [line for line in run.stdout.splitlines() + run.stderr.splitlines() if re.match(r"\s*Error", line)]
    if run.returncode != 0 or errors:
        raise LoopError(f"ngspice failed: {errors[:1] or run.returncode}")

    data = read_columns(folder / "loop.txt")
    frequency = data[:, 0]
    v_driver = data[:, 1] + 1j * data[:, 2]
    v_load = data[:, 3] + 1j * data[:, 4]
    i_probe = data[:, 5] + 1j * data[:, 6]
    ratio = return_ratio(v_driver, v_load, i_probe)
    margin, unity = phase_margin(frequency, ratio)
    print(f"loop_gain_db = {20 * np.log10(abs(ratio[0])):.4g}")
    print(f"unity_hz = {unity:.4g}")
    print(f"pm_deg = {margin:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        sys.exit(1)
