#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py   box TC, supply change and ringing from raw files
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys

import numpy as np

# ----------------------------------------------------------------------------
# Limits of the sweeps
# ----------------------------------------------------------------------------

TC_RANGE     = (-40.0, 125.0)
LINE_RANGE   = (3.0, 3.6)
LINE_NOMINAL = 3.3

# ngspice accumulates the sweep step, so the last point can miss the end of
# the range by rounding (3.599999999999987 V for 3.0 to 3.6 V in 10 mV steps).
SPAN_TOLERANCE = 1e-6

OUTPUT_NAME  = re.compile(r"out([0-7])|i\(out([0-7])\)")
SUPPLY_NAMES = ("supply", "i(supply)")


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Raw file reader
# ----------------------------------------------------------------------------

def read_raw(path):
    """Return the variable names and a (points, variables) array."""
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")

    # header lines
    if not content.startswith(b"Title:"):
        raise MeasureError(f"{path}: does not begin with a Title: line")
    fields = {}
    names = []
    position = 0
    in_variables = False
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends before Values: or Binary:")
        line = content[position:end].decode("latin-1").rstrip()
        position = end + 1
        if line in ("Values:", "Binary:"):
            body_format = line[:-1]
            break
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise MeasureError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: garbled header line {line!r}")
        if key == "Variables":
            in_variables = True
        fields[key] = value.strip()

    # header fields
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except KeyError as error:
        raise MeasureError(f"{path}: header has no {error.args[0]} line")
    except ValueError:
        raise MeasureError(f"{path}: garbled variable or point count")
    if fields.get("Flags", "").split() != ["real"]:
        raise MeasureError(f"{path}: header flags {fields.get('Flags')!r} are not real")
    if variables < 1 or len(names) != variables:
        raise MeasureError(f"{path}: header names {len(names)} variables "
                           f"but counts {variables}")
    if points < 1:
        raise MeasureError(f"{path}: header counts no points")

    body = content[position:]
    if body_format == "Binary":
        if len(body) != 8 * variables * points:
            raise MeasureError(f"{path}: binary data is {len(body)} bytes, "
                               f"expected {8 * variables * points}")
        data = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    else:
        data = read_values(path, body.decode("latin-1").split(), variables, points)

    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds NaN or infinite values")
    return names, data


def read_values(path, tokens, variables, points):
    stride = variables + 1
    if len(tokens) != stride * points:
        raise MeasureError(f"{path}: {len(tokens)} values, expected "
                           f"{stride * points} for {points} points, truncated or padded")
    data = np.empty((points, variables))
    for point in range(points):
        row = tokens[point * stride:(point + 1) * stride]
        if row[0] != str(point):
            raise MeasureError(f"{path}: point {point} is numbered {row[0]!r}")
        try:
            data[point] = [float(token) for token in row[1:]]
        except ValueError:
            raise MeasureError(f"{path}: non-numeric value at point {point}")
    return data


# ----------------------------------------------------------------------------
# Vector selection and checks
# ----------------------------------------------------------------------------

def select(path, names, data, kind, min_supply):
    """Return the ascending scale and a list of (output, current) pairs."""
    scale_name = names[0]
    if kind == "tc":
        scale_ok = scale_name == "temp-sweep"
        low, high = TC_RANGE
    else:
        scale_ok = scale_name == "v-sweep" or bool(re.fullmatch(r"v\(.+\)", scale_name))
        low, high = LINE_RANGE
    if not scale_ok:
        raise MeasureError(f"{path}: scale {scale_name!r} does not suit the {kind} sweep")

    scale = data[:, 0]
    steps = np.diff(scale)
    if np.all(steps < 0):
        data = data[::-1]
        scale = data[:, 0]
    elif not np.all(steps > 0):
        raise MeasureError(f"{path}: scale {scale_name} is not monotonic")
    if scale[0] > low + SPAN_TOLERANCE or scale[-1] < high - SPAN_TOLERANCE:
        raise MeasureError(f"{path}: scale spans {scale[0]:g} to {scale[-1]:g}, "
                           f"not {low:g} to {high:g}")

    supply = [column for column, name in enumerate(names) if name in SUPPLY_NAMES]
    if len(supply) != 1:
        raise MeasureError(f"{path}: needs exactly one supply vector, has {len(supply)}")
    below = np.flatnonzero(data[:, supply[0]] < min_supply)
    if below.size:
        point = below[0]
        raise MeasureError(f"{path}: supply {data[point, supply[0]]:.4g} A is below "
                           f"min-supply {min_supply:.4g} A at {scale_name} = "
                           f"{scale[point]:g}, zero-current state")

    outputs = output_columns(path, names, data)
    for name, current in outputs.values():
        if np.any(current <= 0):
            raise MeasureError(f"{path}: output {name} is not positive at every point")
    if not outputs:
        raise MeasureError(f"{path}: no output vector out0 to out7")
    return scale, [outputs[index] for index in sorted(outputs)]


def output_columns(path, names, data):
    """Return {index: (name, column)} for the vectors named out0 to out7."""
    outputs = {}
    for column, name in enumerate(names[1:], start=1):
        match = OUTPUT_NAME.fullmatch(name)
        if not match:
            continue
        index = int(match.group(1) or match.group(2))
        if index in outputs:
            raise MeasureError(f"{path}: output {index} is given twice")
        outputs[index] = (name, data[:, column])
    return outputs


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def box_tc(temperature, current):
    span = temperature[-1] - temperature[0]
    mean = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(temperature)) / span
    return 1e6 * (current.max() - current.min()) / (mean * span)


def line_change(voltage, current):
    nominal = np.interp(LINE_NOMINAL, voltage, current)
    return 100.0 * (current.max() - current.min()) / nominal


# Largest fall of an output after it first reached half its final value, in
# % of that final value. A steady rise gives zero.
def ring(time, current):
    final = current[-1]
    first = np.flatnonzero(current >= 0.5 * final)[0]
    after = current[first:]
    return 100.0 * float(np.max(np.maximum.accumulate(after) - after)) / final


def select_ring(path, names, data):
    """Return the time scale and a list of (output, current) pairs."""
    if names[0] != "time":
        raise MeasureError(f"{path}: scale {names[0]!r} is not time")
    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        raise MeasureError(f"{path}: scale time is not increasing")

    outputs = output_columns(path, names, data)
    for name, current in outputs.values():
        if current[-1] <= 0:
            raise MeasureError(f"{path}: output {name} ends at {current[-1]:.4g} A, not running")
    if len(outputs) != 8:
        raise MeasureError(f"{path}: has {len(outputs)} of the outputs out0 to out7")
    return time, [outputs[index] for index in sorted(outputs)]


def measure(kind, paths, min_supply):
    """Return (path, output, figure) for every output of every file."""
    figure = {"tc": box_tc, "line": line_change, "ring": ring}[kind]
    results = []
    for path in paths:
        names, data = read_raw(path)
        if kind == "ring":
            scale, outputs = select_ring(path, names, data)
        else:
            scale, outputs = select(path, names, data, kind, min_supply)
        for name, current in outputs:
            results.append((path, name, float(figure(scale, current))))
    return results


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.py")
    parser.add_argument("kind", choices=("tc", "line", "ring"))
    parser.add_argument("--min-supply", type=float, metavar="AMPS")
    parser.add_argument("files", nargs="+", metavar="FILE")
    arguments = parser.parse_args(argv)
    if arguments.kind != "ring":
        if arguments.min_supply is None:
            parser.error(f"{arguments.kind} needs --min-supply")
        if not (math.isfinite(arguments.min_supply) and arguments.min_supply > 0):
            parser.error("--min-supply must be a positive current")

    try:
        results = measure(arguments.kind, arguments.files, arguments.min_supply)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1

    label = {"tc": "tc_ppm", "line": "line_pct", "ring": "ring_pct"}[arguments.kind]
    for _, _, value in results:
        print(f"{label} = {value:.6g}")

    # summary table
    width = max(len("file"), *(len(path) for path, _, _ in results))
    print(f"{'file':<{width}}  {'output':<8}  {label:>10}", file=sys.stderr)
    for path, name, value in results:
        print(f"{path:<{width}}  {name:<8}  {value:>10.4f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
