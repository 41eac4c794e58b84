#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# resistor_layers.py   adds EXTBlock and rhigh nSD to a Magic GDS
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

PSD      = (14, 0)
NSD      = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def fail(message):
    print(f"resistor_layers: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    if len(sys.argv) != 2:
        fail("usage: resistor_layers.py CELL.gds")
    path = sys.argv[1]

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")

    layer = {key: layout.layer(*key) for key in (PSD, NSD, SALBLOCK, EXTBLOCK)}

    # Magic names each generated resistor cell after its device
    counts = {"rppd": 0, "rhigh": 0}
    for cell in layout.each_cell():
        kind = next((name for name in counts if cell.name.startswith(name + "_")), None)
        if kind is None:
            continue

        salblock = db.Region(cell.shapes(layer[SALBLOCK]))
        implant = db.Region(cell.shapes(layer[PSD]))
        if salblock.is_empty() or implant.is_empty():
            fail(f"cell {cell.name} has no SalBlock or no pSD")

        cell.shapes(layer[EXTBLOCK]).clear()
        cell.shapes(layer[EXTBLOCK]).insert(salblock.merged())
        if kind == "rhigh":
            cell.shapes(layer[NSD]).clear()
            cell.shapes(layer[NSD]).insert(implant.merged())
        counts[kind] += 1

    if not any(counts.values()):
        fail(f"no rppd or rhigh cell in {path}")

    layout.write(path)
    print(f"resistor_layers: {path}: {counts['rppd']} rppd and {counts['rhigh']} rhigh cells marked")


if __name__ == "__main__":
    main()
