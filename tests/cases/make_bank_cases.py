#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_bank_cases.py   generates the extractions for test_bank_centroid.py
# ----------------------------------------------------------------------------

import pathlib

HERE = pathlib.Path(__file__).resolve().parent

# A bank of five rows of four sites with four units a group, in Magic's
# extraction format. Rows from the bottom, a capital letter the always-on
# unit of its output.
GOOD = [
    "abcd",
    "dABc",
    "rrrr",
    "bCDa",
    "cdab",
]

SITE_WIDTH  = 33.0
SITE_HEIGHT = 11.0
LAMBDA      = 0.005
SINK_X      = (8.02, 17.70, 27.38)
LINES       = {"a": "out0", "b": "out1", "c": "out2", "d": "out3", "r": "iref"}

HEADER = """timestamp 0
version 8.3
tech ihp-sg13g2
style ngspice()
scale 1000 1 0.5
parameters sg13_hv_nmos l=l w=w a1=as p1=ps a2=ad p2=pd
"""


# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------

def device(x, y, w, l, gate, first, second):
    x, y = round(x / LAMBDA), round(y / LAMBDA)
    return (f'device msubckt sg13_hv_nmos {x} {y} {x + 1} {y + 1} l={round(l / LAMBDA)} '
            f'w={round(w / LAMBDA)} "vss" "{gate}" 3200 0 "{first}" 1600 0 "{second}" 1600 0')


def extraction(rows):
    lines = [HEADER.rstrip()]
    for row, sites in enumerate(rows):
        for column, site in enumerate(sites):
            x, y = column * SITE_WIDTH, row * SITE_HEIGHT
            base = f"a_{row}_{column}"
            gate = "vcn" if site.isupper() or site == "r" else "vcn_sw"
            line = LINES[site.lower()]
            top = line if line == "iref" else f"{line}_stack#"
            lines.append(device(x, y + 1.81, 4, 2, gate, top, f"{base}_drain#"))
            nodes = [f"{base}_drain#", f"{base}_upper#", f"{base}_lower#", "vss"]
            for offset, top, bottom in zip(SINK_X, nodes, nodes[1:]):
                lines.append(device(x + offset, y, 8, 8, "iref", top, bottom))
    # one shield an output, left of the array
    for k, line in enumerate(("out0", "out1", "out2", "out3")):
        lines.append(device(-8.8, 22.5 + 11.0 * k, 4, 2, "vdd", line, f"{line}_stack#"))

    # a dummy unit beside the array
    for offset in (0.0, *SINK_X):
        lines.append(device(-SITE_WIDTH + offset, 0.0, 8, 8, "vss", "vss", "vss"))
    return "\n".join(lines) + "\n"


def swap(rows, first, second):
    grid = [list(sites) for sites in rows]
    (r1, c1), (r2, c2) = first, second
    grid[r1][c1], grid[r2][c2] = grid[r2][c2], grid[r1][c1]
    return ["".join(sites) for sites in grid]


def main():
    good = extraction(GOOD)
    (HERE / "bank_good.ext").write_text(good)

    # an out0 unit at a corner traded with a reference unit in the middle row
    (HERE / "bank_swapped.ext").write_text(extraction(swap(GOOD, (0, 0), (2, 3))))

    # out0's always-on unit traded with one of its own switched units, which
    # keeps every centroid but moves the always-on unit to the edge
    (HERE / "bank_always_on_moved.ext").write_text(extraction(swap(GOOD, (1, 1), (0, 0))))

    # cut in the middle of a device line
    lines = good.splitlines()
    cut = next(k for k, line in enumerate(lines) if line.startswith("device")) + 9
    (HERE / "bank_garbled.ext").write_text("\n".join(lines[:cut] + [lines[cut][:60]]) + "\n")


if __name__ == "__main__":
    main()
