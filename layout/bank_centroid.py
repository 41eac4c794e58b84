#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bank_centroid.py   centroids of the sink bank from its extraction
# ----------------------------------------------------------------------------

import argparse
import math
import sys

from magic_ext import ExtractionError, read_devices

OUTPUTS   = ("out0", "out1", "out2", "out3")
REFERENCE = "iref"
SUPPLY    = "vdd"
STACK     = 3


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Extraction reader
# ----------------------------------------------------------------------------

def read_extraction(path):
    """Return the MOS devices of a flat .ext file as dicts in um."""
    devices = []
    for device in read_devices(path):
        params, nets = device["params"], device["nets"]
        if device["kind"] != "msubckt" or len(nets) != 3 or not {"w", "l"} <= params.keys():
            raise CheckError(f"{device['where']}: unparsed device")
        devices.append({"model": device["model"], "x": device["x"], "y": device["y"],
                        "w": params["w"], "l": params["l"],
                        "gate": nets[0], "first": nets[1], "second": nets[2]})
    return devices


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def is_dummy(device, ground):
    return {device["gate"], device["first"], device["second"]} == {ground}


def shielded_lines(shields):
    """Map the top of each output's cascode stack to the output, through
    its one shield."""
    lines = {}
    for shield in shields:
        terminals = {shield["first"], shield["second"]}
        output = terminals & set(OUTPUTS)
        if len(output) != 1 or len(terminals) != 2:
            raise CheckError(f"shield at ({shield['x']:.2f}, {shield['y']:.2f}) um "
                             f"is not between one output and its stack")
        output = output.pop()
        if output in lines.values():
            raise CheckError(f"{output} has more than one shield")
        (stack,) = terminals - {output}
        lines[stack] = output
    missing = set(OUTPUTS) - set(lines.values())
    if missing:
        raise CheckError(f"{', '.join(sorted(missing))} without a shield")
    return lines


def units(devices, ground):
    """Group every live device into a cascode and its sink stack."""
    live = [device for device in devices if not is_dummy(device, ground)]
    cascodes = [d for d in live if d["gate"] in ("vcn", "vcn_sw")]
    sinks = [d for d in live if d["gate"] == REFERENCE]
    shields = [d for d in live if d["gate"] == SUPPLY]
    if len(cascodes) + len(sinks) + len(shields) != len(live):
        strays = [d for d in live if d not in cascodes and d not in sinks and d not in shields]
        raise CheckError(f"{len(strays)} devices with their gate on no bank line, "
                         f"first at ({strays[0]['x']:.2f}, {strays[0]['y']:.2f}) um")
    line_of = {REFERENCE: REFERENCE, **shielded_lines(shields)}
    ends = set(line_of)

    by_net = {}
    for sink in sinks:
        for key in ("first", "second"):
            by_net.setdefault(sink[key], []).append(sink)

    found = []
    used = set()
    for cascode in cascodes:
        terminals = {cascode["first"], cascode["second"]}
        drain = terminals & ends
        if len(drain) != 1:
            raise CheckError(f"cascode at ({cascode['x']:.2f}, {cascode['y']:.2f}) um "
                             f"feeds no single bank line")
        drain = drain.pop()
        if len(terminals) != 2:
            raise CheckError(f"cascode at ({cascode['x']:.2f}, {cascode['y']:.2f}) um "
                             f"has its drain and source shorted")
        (node,) = terminals - {drain}

        stack = []
        while node != ground:
            chain = [s for s in by_net.get(node, []) if id(s) not in used]
            if len(chain) != 1 or len(stack) == STACK:
                raise CheckError(f"the sink stack of the cascode at ({cascode['x']:.2f}, "
                                 f"{cascode['y']:.2f}) um does not reach {ground} "
                                 f"through {STACK} sinks")
            sink = chain[0]
            used.add(id(sink))
            stack.append(sink)
            node = sink["second"] if sink["first"] == node else sink["first"]
        if len(stack) != STACK:
            raise CheckError(f"the cascode at ({cascode['x']:.2f}, {cascode['y']:.2f}) um "
                             f"has {len(stack)} sinks, not {STACK}")

        members = [cascode, *stack]
        found.append({"line": line_of[drain],
                      "always_on": cascode["gate"] == "vcn",
                      "x": sum(d["x"] for d in members) / len(members),
                      "y": sum(d["y"] for d in members) / len(members)})

    if len(used) != len(sinks):
        raise CheckError(f"{len(sinks) - len(used)} sinks belong to no unit")
    return found


def centroid(points):
    return (sum(p["x"] for p in points) / len(points), sum(p["y"] for p in points) / len(points))


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(devices, count, centroid_bound, symmetry_bound, ground="vss"):
    """Return the report lines, or raise CheckError with the first failure."""
    found = units(devices, ground)
    groups = {line: [u for u in found if u["line"] == line] for line in (REFERENCE, *OUTPUTS)}
    for line, members in groups.items():
        if len(members) != count:
            raise CheckError(f"{line} has {len(members)} units, not {count}")
    if not all(u["always_on"] for u in groups[REFERENCE]):
        raise CheckError("a reference unit has its cascode gate on vcn_sw")

    report = []
    reference = centroid(groups[REFERENCE])
    report.append(f"reference centroid      ({reference[0]:9.3f}, {reference[1]:8.3f}) um")
    for line in OUTPUTS:
        centre = centroid(groups[line])
        offset = math.dist(centre, reference)
        report.append(f"{line} centroid offset   {offset:9.3f} um")
        if offset > centroid_bound:
            raise CheckError(f"{line} centroid is {offset:.3f} um from the reference's, "
                             f"over {centroid_bound} um")

    # sites of the array
    columns = sorted({round(u["x"], 3) for u in found})
    rows = sorted({round(u["y"], 3) for u in found})
    middle = ((columns[0] + columns[-1]) / 2, (rows[0] + rows[-1]) / 2)
    centre_column = (len(columns) - 1) / 2
    centre_row = (len(rows) - 1) / 2

    always_on = []
    for line in OUTPUTS:
        members = [u for u in groups[line] if u["always_on"]]
        if len(members) != 1:
            raise CheckError(f"{line} has {len(members)} always-on units, not one")
        always_on.append((line, members[0]))

    for line, member in always_on:
        column = columns.index(round(member["x"], 3))
        row = rows.index(round(member["y"], 3))
        if abs(column - centre_column) > 1 or abs(row - centre_row) > 1:
            raise CheckError(f"the always-on unit of {line} is on site ({row}, {column}), "
                             f"not next to the centre")
        if column in (0, len(columns) - 1) or row in (0, len(rows) - 1):
            raise CheckError(f"the always-on unit of {line} is on an edge of the array")
        mirror = (2 * middle[0] - member["x"], 2 * middle[1] - member["y"])
        nearest = min(math.dist(mirror, (u["x"], u["y"])) for _, u in always_on)
        if nearest > symmetry_bound:
            raise CheckError(f"the always-on unit of {line} has no partner mirrored about "
                             f"the centre within {symmetry_bound} um")
        distance = math.dist((member["x"], member["y"]), reference)
        report.append(f"{line} always-on unit    {distance:9.3f} um from the reference centroid")

    together = centroid([member for _, member in always_on])
    offset = math.dist(together, middle)
    report.append(f"always-on centroid      {offset:9.3f} um from the array centre")
    if offset > symmetry_bound:
        raise CheckError(f"the always-on units have their centroid {offset:.3f} um from the "
                         f"array centre, over {symmetry_bound} um")
    return report


def main():
    parser = argparse.ArgumentParser(description="centroids of the sink bank from its extraction")
    parser.add_argument("extraction", help="flat .ext file of sb_bank")
    parser.add_argument("--units", type=int, default=10, help="units of the reference and of each output")
    parser.add_argument("--centroid-bound", type=float, default=0.1, help="um")
    parser.add_argument("--symmetry-bound", type=float, default=0.1, help="um")
    arguments = parser.parse_args()
    try:
        devices = read_extraction(arguments.extraction)
        report = check(devices, arguments.units, arguments.centroid_bound, arguments.symmetry_bound)
    except (CheckError, ExtractionError) as error:
        print(f"bank_centroid: FAIL: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    print("bank_centroid: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
