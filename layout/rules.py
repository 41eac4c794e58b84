#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules.py   LU.b tie distance and wide-line spaces on GDS
# ----------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers of the kit's KLayout deck
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

TIE_REACH_UM = 20.0

# (layer, name, wider than, run above, space) in um
WIDE_RULES = [
    (METAL1,    "Metal1",    0.30,  1.0, 0.22),
    (METAL1,    "Metal1",    10.0, 10.0, 0.60),
    (METAL2,    "Metal2",    0.39,  1.0, 0.24),
    (METAL2,    "Metal2",    10.0, 10.0, 0.60),
    (METAL3,    "Metal3",    0.39,  1.0, 0.24),
    (METAL3,    "Metal3",    10.0, 10.0, 0.60),
    (METAL4,    "Metal4",    0.39,  1.0, 0.24),
    (METAL4,    "Metal4",    10.0, 10.0, 0.60),
    (METAL5,    "Metal5",    0.39,  1.0, 0.24),
    (METAL5,    "Metal5",    10.0, 10.0, 0.60),
    (TOPMETAL2, "TopMetal2",  5.0, 50.0, 5.00),
]

# Spaces are searched only this far beyond the required space, so a wide
# line with nothing nearer, or no wide line at all, reports this margin.
SEARCH_UM = 20.0

# A set with N+ outside NWell and no contacted tie at all reports this.
NO_TIE_UM = 1.0e6

CIRCLE_POINTS = 64
BISECTION_UM = 0.002


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise RuleError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: top cell {top.name} holds no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

# Derivations as in the kit's deck. N+ is Activ without pSD, and the gate
# area under GatPoly stays N+ there, so it counts here too.
def tie_regions(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    extent = db.Region(top.bbox())
    pwell = extent - region(layout, top, PWELL_BLOCK) - nwell

    n_plus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    p_plus = (activ & psd) & pwell
    ties = p_plus.interacting(region(layout, top, CONT) & p_plus)
    return n_plus, ties


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def uncovered(n_plus, ties, reach):
    if reach <= 0:
        return not (n_plus - ties).is_empty()
    return not (n_plus - ties.minkowski_sum(circle(reach))).is_empty()


# The grown ties use a polygon inscribed in the circle, so a distance is
# never underestimated.
def tie_distance(layout, top):
    n_plus, ties = tie_regions(layout, top)
    if n_plus.is_empty():
        return 0.0, "no N+ outside NWell"
    if ties.is_empty():
        return NO_TIE_UM, "N+ outside NWell and no contacted substrate tie"

    low = 0
    box = n_plus.bbox() + ties.bbox()
    high = math.hypot(box.width(), box.height()) + 1
    if not uncovered(n_plus, ties, 0):
        return 0.0, "every N+ area lies on a tie"
    if uncovered(n_plus, ties, high):
        raise RuleError("tie growth did not cover the N+ area")

    step = BISECTION_UM / layout.dbu
    while high - low > step:
        middle = (low + high) / 2
        if uncovered(n_plus, ties, middle):
            low = middle
        else:
            high = middle
    return high * layout.dbu, ""


# ----------------------------------------------------------------------------
# Wide-line spaces
# ----------------------------------------------------------------------------

# Wide parts are found as the deck does, by shrinking and regrowing by half
# the width, and their spaces to all metal of the layer are measured. The
# check runs unshielded, because a shielded one lets the wide part's own
# edge hide a neighbour that is wide too. A near window is tried first to
# keep the number of pairs down.
def spaces(metal, wide, reach, projection):
    return metal.separation_check(wide, reach, False, db.Metrics.Euclidian,
                                  None, projection, None, False)


def space_margin(layout, top):
    worst = None
    any_wide = False
    for layer, name, width, run, space in WIDE_RULES:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        any_wide = True
        projection = round(run / layout.dbu) + 1
        pairs = spaces(metal, wide, round((space + 1.0) / layout.dbu), projection)
        if pairs.is_empty():
            pairs = spaces(metal, wide, round((space + SEARCH_UM) / layout.dbu), projection)
        for pair in pairs.each():
            margin = pair.distance() * layout.dbu - space
            if worst is None or margin < worst[0]:
                where = pair.bbox().center()
                worst = (margin, f"{name} wider than {width:g} um, run above {run:g} um, "
                                 f"at ({where.x * layout.dbu:.2f}, {where.y * layout.dbu:.2f})")
    if worst is None and not any_wide:
        return SEARCH_UM, "no wide line on any layer, search limit given"
    if worst is None:
        return SEARCH_UM, f"no neighbour within {SEARCH_UM:g} um of a wide line, search limit given"
    return worst


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(paths):
    if not paths:
        print("usage: rules.py FILE.gds ...", file=sys.stderr)
        return 2

    tie_worst = None
    margin_worst = None
    try:
        for path in paths:
            layout, top = read_layout(path)
            tie, tie_note = tie_distance(layout, top)
            margin, margin_note = space_margin(layout, top)
            print(f"{path}: farthest N+ {tie:.3f} um from a tie {tie_note}".rstrip())
            print(f"{path}: least wide-line space margin {margin:.3f} um, {margin_note}")
            tie_worst = tie if tie_worst is None else max(tie_worst, tie)
            margin_worst = margin if margin_worst is None else min(margin_worst, margin)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    print(f"tie_um = {tie_worst:.3f}")
    print(f"space_margin_um = {margin_worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
