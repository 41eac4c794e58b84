#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_check.py   placement check of the drawn sb_core
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys
from collections import defaultdict

from magic_ext import ExtractionError, read_devices

ROW_TOLERANCE_UM = 0.01
CENTROID_BOUND_UM = 0.05
BODY_TYPES = ("ppolyres", "xpolyres", "npolyres")


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Magic extraction
# ----------------------------------------------------------------------------

def read_ext(path):
    """Devices of a flat .ext file, with the gate apart from the terminals."""
    devices = read_devices(path)
    for device in devices:
        kind, nets = device["kind"], device["nets"]
        if kind == "msubckt" and len(nets) == 3:
            device["gate"], device["terminals"] = nets[0], nets[1:]
        elif kind == "rsubckt" and len(nets) == 3:
            device["gate"], device["terminals"] = None, nets[1:]
        elif kind == "csubckt" and len(nets) == 2:
            device["gate"], device["terminals"] = None, nets
        else:
            raise CheckError(f"{device['where']}: unexpected terminals for {kind} {device['model']}")
    return devices


def read_bodies(path):
    """Resistor body rectangles of a flat .mag file, in um."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0] != "magic":
        raise CheckError(f"{path}: not a Magic layout")

    unit_um = 0.01
    layer = None
    bodies = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if fields[:1] == ["magscale"]:
            try:
                unit_um = 0.01 * int(fields[1]) / int(fields[2])
            except (IndexError, ValueError, ZeroDivisionError):
                raise CheckError(f"{path}:{number}: unreadable magscale line")
        elif line.startswith("<< "):
            layer = line.strip("<> ")
        elif fields[:1] == ["rect"] and layer in BODY_TYPES:
            try:
                box = [int(value) * unit_um for value in fields[1:5]]
            except ValueError:
                raise CheckError(f"{path}:{number}: unreadable rect")
            if len(box) != 4:
                raise CheckError(f"{path}:{number}: unreadable rect")
            bodies.append(tuple(box))
    return merge_touching(bodies)


def merge_touching(boxes):
    # Magic may split one body into several tiles
    groups = []
    for box in boxes:
        joined = [group for group in groups if touches(group, box)]
        for group in joined:
            groups.remove(group)
            box = (min(box[0], group[0]), min(box[1], group[1]),
                   max(box[2], group[2]), max(box[3], group[3]))
        groups.append(box)
    return groups


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def shorted(device):
    nets = set(device["terminals"])
    if device["gate"] is not None:
        nets.add(device["gate"])
    return len(nets) == 1


def check_mirror(devices, gate_net, bound, report):
    problems = []
    legs = [d for d in devices if d["kind"] == "msubckt" and d["gate"] == gate_net]
    if not legs:
        return [f"no MOS device has its gate on {gate_net}"]

    models = {d["model"] for d in legs}
    if len(models) != 1:
        return [f"mirror legs mix models {sorted(models)}"]
    row_y = legs[0]["y"]
    if any(abs(d["y"] - row_y) > ROW_TOLERANCE_UM for d in legs):
        return ["mirror legs are not in one row"]

    common = set.intersection(*(set(d["terminals"]) for d in legs))
    if len(common) != 1:
        return [f"mirror legs share no single source net ({sorted(common)})"]
    source = common.pop()

    groups = defaultdict(list)
    for d in legs:
        drain = [net for net in d["terminals"] if net != source]
        groups[drain[0] if drain else source].append(d["x"])
    if len(groups) < 2:
        problems.append("fewer than two mirror legs")

    centroids = {net: sum(xs) / len(xs) for net, xs in groups.items()}
    spread = max(centroids.values()) - min(centroids.values())
    for net in sorted(centroids):
        report.append(f"mirror leg {net:<24} {len(groups[net]):>2} fingers  centroid {centroids[net]:10.3f} um")
    report.append(f"mirror centroid spread {spread:.3f} um, bound {bound:.3f} um")
    if spread > bound:
        problems.append(f"mirror leg centroids spread over {spread:.3f} um, more than {bound:.3f} um")

    model = models.pop()
    row = sorted((d for d in devices if d["model"] == model
                  and abs(d["y"] - row_y) <= ROW_TOLERANCE_UM), key=lambda d: d["x"])
    leg_span = (min(d["x"] for d in legs), max(d["x"] for d in legs))
    for end, device in (("left", row[0]), ("right", row[-1])):
        if device in legs or not shorted(device):
            problems.append(f"no shorted dummy at the {end} end of the mirror row")
    inner = [d for d in row if leg_span[0] < d["x"] < leg_span[1] and d not in legs]
    if inner:
        problems.append(f"{len(inner)} foreign device(s) inside the mirror row")
    report.append(f"mirror row {len(row)} devices, {len(row) - len(legs)} dummies")
    return problems


def check_resistor(devices, bodies, report):
    resistors = [d for d in devices if d["kind"] == "rsubckt"]
    if not resistors:
        return ["no resistor devices"]

    segments = []
    for d in resistors:
        # the device point is a corner of its body
        inside = [b for b in bodies if b[0] <= d["x"] < b[2] and b[1] <= d["y"] < b[3]]
        if len(inside) != 1:
            return [f"no single body drawn under the {d['model']} at ({d['x']:.3f}, {d['y']:.3f})"]
        box = inside[0]
        vertical = (box[3] - box[1]) > (box[2] - box[0])
        segments.append((d, box, vertical))

    directions = {vertical for _, _, vertical in segments}
    if len(directions) != 1:
        return ["resistor segments are not parallel"]
    vertical = directions.pop()

    # side by side across the current direction, facing one another along it
    across, along = (0, 1) if vertical else (1, 0)
    segments.sort(key=lambda s: s[1][across])
    problems = []
    for (_, a, _), (_, b, _) in zip(segments, segments[1:]):
        if b[across] < a[across + 2]:
            problems.append("resistor segments overlap across the row")
        if b[along] > a[along + 2] or a[along] > b[along + 2]:
            problems.append("resistor segments are not side by side")
    for end, (device, _, _) in (("first", segments[0]), ("last", segments[-1])):
        if not shorted(device):
            problems.append(f"no shorted dummy at the {end} end of the resistor row")
    dummies = sum(shorted(d) for d, _, _ in segments)
    report.append(f"resistor row {len(segments)} segments {'vertical' if vertical else 'horizontal'}, {dummies} dummies")
    return sorted(set(problems), key=problems.index)


def main(argv=None):
    parser = argparse.ArgumentParser(description="placement check of the drawn sb_core")
    parser.add_argument("ext", help="flat .ext file of the built core")
    parser.add_argument("mag", nargs="?", help="flat .mag file (default: beside the .ext)")
    parser.add_argument("--gate", default="pg", help="gate net of the mirror legs")
    parser.add_argument("--bound", type=float, default=CENTROID_BOUND_UM, help="centroid bound in um")
    args = parser.parse_args(argv)
    mag = args.mag or str(pathlib.Path(args.ext).with_suffix(".mag"))

    report = []
    try:
        devices = read_ext(args.ext)
        bodies = read_bodies(mag)
        problems = check_mirror(devices, args.gate, args.bound, report)
        problems += check_resistor(devices, bodies, report)
    except (CheckError, ExtractionError) as error:
        print(f"core_check: FAIL {error}", file=sys.stderr)
        return 1

    for line in report:
        print(f"core_check: {line}")
    for problem in problems:
        print(f"core_check: FAIL {problem}", file=sys.stderr)
    if problems:
        return 1
    print("core_check: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
