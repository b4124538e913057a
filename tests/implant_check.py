# ------------------------------------------------------------------------
# implant_check.py   threshold implant rules the sign-off deck skips
# ------------------------------------------------------------------------
#
# The rules follow the FEOL section of the kit's sky130A.lydrc, which the
# sign-off deck leaves out. Every value is taken into database units the
# way the DRC language does, and the Region checks keep its defaults
# (merged inputs, shielding on, edge angles below 90 degrees).

import argparse
import math
import os
import sys

import klayout.db as db

RULES = ("lvtn.3a", "lvtn.3b", "lvtn.4b", "lvtn.9", "lvtn.13", "hvtp.3", "hvtp.4", "hvtp.5")
AREAID_RULE = "areaid.sc"

# ------------------------------------------------------------------------
# Layers and values
# ------------------------------------------------------------------------

DIFF      = (65, 20)
POLY      = (66, 20)
NWELL     = (64, 20)
PSDM      = (94, 20)
HVTP      = (78, 44)
LVTN      = (125, 44)
UHVI      = (74, 22)
HVI       = (75, 20)
AREAID_CE = (81, 2)
AREAID_SC = (81, 4)
BOUNDARY  = (235, 4)

SPACE_GATE     = 0.18
SPACE_PFET_SD  = 0.235
ENCLOSE_GATE   = 0.18
SPACE_LVTN_HVT = 0.38
MINIMUM_AREA   = 0.265


class CheckError(Exception):
    pass


def to_dbu(value, dbu):
    return int(math.floor(0.5 + value / dbu))


def to_dbu_area(value, dbu):
    return int(math.floor(0.5 + value / (dbu * dbu)))


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def distance(check, other, value, metrics):
    """A two-layer check with the DRC language's settings spelled out,
    so a change of the Python defaults cannot drift from the deck."""
    return check(other, value, whole_edges=False, metrics=metrics, ignore_angle=None,
                 min_projection=None, max_projection=None, shielded=True,
                 opposite_filter=db.Region.NoOppositeFilter, rect_filter=db.Region.NoRectFilter,
                 negative=False, property_constraint=db.PropertyConstraint.IgnoreProperties,
                 zero_distance_mode=db.ZeroDistanceMode.IncludeZeroDistanceWhenTouching)


def boxes(result, dbu):
    """Bounding boxes in um of edge pairs or polygons."""
    items = result.each() if isinstance(result, db.Region) else result
    return [item.bbox().to_dtype(dbu) for item in items]


# ------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------

def implant_rules(layout, cell):
    dbu = layout.dbu
    diff = region(layout, cell, DIFF)
    poly = region(layout, cell, POLY)
    nwell = region(layout, cell, NWELL)
    psdm = region(layout, cell, PSDM)
    hvtp = region(layout, cell, HVTP)
    lvtn = region(layout, cell, LVTN)
    uhvi = region(layout, cell, UHVI)
    hvi = region(layout, cell, HVI)
    areaid_ce = region(layout, cell, AREAID_CE)

    gate = diff & poly
    euclidian = db.Metrics.Euclidian
    projection = db.Metrics.Projection
    space_gate = to_dbu(SPACE_GATE, dbu)
    enclose_gate = to_dbu(ENCLOSE_GATE, dbu)
    area = to_dbu_area(MINIMUM_AREA, dbu)
    found = []

    # lvtn.3a
    result = distance(lvtn.separation_check, gate - uhvi, space_gate, euclidian)
    found += [("lvtn.3a", box) for box in boxes(result, dbu)]

    # The kit deck's message for lvtn.3b says 0.18 um, but the value it
    # checks is 0.235 um, and that value is kept here.
    pfet_sd = (diff & nwell) - poly
    result = distance(lvtn.separation_check, pfet_sd, to_dbu(SPACE_PFET_SD, dbu), projection)
    found += [("lvtn.3b", box) for box in boxes(result, dbu)]

    # lvtn.4b, enclosure of the gate
    result = distance(lvtn.enclosing_check, gate - uhvi, enclose_gate, euclidian)
    found += [("lvtn.4b", box) for box in boxes(result, dbu)]

    # lvtn.4b, enclosure by nwell without a pfet gate
    pfet_gate = gate & (nwell - hvi - areaid_ce)
    bare_nwell = nwell.not_interacting(pfet_gate)
    result = distance(bare_nwell.enclosing_check, lvtn - uhvi, enclose_gate, euclidian)
    result = result.polygons(0).with_area(0, True)
    found += [("lvtn.4b", box) for box in boxes(result, dbu)]

    # lvtn.9
    result = distance(lvtn.separation_check, hvtp, to_dbu(SPACE_LVTN_HVT, dbu), euclidian)
    found += [("lvtn.9", box) for box in boxes(result, dbu)]

    # lvtn.13, half-open like the DRC language's 0..0.265
    found += [("lvtn.13", box) for box in boxes(lvtn.with_area(0, area, False), dbu)]

    # hvtp.3 and hvtp.4
    pfet = gate & psdm
    result = distance(hvtp.enclosing_check, pfet, enclose_gate, euclidian)
    found += [("hvtp.3", box) for box in boxes(result, dbu)]
    result = distance(hvtp.separation_check, pfet, space_gate, euclidian)
    found += [("hvtp.4", box) for box in boxes(result, dbu)]

    # hvtp.5
    found += [("hvtp.5", box) for box in boxes(hvtp.with_area(0, area, False), dbu)]
    return found


def areaid_rule(layout, cell):
    """Merged areaid.standardc against the cell's own prBoundary."""
    index = layout.find_layer(*BOUNDARY)
    boundary = db.Region() if index is None else db.Region(cell.shapes(index))
    boundary.merge()
    if boundary.is_empty():
        raise CheckError(f"no cell boundary (235/4) in {cell.name}, so areaid.sc cannot be checked")
    if boundary.count() != 1 or not boundary.is_box():
        raise CheckError(f"cell boundary (235/4) of {cell.name} is not one rectangle")
    areaid = region(layout, cell, AREAID_SC)
    return [(AREAID_RULE, box) for box in boxes(areaid ^ boundary, layout.dbu)]


def check(layout, cell, areaid=False):
    """Violations in cell and below as (rule, db.DBox in um)."""
    if isinstance(cell, str):
        if not layout.has_cell(cell):
            raise CheckError(f"no cell {cell}")
        cell = layout.cell(cell)
    found = implant_rules(layout, cell)
    if areaid:
        found += areaid_rule(layout, cell)
    return found


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def fail(message):
    print(f"implant_check: {message}")
    sys.exit(1)


def read(path, top):
    if not os.path.isfile(path):
        fail(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    if layout.cells() == 0:
        fail(f"{path} holds no cell")
    if top:
        if not layout.has_cell(top):
            fail(f"{path} holds no cell {top}")
        return layout, layout.cell(top)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops)
        fail(f"{path} has {len(tops)} top cells ({names}), name one with --top")
    return layout, tops[0]


class Parser(argparse.ArgumentParser):
    def error(self, message):
        fail(f"usage: {message}")


def main():
    parser = Parser(description="Check the threshold implant rules on a GDS.")
    parser.add_argument("--top", help="cell to check, else the single top cell")
    parser.add_argument("--areaid", action="store_true", help="also check areaid.sc against the prBoundary")
    parser.add_argument("--limit", type=int, default=20, help="violations to list")
    parser.add_argument("gds")
    args = parser.parse_args()

    layout, cell = read(args.gds, args.top)
    try:
        found = check(layout, cell, args.areaid)
    except CheckError as error:
        fail(str(error))

    for rule, box in found[:max(args.limit, 0)]:
        print(f"implant_check: {rule} at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})")
    if found:
        rules = [rule for rule in RULES + (AREAID_RULE,) if any(hit == rule for hit, _ in found)]
        print(f"implant_check: {args.gds}: {len(found)} violations ({', '.join(rules)})")
        sys.exit(1)
    scope = f"{len(RULES)} rules and areaid.standardc" if args.areaid else f"{len(RULES)} rules"
    print(f"implant_check: {args.gds}: clean ({scope})")


if __name__ == "__main__":
    try:
        main()
    except SystemExit:
        raise
    except BaseException as error:
        print(f"implant_check: {type(error).__name__}: {error}")
        sys.exit(1)
