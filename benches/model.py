#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   Verilog-A model fitted from blocks, against the transistors
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))

from loop import join_continuations  # noqa: E402
from measure import MeasureError, box_tc, line_change, read_raw  # noqa: E402

OSDI       = ROOT / "build" / "model" / "spindle_bias.osdi"
TOP        = ROOT / "benches" / "top_loaded.inc"
LOADS      = ROOT / "benches" / "loads.inc"

TNOM       = 27.0
VDD_NOM    = 3.3
LP_HIGH    = 3.3
KNEE_LOW   = 0.2
KNEE_TOP   = 0.8
OUTPUTS    = 8
RANGES     = ("fr", "lp")

FIT_TEMPS  = (-40.0, 125.0, 15.0)
FIT_SUPPLY = (3.0, 3.6, 0.1)
TEMPS      = (-40.0, 125.0, 5.0)
SUPPLY     = (3.0, 3.6, 0.05)
OUT_STEP   = 0.05
LP_COARSE  = 0.02
LP_FINE    = 0.0005

# The output is swept again at the ends of the supply range, for the shield.
SHIELD_SUPPLY = FIT_SUPPLY[:2]

# Cascode holds on the core's outputs, near where the bank and the cascode
# bias put them at tt. The legs are cascoded, so 0.2 V moves iref by 2 ppm.
IREF_HOLD  = 0.9
ICAS_HOLD  = 1.3

# ngspice only warns about a model parameter it does not know, which an
# OSDI file older than the Verilog-A source would cause.
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"no such command|unable to open|^undefined parameter|unrecognized parameter",
                        re.I | re.M)


class ModelError(Exception):
    pass


Sweep = namedtuple("Sweep", "supply voltage current stack")


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def run_deck(folder, name, text):
    """Run one deck in the run folder; every ngspice error is fatal."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                             text=True, timeout=1200)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past 20 minutes")
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR_LINE.search(log)
    if run.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {run.returncode}"
        raise ModelError(f"{name}: ngspice failed ({reason}), see {name}.log")
    return log


def read_sweep(path, scale, columns):
    """Scale and the named columns of an ascii raw file, checked. An
    operating point has no scale to check (scale None)."""
    try:
        names, data = read_raw(path)
    except MeasureError as error:
        raise ModelError(str(error))
    if scale is not None and names[0] not in (scale, f"v({scale})"):
        raise ModelError(f"{path}: scale is {names[0]!r}, expected {scale!r}")
    result = [data[:, 0]]
    for column in columns:
        found = [index for index, name in enumerate(names) if name in (column, f"v({column})", f"i({column})")]
        if len(found) != 1:
            raise ModelError(f"{path}: no vector {column}")
        result.append(data[:, found[0]])
    return result


# A dc sweep accepts a point while the last Newton step still carries up to
# about reltol of linearisation error, which is larger than the ionisation
# terms being fitted. Every deck of this bench tightens it. gmin falls by a
# factor of 3 a step in place of 10 in ngspice's dynamic gmin stepping: with
# the factor of 10 the first operating point of the loaded sweeps at ss and
# -40 C fell back to the transient operating point, two minutes of the bench
# and 10 ppm short of settled (design note on the CI time).
TIGHT = ".option reltol=1e-6 gminfactor=3"


def header_lines(osdi=False):
    if osdi and not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing: run make model")
    return [f".include {os.environ['SIGNOFF_HEADER']}", TIGHT]


def control(body, osdi=False):
    loading = [f"pre_osdi {OSDI}"] if osdi else []
    return "\n".join([".control", *loading, "set num_threads=1", "set filetype=ascii",
                      *body, ".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

CORE_DECK = """* core with its start-up, outputs held
{header}
.include {netlist}

Vsupply   rail     0  {{vdd}}
Xcore     rail 0 vr pg pc iref_a iref_b icas icas_sw 0 rail  sb_core
Xstartup  rail 0 vr pg pc 0                           sb_startup
Vbank_a   iref_a   0  {iref_hold}
Vbank_b   iref_b   0  {iref_hold}
Vcas      icas     0  {icas_hold}
Vcas_sw   icas_sw  0  {icas_hold}

{control}"""

CORE_CONTROL = """op
let core_supply = -i(vsupply)
let core_iref = i(vbank_a)
let core_vgs1 = v(vr)
let core_icas = i(vcas)
let core_icas_sw = i(vcas_sw)
write core_op.raw core_vgs1 core_iref core_icas core_icas_sw core_supply
dc temp {t0} {t1} {ts}
let core_iref = i(vbank_a)
let core_vgs1 = v(vr)
write core_temp.raw core_vgs1 core_iref
dc vsupply {v0} {v1} {vs}
let core_iref = i(vbank_a)
write core_supply.raw core_iref"""


RESISTORS = ("rppd", "rhigh")


def subcircuit(cells, cell):
    """Ports in lower case and the lines of the body, split into words, of
    one subcircuit of a netlist."""
    inside = False
    ports = None
    body = []
    for line in join_continuations(cells):
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", cell]:
            inside = True
            ports = lowered[2:]
        elif inside and lowered and lowered[0].startswith(".ends"):
            inside = False
        elif inside and words:
            body.append(words)
    if ports is None:
        raise ModelError(f"no subcircuit {cell} in the netlist")
    return ports, body


def resistor_string(cells, cell="sb_core"):
    """The core's resistor devices as two-port subcircuits between vr and
    vss: the whole string, and each kind that the core holds alone (the
    other kind shorted). Dummies with both ends on one net are left out.
    Returns the text and the kinds found."""
    ports, body = subcircuit(cells, cell)
    devices = [(words[4].lower(), words) for words in body
               if len(words) > 4 and words[0].lower().startswith("x") and words[4].lower() in RESISTORS]
    if "vr" not in ports or "vss" not in ports:
        raise ModelError(f"{cell} has no port vr or vss")
    kinds = [kind for kind in RESISTORS if any(found == kind for found, _ in devices)]
    if not kinds:
        raise ModelError(f"{cell} holds no rppd or rhigh")

    text = []
    for name, kept in [("string", RESISTORS)] + [(kind, (kind,)) for kind in kinds]:
        text.append(f".subckt sb_{name} vr vss")
        for number, (kind, words) in enumerate(devices):
            if words[1].lower() == words[2].lower():
                continue
            if kind in kept:
                text.append(" ".join(words))
            else:
                text.append(f"Vshort{number} {words[1]} {words[2]} 0")
        text.append(f".ends sb_{name}")
    return "\n".join(text) + "\n", kinds


def shield_stack(cells, cell="sb_bank", output="out0"):
    """The net between the shield of an output and its cascodes: the other
    end of the one transistor of the bank on that output, whose gate must
    be on vdd."""
    _, body = subcircuit(cells, cell)
    lowered = ([word.lower() for word in words] for words in body)
    devices = [words for words in lowered
               if len(words) > 5 and words[0][0] in "xm" and output in (words[1], words[3])]
    if len(devices) != 1:
        raise ModelError(f"{cell} has {len(devices)} devices on {output}, not its shield alone")
    drain, gate, source = devices[0][1:4]
    if gate != "vdd":
        raise ModelError(f"{cell}: the device on {output} has its gate on {gate}, not on vdd")
    return source if drain == output else drain


def resistor_deck(header, parts, vgs1):
    """Each part of the string driven with Vgs1, swept over temperature."""
    lines = ["* core resistor string alone", header, ".include resistors.spice", ""]
    lines += [f"V{part}  {part}  0  {vgs1}" for part in parts]
    lines += [f"X{part}  {part}  0  sb_{part}" for part in parts]
    body = [f"dc temp {FIT_TEMPS[0]} {FIT_TEMPS[1]} {FIT_TEMPS[2]}"]
    body += [f"let r_{part} = -{vgs1} / i(v{part})" for part in parts]
    body.append("write resistors.raw " + " ".join(f"r_{part}" for part in parts))
    return "\n".join(lines) + "\n\n" + control(body)

BANK_DECK = """* one bank with the cascode bias, fed from the core's operating point
{header}
.include {netlist}

Vsource   source   0  {{vdd}}
Vcascode  rail     0  {{vdd}}
Iref      source   iref     {iref}
Icas      source   icas     {icas}
Icas_sw   source   icas_sw  {icas_sw}
Vlp       lp_source  0  0
Rlp       lp_source  lp  1k
Xcascode  rail 0 lp icas icas_sw vcn vcn_sw 0  sb_cascode
Xbank     rail 0 iref vcn vcn_sw out0 out1 out2 out3  sb_bank

Vforce    force  0  {reference}
Vsweep    swept  0  {reference}
Vmeter0   swept  out0  0
Vmeter1   force  out1  0
Vmeter2   force  out2  0
Vmeter3   force  out3  0

{control}"""

BANK_CONTROL = """op
let bank_out = i(vmeter0)
let bank_cascode = -i(vcascode)
write bank_op_fr.raw bank_out bank_cascode
dc vsweep 0 {vdd} {step}
let bank_out = i(vmeter0)
let bank_stack = v({stack})
write bank_out_fr.raw bank_out bank_stack
alter vlp dc = {lp_high}
op
let bank_out = i(vmeter0)
write bank_op_lp.raw bank_out
dc vsweep 0 {vdd} {step}
let bank_out = i(vmeter0)
let bank_stack = v({stack})
write bank_out_lp.raw bank_out bank_stack
alter vlp dc = 0
dc vlp 0 {vdd} {coarse}
let bank_out = i(vmeter0)
let bank_pull = -i(vlp)
write bank_lp.raw bank_out bank_pull"""

# the output swept again at another supply, bank and cascode bias together
SHIELD_CONTROL = """alter vlp dc = {lp}
alter vsource dc = {supply}
alter vcascode dc = {supply}
dc vsweep 0 {supply} {step}
let bank_out = i(vmeter0)
let bank_stack = v({stack})
write {name}.raw bank_out bank_stack"""

# both ranges over temperature with iref held, out0 at vdd and so above the
# pinch as under the loads
LEAK_CONTROL = """alter vsource dc = {vdd}
alter vcascode dc = {vdd}
alter vsweep dc = {vdd}
alter vlp dc = 0
dc temp {t0} {t1} {ts}
let bank_out = i(vmeter0)
write bank_temp_fr.raw bank_out
alter vlp dc = {lp_high}
dc temp {t0} {t1} {ts}
let bank_out = i(vmeter0)
write bank_temp_lp.raw bank_out"""

LP_FINE_CONTROL = """dc vlp {low} {high} {fine}
let bank_out = i(vmeter0)
write bank_lp_fine.raw bank_out"""


def simulate_blocks(folder, corner_vdd):
    """Run the block decks and return their sweeps."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = "\n".join(header_lines())
    blocks = {}

    body = CORE_CONTROL.format(t0=FIT_TEMPS[0], t1=FIT_TEMPS[1], ts=FIT_TEMPS[2],
                               v0=FIT_SUPPLY[0], v1=FIT_SUPPLY[1], vs=FIT_SUPPLY[2])
    run_deck(folder, "core", CORE_DECK.format(header=header, netlist=netlist, iref_hold=IREF_HOLD,
                                               icas_hold=ICAS_HOLD, control=control(body.split("\n"))))
    scale, vgs1, iref, icas, icas_sw, supply = read_sweep(folder / "core_op.raw", None,
                                                          ["core_vgs1", "core_iref", "core_icas", "core_icas_sw", "core_supply"])
    blocks["op"] = {"vgs1": vgs1[0], "iref": iref[0], "icas": icas[0], "icas_sw": icas_sw[0],
                    "supply": supply[0]}
    blocks["temp"], blocks["vgs1_t"], blocks["iref_t"] = read_sweep(folder / "core_temp.raw", "temp-sweep",
                                                                    ["core_vgs1", "core_iref"])
    blocks["vdd"], blocks["iref_v"] = read_sweep(folder / "core_supply.raw", "v-sweep", ["core_iref"])

    # A kind of resistor that the core does not hold is a part of zero ohms.
    text, kinds = resistor_string(Path(netlist).read_text())
    (folder / "resistors.spice").write_text(text)
    parts = ["string"] + kinds
    run_deck(folder, "resistors", resistor_deck(header, parts, f"{blocks['op']['vgs1']:.9g}"))
    temp, *values = read_sweep(folder / "resistors.raw", "temp-sweep", [f"r_{part}" for part in parts])
    if not np.allclose(temp, blocks["temp"]):
        raise ModelError("resistor and core sweeps have different temperatures")
    for part in ("string",) + RESISTORS:
        blocks[f"r_{part}"] = values[parts.index(part)] if part in parts else np.zeros_like(temp)

    op = blocks["op"]
    stack = "xbank." + shield_stack(Path(netlist).read_text())

    def bank_deck(body):
        return BANK_DECK.format(header=header, netlist=netlist, iref=f"{op['iref']:.9g}",
                                icas=f"{op['icas']:.9g}", icas_sw=f"{op['icas_sw']:.9g}",
                                reference=corner_vdd / 2, control=control(body.split("\n")))

    body = [BANK_CONTROL.format(step=OUT_STEP, lp_high=LP_HIGH, coarse=LP_COARSE, vdd=corner_vdd, stack=stack)]
    others = [supply for supply in SHIELD_SUPPLY if abs(supply - corner_vdd) > 1e-6]
    for name, lp in zip(RANGES, (0, LP_HIGH)):
        body += [SHIELD_CONTROL.format(lp=lp, supply=supply, step=OUT_STEP, stack=stack,
                                       name=f"bank_out_{name}_{supply:.2f}") for supply in others]
    body.append(LEAK_CONTROL.format(vdd=corner_vdd, lp_high=LP_HIGH, t0=FIT_TEMPS[0], t1=FIT_TEMPS[1],
                                    ts=FIT_TEMPS[2]))
    run_deck(folder, "bank", bank_deck("\n".join(body)))
    _, out, cascode = read_sweep(folder / "bank_op_fr.raw", None, ["bank_out", "bank_cascode"])
    blocks["out_fr"], blocks["cascode_supply"] = out[0], cascode[0]
    _, out = read_sweep(folder / "bank_op_lp.raw", None, ["bank_out"])
    blocks["out_lp"] = out[0]

    # output sweeps of each range, the corner's supply first
    for name in RANGES:
        files = [(corner_vdd, f"bank_out_{name}")] + [(supply, f"bank_out_{name}_{supply:.2f}") for supply in others]
        blocks[f"sweeps_{name}"] = [Sweep(supply, *read_sweep(folder / f"{file}.raw", "v-sweep",
                                                              ["bank_out", "bank_stack"]))
                                    for supply, file in files]
    blocks["bank_temp"], blocks["temp_fr"] = read_sweep(folder / "bank_temp_fr.raw", "temp-sweep", ["bank_out"])
    temp, blocks["temp_lp"] = read_sweep(folder / "bank_temp_lp.raw", "temp-sweep", ["bank_out"])
    if not np.allclose(temp, blocks["bank_temp"]):
        raise ModelError("bank temperature sweeps of the two ranges have different points")
    blocks["vlp"], blocks["lp_out"], blocks["lp_pull"] = read_sweep(folder / "bank_lp.raw", "v-sweep",
                                                                    ["bank_out", "bank_pull"])

    # lp trip, resolved again on a fine grid around the step
    low, high = lp_window(blocks["vlp"], blocks["lp_out"])
    run_deck(folder, "bank_fine", bank_deck(LP_FINE_CONTROL.format(low=f"{low:.6g}", high=f"{high:.6g}",
                                                                   fine=LP_FINE)))
    blocks["vlp_fine"], blocks["lp_out_fine"] = read_sweep(folder / "bank_lp_fine.raw", "v-sweep", ["bank_out"])
    return blocks


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def fit_temperature(temperature, value, order, tnom=TNOM):
    """value = v0 (1 + tc1 dT + tc2 dT^2 ...), dT from tnom; returns
    [v0, tc1, tc2, ...]."""
    temperature = np.asarray(temperature, float)
    value = np.asarray(value, float)
    if temperature.size < order + 3 or temperature.size != value.size:
        raise ModelError(f"a temperature fit of order {order} needs {order + 3} or more points")
    if not np.all(np.isfinite(value)) or np.any(value <= 0):
        raise ModelError("a temperature fit needs positive finite values")
    delta = temperature - tnom
    matrix = np.column_stack([delta ** power for power in range(order + 1)])
    coeffs, *_ = np.linalg.lstsq(matrix, value, rcond=None)
    return [float(coeffs[0])] + [float(c / coeffs[0]) for c in coeffs[1:]]


def fit_supply(vdd, current, nominal=VDD_NOM):
    """current = i0 (1 + coeff (vdd - nominal)); returns coeff in 1/V."""
    vdd = np.asarray(vdd, float)
    current = np.asarray(current, float)
    if vdd.size < 3 or np.ptp(vdd) <= 0:
        raise ModelError("a supply fit needs three or more supply points")
    slope, intercept = np.polyfit(vdd - nominal, current, 1)
    if intercept <= 0:
        raise ModelError("supply fit: no current at the nominal supply")
    return float(slope / intercept)


def knee(v, knee_v, knee_n):
    magnitude = np.abs(v) / knee_v + 1e-12
    return np.sign(v) * np.tanh(magnitude ** knee_n) ** (1.0 / knee_n)


def ionisation(v, onset, gain, field):
    over = np.asarray(v, float) - onset
    result = np.zeros_like(over)
    active = over > 1e-3
    result[active] = gain * over[active] * np.exp(-field / over[active])
    return result


def pinch(supply, params):
    """Output voltage above which the shield saturates: vdd less its threshold."""
    return supply - params["shield_vt"] - params["shield_body"] * (supply - VDD_NOM)


def stack(v, pinch, overdrive):
    """Top of the cascode stack below the shield, by the square law."""
    triode = np.maximum(pinch - np.asarray(v, float), 0.0)
    return pinch - np.sqrt(overdrive ** 2 + triode ** 2)


# terms with a value of their own in the low-power range
RANGE_TERMS = ("knee_v", "knee_n", "out_slope", "shield_overdrive")


def in_range(params, name):
    """The parameters as the model blends them in one range."""
    if name == RANGES[0]:
        return params
    return dict(params, **{term: params[f"{term}_low"] for term in RANGE_TERMS})


def compliance(v, supply, params):
    """Output current relative to that at out_ref, with the parameters of one
    range: the knee follows the output, the slope and the impact ionisation
    the top of the stack."""
    v = np.asarray(v, float)
    top = stack(v, pinch(supply, params), params["shield_overdrive"])
    return knee(v, params["knee_v"], params["knee_n"]) * (
        1 + params["out_slope"] * (top - params["out_ref"])
        + ionisation(top, params["ion_onset"], params["ion_gain"], params["ion_field"]))


def upper_points(sweep):
    """Points of an output sweep at KNEE_TOP and above, checked."""
    upper = sweep.voltage >= KNEE_TOP - 1e-9
    lower = (sweep.voltage > 0) & ~upper
    if upper.sum() < 6 or lower.sum() < 4:
        raise ModelError("output sweep has too few points above or below the knee")
    if not np.all(np.isfinite(sweep.current)) or np.any(sweep.current[sweep.voltage > 0] <= 0):
        raise ModelError("output sweep holds a non-positive or non-finite current")
    return upper


SHIELD_VT    = np.arange(0.4, 2.0001, 0.005)
SHIELD_BODY  = np.arange(0.0, 0.4001, 0.01)
SHIELD_WORST = 0.05


def fit_shield(sweeps):
    """Threshold of the shield with its body effect, and its overdrive in
    each range, from the top of the stack at KNEE_TOP and above. sweeps maps
    each range to its output sweeps, at two supplies or more. The largest
    error in the stack voltage is made least."""
    points = {}
    for name, runs in sweeps.items():
        if len({round(run.supply, 6) for run in runs}) < 2:
            raise ModelError(f"shield fit: the {name} range needs output sweeps at two supplies or more")
        masks = [upper_points(run) for run in runs]
        points[name] = [np.concatenate(columns) for columns in (
            [np.full(mask.sum(), run.supply) for run, mask in zip(runs, masks)],
            [run.voltage[mask] for run, mask in zip(runs, masks)],
            [run.stack[mask] for run, mask in zip(runs, masks)])]

    # every threshold and body term at once, one row each
    vt, body = (grid.reshape(-1, 1) for grid in np.meshgrid(SHIELD_VT, SHIELD_BODY, indexing="ij"))
    worst = np.zeros(vt.shape)
    overdrive = {}
    for name, (supply, v, measured) in points.items():
        pinches = supply - vt - body * (supply - VDD_NOM)
        triode = np.maximum(pinches - v, 0.0)

        # Each point's error falls as the overdrive rises, so the largest
        # error is least where the worst errors of either sign are equal.
        low, high = np.full(vt.shape, 1e-3), np.full(vt.shape, 1.0)
        for _ in range(40):
            middle = 0.5 * (low + high)
            error = pinches - np.sqrt(middle ** 2 + triode ** 2) - measured
            rising = error.max(axis=1, keepdims=True) > -error.min(axis=1, keepdims=True)
            low, high = np.where(rising, middle, low), np.where(rising, high, middle)
        error = pinches - np.sqrt(low ** 2 + triode ** 2) - measured
        worst = np.maximum(worst, np.abs(error).max(axis=1, keepdims=True))
        overdrive[name] = low

    best = int(np.argmin(worst))
    if not worst[best, 0] < SHIELD_WORST:
        raise ModelError(f"shield fit: the top of the stack is {worst[best, 0] * 1e3:.3g} mV off the square law")
    return {"shield_vt": float(vt[best, 0]), "shield_body": float(body[best, 0]),
            "shield_overdrive": float(overdrive[RANGES[0]][best, 0]),
            "shield_overdrive_low": float(overdrive[RANGES[1]][best, 0])}


def fit_output(sweeps, reference, shield):
    """Output characteristic relative to the current at reference. The
    slope of each range and the impact ionisation, which both ranges share,
    come from the points at KNEE_TOP and above of every sweep against the
    top of the stack of the shield fit; then the knee of each range from the
    points below in its first sweep, taken at the corner's supply."""
    params = dict(shield, out_ref=reference)
    sweep_of, tops, relative, range_of = [], [], [], []
    for index, name in enumerate(RANGES):
        overdrive = shield["shield_overdrive_low" if index else "shield_overdrive"]
        for run in sweeps[name]:
            upper = upper_points(run)
            top = stack(run.voltage[upper], pinch(run.supply, params), overdrive)
            sweep_of.append(np.full(top.size, len(tops)))
            tops.append(top)
            relative.append(run.current[upper] / np.interp(reference, run.voltage, run.current))
            range_of.append(np.full(top.size, index))
    sweep_of, top, y, range_of = (np.concatenate(values) for values in (sweep_of, tops, relative, range_of))

    # ionisation onset and field on a grid, a level for each sweep and the
    # other terms by least squares
    fixed = np.column_stack([sweep_of == sweep for sweep in range(len(tops))]
                            + [(range_of == index) * (top - reference) for index in range(len(RANGES))])
    best = None
    for onset in np.arange(0.2, 1.6001, 0.02):
        over = top - onset
        for field in np.geomspace(1.0, 100.0, 121):
            shape = np.where(over > 1e-3, over * np.exp(-field / np.maximum(over, 1e-3)), 0.0)
            matrix = np.column_stack([fixed, shape])
            coeffs, *_ = np.linalg.lstsq(matrix, y, rcond=None)
            if coeffs[-1] < 0:
                continue
            worst = np.max(np.abs(matrix @ coeffs - y))
            if best is None or worst < best[0]:
                best = (worst, onset, field, coeffs)
    if best is None:
        raise ModelError("output fit: no ionisation shape fits")
    _, onset, field, coeffs = best

    # the first sweep of each range is at the corner's supply
    firsts = [sum(len(sweeps[name]) for name in RANGES[:index]) for index in range(len(RANGES))]
    scale = coeffs[firsts[0]]
    slopes = coeffs[len(tops):len(tops) + len(RANGES)]
    params.update({"out_slope": slopes[0] / scale, "out_slope_low": slopes[1] / coeffs[firsts[1]],
                   "ion_onset": onset, "ion_gain": coeffs[-1] / scale, "ion_field": field})

    # knee of each range, with the upper terms fixed
    params.update(knee_v=1.0, knee_n=1.0, knee_v_low=1.0, knee_n_low=1.0)
    for index, name in enumerate(RANGES):
        run = sweeps[name][0]
        lower = (run.voltage > 0) & ~upper_points(run)
        v = run.voltage[lower]
        y = run.current[lower] / np.interp(reference, run.voltage, run.current) / coeffs[firsts[index]]
        ranged = in_range(params, name)
        suffix = "_low" if index else ""
        best = None
        for knee_n in np.arange(0.6, 3.001, 0.05):
            for knee_v in np.geomspace(0.02, 0.5, 161):
                trial = dict(ranged, knee_v=knee_v, knee_n=knee_n)
                worst = np.max(np.abs(compliance(v, run.supply, trial) - y))
                if best is None or worst < best[0]:
                    best = (worst, knee_v, knee_n)
        params[f"knee_v{suffix}"], params[f"knee_n{suffix}"] = float(best[1]), float(best[2])
    return params


def fit_off_current(temperature, full, low, tnom=TNOM):
    """Leakage of the switched cascodes, off in the low-power range, from
    both ranges over temperature with iref held: low / full =
    ratio + off_current exp(off_tc dT) / full, dT from tnom. The ratio of
    the ranges takes out the drift that the ranges share. Returns
    off_current and off_tc, both 0 where no leakage shows."""
    temperature = np.asarray(temperature, float)
    full = np.asarray(full, float)
    low = np.asarray(low, float)
    if temperature.size < 6 or not (temperature.size == full.size == low.size):
        raise ModelError("an off-current fit needs six or more temperature points of both ranges")
    if not (np.all(np.isfinite(full)) and np.all(np.isfinite(low))) or np.any(full <= 0) or np.any(low <= 0):
        raise ModelError("an off-current fit needs positive finite currents")
    delta = temperature - tnom
    share = low / full
    best = (np.ptp(share) / 2, 0.0, 0.0)
    for tc in np.geomspace(0.01, 0.3, 241):
        matrix = np.column_stack([np.ones_like(delta), np.exp(tc * delta) / full])
        coeffs, *_ = np.linalg.lstsq(matrix, share, rcond=None)
        if coeffs[1] <= 0:
            continue
        worst = np.max(np.abs(matrix @ coeffs - share))
        if worst < best[0]:
            best = (worst, float(coeffs[1]), float(tc))
    return best[1], best[2]


def lp_window(vlp, out):
    """The coarse step of the range decode, widened by one step each side."""
    vlp = np.asarray(vlp, float)
    out = np.asarray(out, float)
    middle = 0.5 * (out[0] + out[-1])
    if not out[0] > 5 * out[-1]:
        raise ModelError(f"lp sweep does not change range: {out[0]:.4g} A to {out[-1]:.4g} A")
    crossing = np.flatnonzero((out[:-1] >= middle) & (out[1:] < middle))
    if crossing.size != 1:
        raise ModelError(f"lp sweep crosses mid-current {crossing.size} times")
    index = crossing[0]
    return vlp[max(index - 1, 0)], vlp[min(index + 2, len(vlp) - 1)]


def fit_lp(vlp, out, vdd, full, reduced, step=LP_FINE):
    """Trip point as a share of vdd and the tanh width of the decode, from
    the output current between its full-rate and low-power levels."""
    vlp = np.asarray(vlp, float)
    low = (full - np.asarray(out, float)) / (full - reduced)
    if not (low[0] < 0.25 and low[-1] > 0.75):
        raise ModelError("fine lp sweep does not span the decode")
    if np.any(np.diff(low) < -1e-6):
        raise ModelError("lp decode is not monotonic")
    v25, v50, v75 = (np.interp(level, low, vlp) for level in (0.25, 0.5, 0.75))
    width = max((v75 - v25) / (2 * math.atanh(0.5)), step)
    return float(v50 / vdd), float(width)


def fit_pull(vlp, pull, core):
    """lp pull-down, pull * core * tanh(v / pull_v)."""
    vlp = np.asarray(vlp, float)
    pull = np.asarray(pull, float)
    top = pull[-1]
    if not top > 0:
        raise ModelError("lp pull-down draws no current")
    pull_v = np.interp(math.tanh(1.0) * top, pull, vlp)
    if not pull_v > 0:
        raise ModelError("lp pull-down fit failed")
    return float(top / core), float(pull_v)


def fit_model(blocks, corner_vdd, corner_temp):
    op = blocks["op"]
    params = {"tnom": TNOM, "vdd_nom": VDD_NOM}

    # core
    # Vgs1 bends more than a parabola over the range (600 ppm off at the
    # ends at tt), so it takes a cubic term. The kit's resistors are
    # quadratic.
    for name, source, order in (("vgs1", "vgs1_t", 3), ("rppd", "r_rppd", 2), ("rhigh", "r_rhigh", 2)):
        if not np.any(blocks[source]):
            coeffs = [0.0] * (order + 1)
        else:
            coeffs = fit_temperature(blocks["temp"], blocks[source], order)
        params[name] = coeffs[0]
        for power, value in enumerate(coeffs[1:], start=1):
            params[f"{name}_tc{power}"] = value
    series = blocks["r_rppd"] + blocks["r_rhigh"]
    if np.max(np.abs(series / blocks["r_string"] - 1)) > 1e-3:
        raise ModelError("rppd and rhigh parts do not add up to the resistor string")
    ratio = blocks["iref_t"] * blocks["r_string"] / blocks["vgs1_t"]
    params["mirror"] = float(np.mean(ratio))
    if not 0.8 < params["mirror"] < 1.25:
        raise ModelError(f"core mirror ratio {params['mirror']:.4g}: resistor string not recognised")
    params["supply_coeff"] = fit_supply(blocks["vdd"], blocks["iref_v"])

    # output characteristic and ranges
    reference = corner_vdd / 2
    sweeps = {name: blocks[f"sweeps_{name}"] for name in RANGES}
    params.update(fit_output(sweeps, reference, fit_shield(sweeps)))
    params["off_current"], params["off_tc"] = fit_off_current(blocks["bank_temp"], blocks["temp_fr"],
                                                              blocks["temp_lp"])
    leakage = {"fr": 0.0, "lp": params["off_current"] * math.exp(params["off_tc"] * (corner_temp - TNOM))}
    for name, gain in zip(RANGES, ("gain_full", "gain_low")):
        at_reference = float(compliance([reference], corner_vdd, in_range(params, name))[0])
        params[gain] = (blocks[f"out_{name}"] / at_reference - leakage[name]) / op["iref"]
    params["lp_trip"], params["lp_width"] = fit_lp(blocks["vlp_fine"], blocks["lp_out_fine"], corner_vdd,
                                                   blocks["out_fr"], blocks["out_lp"])
    params["lp_pull"], params["lp_pull_v"] = fit_pull(blocks["vlp"], blocks["lp_pull"], op["iref"])

    # supply current, scaled with the core
    params["quiescent"] = (op["supply"] + blocks["cascode_supply"]) / op["iref"]
    return params


def model_card(params, name="sb_model", corner=None):
    lines = [f"* fitted at {corner} by benches/model.py"] if corner else []
    lines.append(f".model {name} spindle_bias")
    for key in sorted(params):
        lines.append(f"+ {key:<20} = {params[key]:.10g}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Whole circuit and model, same sweeps
# ----------------------------------------------------------------------------

LOADED_DECK = """* {title}
{header}
{device}
.include {loads}

Vsupply  rail_source  0            {{vdd}}
Rsupply  rail_source  rail         1
Vsupply_meter rail    vdd_ip       0
Vshift   rail         load_supply  0
Vlp      lp_source    0            0
Rlp      lp_source    lp           1k
Vpd      pd_source    0            0
Rpd      pd_source    pd           1k
{instance} vdd_ip 0 {pins} pin0 pin1 pin2 pin3 pin4 pin5 pin6 pin7 {cell}

{control}"""

FORCED_DECK = """* {title}
{header}
{device}

Vsupply  rail_source  0      {{vdd}}
Rsupply  rail_source  rail   1
Vsupply_meter rail    vdd_ip 0
Vlp      lp_source    0      0
Rlp      lp_source    lp     1k
Vpd      pd_source    0      0
Rpd      pd_source    pd     1k
Vforce   force        0      {{vdd/2}}
{instance} vdd_ip 0 {pins} pin0 pin1 pin2 pin3 pin4 pin5 pin6 pin7 {cell}
{meters}

{control}"""

OUT_VECTORS = " ".join(f"out{k}" for k in range(OUTPUTS))
PIN_VECTORS = " ".join(f"pin{k}" for k in range(OUTPUTS))


def capture(sweep, name):
    lines = [sweep, "let supply = i(vsupply_meter)"]
    for k in range(OUTPUTS):
        lines += [f"let out{k} = i(vmeter{k})", f"let pin{k} = v(pin{k})"]
    lines.append(f"write {name}.raw {OUT_VECTORS} {PIN_VECTORS} supply")
    return lines


def device_lines(kind, params):
    """Device text, instance name, model or cell, and its control pins."""
    if kind == "transistors":
        return f".include {os.environ['SIGNOFF_NETLIST']}\n.include {TOP}", "Xdut", "spindle_bias_loaded", "lp pd"
    return model_card(params), "Ndut", "sb_model", "lp pd"


def range_body(prefix, sweeps, ranges=RANGES):
    """Each (sweep, dc command) in each range, written to PREFIXsweep_range.raw."""
    level = dict(zip(RANGES, (0, LP_HIGH)))
    body = []
    for name in ranges:
        body.append(f"alter vlp dc = {level[name]}")
        for sweep, command in sweeps:
            body += capture(command, f"{prefix}{sweep}_{name}")
    return body


def temperature_sweep(temps):
    """dc sweep over temps from the end nearer the corner's temperature.

    The first point of a dc sweep is solved from scratch. At ff, -40 C and
    3.6 V gmin and source stepping stop at the folds of the pd trigger and
    the supply hold, and on the schematic the transient fallback ended in a
    time step too small. Started at 125 C, the sweep reaches -40 C by
    continuation (design note on the model bench on the schematic at
    fast_hot)."""
    low, high, step = temps
    corner = float(os.environ["SIGNOFF_TEMP"])
    if abs(high - corner) < abs(corner - low):
        return f"dc temp {high} {low} {-step}"
    return f"dc temp {low} {high} {step}"


def pair_decks(kind, params, vdd, temps=TEMPS, supply=SUPPLY, prefix=""):
    """Loaded sweeps of temperature and supply, and with the outputs forced,
    sweeps of output voltage and supply, for the transistors or the model,
    as (name, text) of decks that run side by side.

    Each deck is a separate ngspice run, one thread each: at ss and -40 C
    the first operating point of a loaded deck falls back to ngspice's
    transient operating point, about two minutes, and the runs side by side
    keep that from adding to the rest (design note on the CI time)."""
    osdi = kind == "model"
    header = "\n".join(header_lines(osdi))
    device, instance, cell, pins = device_lines(kind, params)
    tag = f"{prefix}{kind}_"
    supply_sweep = f"dc vsupply {supply[0]} {supply[1]} {supply[2]}"
    loaded = [("supply", supply_sweep), ("temp", temperature_sweep(temps))]
    decks = [(f"{tag}loaded_{name}", LOADED_DECK.format(
        title=f"{kind}, loaded outputs, {name}", header=header, device=device, loads=LOADS, instance=instance,
        cell=cell, pins=pins, control=control(range_body(tag, loaded, (name,)), osdi))) for name in RANGES]
    if not prefix:
        meters = "\n".join(f"Vmeter{k}  force  pin{k}  0" for k in range(OUTPUTS))
        decks.insert(0, (f"{tag}forced", FORCED_DECK.format(
            title=f"{kind}, forced outputs", header=header, device=device, instance=instance, cell=cell,
            pins=pins, meters=meters, control=control(range_body(tag, [("out", f"dc vforce 0 {vdd} {OUT_STEP}"),
                                                                        ("held", supply_sweep)]), osdi))))
    return decks


def run_decks(folder, decks, pool):
    """Submit (name, text) decks to the pool; returns their futures."""
    return [pool.submit(run_deck, folder, name, text) for name, text in decks]


def finish(futures):
    """Wait for every future, then raise the first failure."""
    for future in futures:
        future.exception()
    return [future.result() for future in futures]


def read_outputs(path, scale):
    """Scale, output currents, pin voltages and supply current of a sweep,
    in rising order of the scale."""
    columns = [f"out{k}" for k in range(OUTPUTS)] + [f"pin{k}" for k in range(OUTPUTS)] + ["supply"]
    data = read_sweep(path, scale, columns)
    order = np.argsort(data[0], kind="stable")
    data = [column[order] for column in data]
    return data[0], np.array(data[1:OUTPUTS + 1]), np.array(data[OUTPUTS + 1:2 * OUTPUTS + 1]), data[-1]


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def relative_error(model, transistors, pins):
    """Largest |model - transistors| / transistors in %, output at KNEE_TOP or above."""
    if model.shape != transistors.shape:
        raise ModelError("model and transistor sweeps differ in length")
    judged = pins >= KNEE_TOP - 1e-9
    if not judged.any():
        raise ModelError("no point of the sweep has its output at 0.8 V or above")
    if np.any(transistors[judged] <= 0):
        raise ModelError("transistor output current is not positive")
    return float(100 * np.max(np.abs(model[judged] / transistors[judged] - 1)))


def knee_error(model, transistors, pins):
    """Largest |model - transistors| / transistors in %, output from
    KNEE_LOW up to KNEE_TOP."""
    judged = (pins >= KNEE_LOW - 1e-9) & (pins < KNEE_TOP - 1e-9)
    if not judged.any() or np.any(transistors[judged] <= 0):
        raise ModelError("no positive transistor current below the knee top")
    return float(100 * np.max(np.abs(model[judged] / transistors[judged] - 1)))


def compliance_spread(voltage, currents, vdd):
    """(max - min) / I(vdd/2) in % from KNEE_TOP to vdd, worst output."""
    inside = (voltage >= KNEE_TOP - 1e-9) & (voltage <= vdd + 1e-9)
    middle = np.argmin(np.abs(voltage - vdd / 2))
    spreads = [100 * np.ptp(current[inside]) / current[middle] for current in currents]
    return float(max(spreads))


def worst(figure, scale, currents):
    """Figure of the worst output."""
    return float(max(figure(scale, current) for current in currents))


def signed_change(currents, nominal_index):
    """End-to-end change over the sweep in % of the nominal value, mean of
    the outputs."""
    changes = [(current[-1] - current[0]) / current[nominal_index] for current in currents]
    return float(100 * np.mean(changes))


SWEEPS = {"temp": "temp-sweep", "supply": "v-sweep", "out": "v-sweep", "held": "v-sweep"}
CURVES = {"temp": "temperature", "supply": "supply", "out": "output", "held": "held"}


def compare(folder, vdd):
    """Figures of the model and the transistors over the same sweeps. Only
    whole-circuit points are compared, and none of them enters the fit."""
    figures = {"err_pct": 0.0, "knee_err_pct": 0.0}
    curves = []
    for name in RANGES:
        runs = {}
        for kind in ("transistors", "model"):
            runs[kind] = {sweep: read_outputs(folder / f"{kind}_{sweep}_{name}.raw", scale)
                          for sweep, scale in SWEEPS.items()}
        transistors, model = runs["transistors"], runs["model"]
        for sweep in SWEEPS:
            if not np.allclose(transistors[sweep][0], model[sweep][0]):
                raise ModelError(f"model and transistor {sweep} sweeps differ in their points")

        # agreement at 0.8 V and above, and along the knee
        for sweep in SWEEPS:
            _, current, pins, _ = transistors[sweep]
            error = relative_error(model[sweep][1], current, pins)
            figures["err_pct"] = max(figures["err_pct"], error)
        _, current, pins, _ = transistors["out"]
        figures["knee_err_pct"] = max(figures["knee_err_pct"], knee_error(model["out"][1], current, pins))

        # own figures beside the transistors'
        nominal = int(np.argmin(np.abs(transistors["held"][0] - VDD_NOM)))
        for kind, run in runs.items():
            suffix = "" if kind == "model" else "_transistors"
            figures.setdefault(f"tc_ppm{suffix}", []).append(worst(box_tc, *run["temp"][:2]))
            figures.setdefault(f"line_pct{suffix}", []).append(worst(line_change, *run["supply"][:2]))
            figures.setdefault(f"supply_change_pct{suffix}", []).append(signed_change(run["held"][1], nominal))
            figures.setdefault(f"compliance_pct{suffix}", []).append(compliance_spread(*run["out"][:2], vdd))

        # currents at the corner's supply
        at_corner = int(np.argmin(np.abs(model["supply"][0] - vdd)))
        if name == "fr":
            figures["iout_fr_ua"] = float(np.mean(model["supply"][1][:, at_corner]) * 1e6)
        for kind, run in runs.items():
            suffix = "" if kind == "model" else "_transistors"
            figures.setdefault(f"iq_ua{suffix}", []).append(float(run["supply"][3][at_corner] * 1e6))

        for sweep, label in CURVES.items():
            for k in range(OUTPUTS):
                for x, current_t, current_m in zip(transistors[sweep][0], transistors[sweep][1][k],
                                                   model[sweep][1][k]):
                    curves.append(f"{label},{name},{x:.6g},{k},{current_t:.9g},{current_m:.9g}")
    (folder / "model_curves.csv").write_text(
        "sweep,range,x,output,transistors_a,model_a\n" + "\n".join(curves) + "\n")
    return figures


DIFFERENCES = (("tc_ppm", "tc_diff_ppm"), ("line_pct", "line_diff_pct"),
               ("supply_change_pct", "supply_change_diff_pct"), ("compliance_pct", "compliance_diff_pct"))


def print_figures(figures):
    print(f"err_pct = {figures['err_pct']:.6g}")
    print(f"knee_err_pct = {figures['knee_err_pct']:.6g}")
    print(f"iout_fr_ua = {figures['iout_fr_ua']:.6g}")
    for index in range(len(RANGES)):
        print(f"iq_ua = {figures['iq_ua'][index]:.6g}")
        print(f"iq_ua_transistors = {figures['iq_ua_transistors'][index]:.6g}")
    for name, difference in DIFFERENCES:
        for index in range(len(RANGES)):
            model = figures[name][index]
            transistors = figures[f"{name}_transistors"][index]
            print(f"{name} = {model:.6g}")
            print(f"{name}_transistors = {transistors:.6g}")
            print(f"{difference} = {model - transistors:.6g}")


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

# pd falls 1 us into the run from a power-down held since its operating
# point, which gmin stepping finds quickly for a powered-down IP. The
# slowest wake-up, about 4.6 us at slow_cold, leaves more than 5 us of
# settled outputs before the end.
WAKE_EDGE    = 1.0e-6
WAKE_STOP    = 11.0e-6
WAKE_STEP    = 0.1e-6
WAKE_SETTLED = 2.0e-6
WAKE_LEAST   = {"full": 5e-6, "low": 0.5e-6}
WAKE_COPIES  = ("full", "low")

# The sinks conduct only once their gate line has passed threshold, about
# 200 mV of overdrive below its running level of about 0.8 V, so the onset
# sits at three quarters of the line.
WAKE_ONSET   = 0.75

# The wake-up is read to a few per cent, so its transient keeps the
# sign-off reltol of 1e-4 in place of the 1e-6 of the bench's dc sweeps. It
# uses Sparse and not KLU: on the schematic at slow_cold KLU took about 40
# Newton iterations a time point while the IP sat in power-down (17,929
# iterations up to the edge against 40 with Sparse). On the drawn blocks
# both take the same steps, and KLU saves about an eighth of a run that is
# not the bench's longest.
WAKE_OPTIONS = ".option reltol=1e-4 gminfactor=3"

WAKE_DECK = """* {title}
{header}
{device}

.subckt woken rail lp_drive pd_drive
.include {loads}
Vip      rail      vdd_ip       0
Vshift   rail      load_supply  0
Rlp      lp_drive  lp           1k
Rpd      pd_drive  pd           1k
{instance} vdd_ip 0 lp pd pin0 pin1 pin2 pin3 pin4 pin5 pin6 pin7 {cell}
.ends woken

* pd follows the rail, so it never rises above vdd
Vsupply  rail_source  0           {{vdd}}
Rsupply  rail_source  rail        1
Vheld    held         0           PWL(0 1 {edge} 1 {edge_end} 0)
Bheld    held_drive   0           V = v(rail) * v(held)

Xfull    rail  0     held_drive   woken
Xlow     rail  rail  held_drive   woken

.tran 10n {stop} 0 {step}

{control}"""

WAKE_VECTORS = ["pd"] + [f"{copy}_supply" for copy in WAKE_COPIES] + \
               [f"{copy}{k}" for copy in WAKE_COPIES for k in range(OUTPUTS)]


def wake_deck(kind, params):
    osdi = kind == "model"
    header = "\n".join(header_lines(osdi)[:1] + [WAKE_OPTIONS])
    device, instance, cell, _ = device_lines(kind, params)
    saved = ["v(xfull.pd)"] + [f"v.x{copy}.vip#branch" for copy in WAKE_COPIES]
    saved += [f"v.x{copy}.vmeter{k}#branch" for copy in WAKE_COPIES for k in range(OUTPUTS)]
    body = [f"save {' '.join(saved)}", "run", "let pd = v(xfull.pd)"]
    for copy in WAKE_COPIES:
        body.append(f"let {copy}_supply = i(v.x{copy}.vip)")
        body += [f"let {copy}{k} = i(v.x{copy}.vmeter{k})" for k in range(OUTPUTS)]
    body.append(f"write wake_{kind}.raw {' '.join(WAKE_VECTORS)}")
    return f"wake_{kind}", WAKE_DECK.format(title=f"{kind}, wake-up from pd, full rate and low power", header=header,
                                  device=device, loads=LOADS, instance=instance, cell=cell, edge=WAKE_EDGE,
                                  edge_end=WAKE_EDGE + 1e-9, stop=WAKE_STOP, step=WAKE_STEP,
                                  control=control(body, osdi))


def read_wake(path):
    """Time, pd, and per copy the supply current and the output currents."""
    time, pd, *columns = read_sweep(path, "time", WAKE_VECTORS)
    supplies = dict(zip(WAKE_COPIES, columns[:len(WAKE_COPIES)]))
    outputs = columns[len(WAKE_COPIES):]
    currents = {copy: np.array(outputs[index * OUTPUTS:(index + 1) * OUTPUTS])
                for index, copy in enumerate(WAKE_COPIES)}
    return time, pd, supplies, currents


def crossing(time, values, index, level):
    """Time at which values passes level between index and index + 1."""
    step = values[index + 1] - values[index]
    if step == 0:
        return float(time[index + 1])
    share = min(max((level - values[index]) / step, 0.0), 1.0)
    return float(time[index] + share * (time[index + 1] - time[index]))


def wake_times(time, pd, currents, vdd, least):
    """Times from pd falling through vdd/2 to the last moment any output was
    below 50 % of its final value (half) and outside 90 to 110 % of it
    (settled, the wake-up time of the datasheet), interpolated between
    time points. The final value is the last point of the run."""
    time = np.asarray(time, float)
    pd = np.asarray(pd, float)
    currents = np.atleast_2d(np.asarray(currents, float))
    if time.size < 10 or not np.all(np.diff(time) > 0):
        raise ModelError("wake-up run has too few or unordered time points")
    if not (np.all(np.isfinite(pd)) and np.all(np.isfinite(currents))):
        raise ModelError("wake-up run holds a value that is not finite")
    high = np.flatnonzero(pd > vdd / 2)
    if high.size == 0 or high[-1] + 1 >= time.size:
        raise ModelError("pd never falls through vdd/2 in the wake-up run")
    edge = crossing(time, pd, high[-1], vdd / 2)
    if abs(edge - WAKE_EDGE) > 0.2e-6:
        raise ModelError(f"pd fell through vdd/2 at {edge * 1e6:.3g} us, not at {WAKE_EDGE * 1e6:.3g} us")

    half = settled = 0.0
    for current in currents:
        final = current[-1]
        if final < least:
            raise ModelError(f"an output ends at {final * 1e6:.3g} uA, not running")
        after = time > edge
        below = np.flatnonzero(after & (current < 0.5 * final))
        if below.size:
            if below[-1] + 1 >= time.size:
                raise ModelError("an output is below half its final value at the end")
            half = max(half, crossing(time, current, below[-1], 0.5 * final) - edge)
        outside = np.flatnonzero(after & (np.abs(current / final - 1) > 0.1))
        if outside.size:
            index = outside[-1]
            if index + 1 >= time.size:
                raise ModelError("an output is outside 90 to 110 % at the end")
            level = 0.9 * final if current[index] < final else 1.1 * final
            settled = max(settled, crossing(time, current, index, level) - edge)
    if time[-1] - edge - settled < WAKE_SETTLED:
        raise ModelError(f"outputs settle {settled * 1e6:.3g} us after the edge, too near the end of the run")
    return {"half": half, "settled": settled}


def onset_time(level, onset=WAKE_ONSET):
    """Time in time constants for a sink to reach level of its final
    current, its line rising from zero as a first-order lag."""
    return -math.log((1 - onset) * (1 - math.sqrt(level)))


def fit_wake(settled, onset=WAKE_ONSET):
    """Lag time constant that gives the wake-up time settled."""
    if not settled > 0:
        raise ModelError("wake-up time is not positive")
    return settled / onset_time(0.9, onset)


def fit_power_down(supplies):
    """Supply current in power-down, from the operating point of each copy."""
    currents = [float(supply[0]) for supply in supplies.values()]
    if any(not math.isfinite(current) or current < 0 for current in currents):
        raise ModelError("supply current in power-down is negative or not finite")
    return float(np.mean(currents))


def wake_figures(folder, vdd):
    """Wake-up times of each copy and power-down supply current, model and
    transistors."""
    figures = {}
    for kind in ("transistors", "model"):
        time, pd, supplies, currents = read_wake(folder / f"wake_{kind}.raw")
        figures[kind] = {copy: wake_times(time, pd, currents[copy], vdd, WAKE_LEAST[copy]) for copy in WAKE_COPIES}
        figures[kind]["ipd"] = max(float(supply[0]) for supply in supplies.values())
    return figures


def print_wake(figures):
    model, transistors = figures["model"], figures["transistors"]
    for copy in WAKE_COPIES:
        print(f"twake_us = {model[copy]['settled'] * 1e6:.6g}")
        print(f"twake_us_transistors = {transistors[copy]['settled'] * 1e6:.6g}")
    for copy in WAKE_COPIES:
        ours, theirs = model[copy]["half"], transistors[copy]["half"]
        if not theirs > 0:
            raise ModelError(f"transistor output of the {copy} copy is above half at the edge")
        print(f"thalf_us = {ours * 1e6:.6g}")
        print(f"thalf_us_transistors = {theirs * 1e6:.6g}")
        print(f"thalf_diff_pct = {100 * (ours / theirs - 1):.6g}")
    print(f"ipd_ua = {model['ipd'] * 1e6:.6g}")
    print(f"ipd_ua_transistors = {transistors['ipd'] * 1e6:.6g}")


def fit_wake_run(folder, vdd):
    """Lag time constants and power-down current from the transistor run."""
    time, pd, supplies, currents = read_wake(folder / "wake_transistors.raw")
    params = {"down_current": fit_power_down(supplies), "wake_onset": WAKE_ONSET}
    for copy in WAKE_COPIES:
        times = wake_times(time, pd, currents[copy], vdd, WAKE_LEAST[copy])
        params[f"wake_tau_{copy}"] = fit_wake(times["settled"])
    return params


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

RECORD_TEMPS  = (-40.0, 125.0, 1.0)
RECORD_SUPPLY = (2.7, 3.6, 0.01)
CHECK_TEMPS   = (-40.0, 125.0, 33.0)
CHECK_SUPPLY  = (2.7, 3.6, 0.15)


def records(folder, params, vdd, pool):
    """Long model sweeps, with transistors at a few of their points, run
    beside the transistor runs already in the pool. Returns the record's
    lines, the largest error at the checked points of each sweep, and the
    number of checked points at which the transistors were held in
    power-down.

    At 2.7 V the supply hold can keep the transistors powered down (it
    releases at up to 2.82 V over the corners and crossings). The model has
    no hold, so such a point is counted apart and not taken as an error."""
    finish(run_decks(folder, pair_decks("model", params, vdd, RECORD_TEMPS, RECORD_SUPPLY, prefix="record_"),
                     pool))
    lines = []
    errors = {"temp": 0.0, "supply": 0.0}
    held = {"temp": 0, "supply": 0}
    for name in RANGES:
        for sweep, scale in (("temp", "temp-sweep"), ("supply", "v-sweep")):
            x_model, model, *_ = read_outputs(folder / f"record_model_{sweep}_{name}.raw", scale)
            x_check, check, *_ = read_outputs(folder / f"record_transistors_{sweep}_{name}.raw", scale)
            for index, x in enumerate(x_model):
                lines.append(f"{sweep},{name},{x:.6g},model,{model[0][index]:.9g}")
            for index, x in enumerate(x_check):
                lines.append(f"{sweep},{name},{x:.6g},transistors,{check[0][index]:.9g}")
                nearest = int(np.argmin(np.abs(x_model - x)))
                if abs(x_model[nearest] - x) > 1e-6:
                    raise ModelError(f"record: no model point at {sweep} {x:g}")
                if np.all(check[:, index] < 0.01 * model[:, nearest]):
                    held[sweep] += 1
                    continue
                error = 100 * np.max(np.abs(model[:, nearest] / check[:, index] - 1))
                errors[sweep] = max(errors[sweep], float(error))
    return lines, errors, held


def wake_record(folder, vdd):
    """out0 of each copy after the pd edge, model and transistors."""
    lines = []
    for kind in ("transistors", "model"):
        time, pd, _, currents = read_wake(folder / f"wake_{kind}.raw")
        high = np.flatnonzero(pd > vdd / 2)
        edge = crossing(time, pd, high[-1], vdd / 2)
        for copy in WAKE_COPIES:
            for moment, current in zip(time, currents[copy][0]):
                lines.append(f"{copy},{kind},{(moment - edge) * 1e6:.6g},{current:.9g}")
    return lines


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# ngspice runs of the bench at once, one thread each
PARALLEL = 3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.py")
    parser.add_argument("--records", action="store_true", help="long model sweeps for the records")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    if arguments.records:
        transistors = pair_decks("transistors", None, vdd, CHECK_TEMPS, CHECK_SUPPLY, prefix="record_")
    else:
        transistors = pair_decks("transistors", None, vdd)

    # The transistor runs need no parameters, so they start with the block
    # runs, the longest first; the wake-up run follows the block runs.
    with ThreadPoolExecutor(PARALLEL) as pool:
        started = run_decks(folder, transistors[:2], pool)
        blocks = pool.submit(simulate_blocks, folder, vdd)
        started += run_decks(folder, transistors[2:] + [wake_deck("transistors", None)], pool)
        finish(started + [blocks])
        params = fit_model(blocks.result(), vdd, float(os.environ["SIGNOFF_TEMP"]))
        params.update(fit_wake_run(folder, vdd))
        (folder / "model_card.spice").write_text(model_card(params, corner=corner))

        if arguments.records:
            started = run_decks(folder, [wake_deck("model", params)], pool)
            lines, errors, held = records(folder, params, vdd, pool)
            finish(started)
            (folder / "model_record.csv").write_text(
                f"# {corner}: written by make model-records (benches/model.py --records)\n"
                "sweep,range,x,source,out0_a\n" + "\n".join(lines) + "\n")
            (folder / "model_wake.csv").write_text(
                f"# {corner}: written by make model-records (benches/model.py --records), time from pd "
                "falling through vdd/2\n"
                "copy,source,time_us,out0_a\n" + "\n".join(wake_record(folder, vdd)) + "\n")
            print(f"record_temp_err_pct = {errors['temp']:.6g}")
            print(f"record_supply_err_pct = {errors['supply']:.6g}")
            print(f"record_held_points = {held['temp'] + held['supply']}")
            print_wake(wake_figures(folder, vdd))
            return 0

        finish(run_decks(folder, pair_decks("model", params, vdd) + [wake_deck("model", params)], pool))
    print_figures(compare(folder, vdd))
    print_wake(wake_figures(folder, vdd))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, KeyError, OSError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
