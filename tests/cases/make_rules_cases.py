#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_rules_cases.py   GDS cases with known tie distances and spaces
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV     = (1, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL4    = (50, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

# figure of rules.py where nothing is found within its search
SEARCH_UM = 20.0
NO_TIE_UM = 1.0e6


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def tie(self, x0, y0, contacted=True):
        self.box(ACTIV, x0, y0, x0 + 1, y0 + 1)
        self.box(PSD, x0, y0 - 0.2, x0 + 1, y0 + 1.2)
        if contacted:
            self.box(CONT, x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58)

    # a wide line and a 0.2 um neighbour above it over the given run
    def pair(self, layer, width, length, space, run, y=0):
        self.box(layer, 0, y, length, y + width)
        self.box(layer, 0, y + width + space, run, y + width + space + 0.2)

    # two lines of equal width, for TopMetal1 and TopMetal2
    def lines(self, layer, width, length, space, run):
        self.box(layer, 0, 0, length, width)
        self.box(layer, 0, width + space, run, 2 * width + space)

    def write(self, path):
        self.layout.write(str(path))


# ----------------------------------------------------------------------------
# Tie cases
# ----------------------------------------------------------------------------

def strip_one_tie(case):
    case.box(ACTIV, 0, 0, 45, 1)
    case.tie(-1, 0)


def strip_two_ties(case):
    case.box(ACTIV, 0, 0, 36, 1)
    case.tie(-1, 0)
    case.tie(36, 0)


# The far end of the upright leg is 30 um across and 29 um up from the
# tie, 41.7 um away, where square growth would give 30 um.
def l_shape(case):
    case.box(ACTIV, 0, 0, 30, 1)
    case.box(ACTIV, 0, 0, 1, 30)
    case.tie(30, 0)


def uncontacted_end(case):
    case.box(ACTIV, 0, 0, 45, 1)
    case.tie(-1, 0)
    case.tie(45, 0, contacted=False)


# p+ with a contact inside NWell is no substrate tie, and N+ inside NWell
# is a well tie, not N+ that needs one.
def well_end(case):
    case.box(ACTIV, 0, 0, 45, 1)
    case.tie(-1, 0)
    case.box(NWELL, 45.2, -2, 48, 3)
    case.tie(45.7, 0)
    case.box(NWELL, 60, -2, 64, 3)
    case.box(ACTIV, 61, 0, 63, 1)


def no_tie(case):
    case.box(ACTIV, 0, 0, 10, 1)


# ----------------------------------------------------------------------------
# Wide-line cases on two layers
# ----------------------------------------------------------------------------

def metal4_worse(case):
    case.pair(METAL1, 0.40, 5, 0.25, 5)
    case.pair(METAL4, 0.40, 5, 0.22, 5, y=10)


def metal1_worse(case):
    case.pair(METAL1, 0.40, 5, 0.19, 5)
    case.pair(METAL4, 0.40, 5, 0.30, 5, y=10)


# ----------------------------------------------------------------------------
# Cases with their tie_um and space_margin_um
# ----------------------------------------------------------------------------

CASES = {
    "strip_one_tie":       (strip_one_tie,  45.0,        SEARCH_UM),
    "strip_two_ties":      (strip_two_ties, 18.0,        SEARCH_UM),
    "l_shape":             (l_shape,        math.hypot(30, 29), SEARCH_UM),
    "uncontacted_end":     (uncontacted_end, 45.0,       SEARCH_UM),
    "well_end":            (well_end,       45.0,        SEARCH_UM),
    "no_tie":              (no_tie,         NO_TIE_UM,   SEARCH_UM),

    # Metal1, 0.22 um beside lines over 0.3 um, 0.6 um past 10 and 10
    "m1_wide":             (lambda c: c.pair(METAL1, 0.40, 5, 0.25, 5),    0.0, 0.03),
    "m1_width_at":         (lambda c: c.pair(METAL1, 0.30, 5, 0.19, 5),    0.0, SEARCH_UM),
    "m1_width_above":      (lambda c: c.pair(METAL1, 0.32, 5, 0.19, 5),    0.0, -0.03),
    "m1_run_at":           (lambda c: c.pair(METAL1, 0.40, 5, 0.19, 1.0),  0.0, SEARCH_UM),
    "m1_run_above":        (lambda c: c.pair(METAL1, 0.40, 5, 0.19, 1.1),  0.0, -0.03),
    "m1_large":            (lambda c: c.pair(METAL1, 10.5, 20, 0.5, 15),   0.0, -0.10),
    "m1_large_width_at":   (lambda c: c.pair(METAL1, 10.0, 20, 0.5, 15),   0.0, 0.28),
    "m1_large_run_at":     (lambda c: c.pair(METAL1, 10.5, 20, 0.5, 10.0), 0.0, 0.28),

    # Metal4, 0.24 um beside lines over 0.39 um, 0.6 um past 10 and 10
    "m4_wide":             (lambda c: c.pair(METAL4, 0.40, 5, 0.22, 2),    0.0, -0.02),
    "m4_width_at":         (lambda c: c.pair(METAL4, 0.39, 5, 0.22, 2),    0.0, SEARCH_UM),
    "m4_run_at":           (lambda c: c.pair(METAL4, 0.40, 5, 0.22, 1.0),  0.0, SEARCH_UM),
    "m4_large":            (lambda c: c.pair(METAL4, 10.5, 20, 0.7, 12),   0.0, 0.10),
    "m4_large_run_at":     (lambda c: c.pair(METAL4, 10.5, 20, 0.7, 10.0), 0.0, 0.46),

    # TopMetal2, 5 um beside lines over 5 um with a run above 50 um
    "tm2_close":           (lambda c: c.lines(TOPMETAL2, 5.5, 70, 4.0, 60),  0.0, -1.0),
    "tm2_clear":           (lambda c: c.lines(TOPMETAL2, 5.5, 70, 5.5, 60),  0.0, 0.5),
    "tm2_width_at":        (lambda c: c.lines(TOPMETAL2, 5.0, 70, 4.0, 60),  0.0, SEARCH_UM),
    "tm2_run_at":          (lambda c: c.lines(TOPMETAL2, 5.5, 70, 4.0, 50),  0.0, SEARCH_UM),
    "tm2_run_above":       (lambda c: c.lines(TOPMETAL2, 5.5, 70, 4.0, 51),  0.0, -1.0),

    # TopMetal1 has no wide-line rule here
    "tm1_ignored":         (lambda c: c.lines(TOPMETAL1, 6.0, 70, 1.7, 60),  0.0, SEARCH_UM),

    "metal4_worse":        (metal4_worse, 0.0, -0.02),
    "metal1_worse":        (metal1_worse, 0.0, -0.03),
}


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

# Writes every case and the broken files, and returns the paths by name.
def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, (draw, _, _) in CASES.items():
        case = Case()
        draw(case)
        paths[name] = folder / f"{name}.gds"
        case.write(paths[name])

    whole = paths["strip_one_tie"].read_bytes()
    paths["truncated"] = folder / "truncated.gds"
    paths["truncated"].write_bytes(whole[: len(whole) // 2])
    paths["garbled"] = folder / "garbled.gds"
    paths["garbled"].write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff\x13" * 64)
    paths["empty"] = folder / "empty.gds"
    paths["empty"].write_bytes(b"")

    blank = Case()
    paths["no_shapes"] = folder / "no_shapes.gds"
    blank.write(paths["no_shapes"])
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: make_rules_cases.py FOLDER", file=sys.stderr)
        sys.exit(2)
    for path in write_cases(sys.argv[1]).values():
        print(path)
