# ------------------------------------------------------------------------
# diagonal_abutment.py   library cells meeting diagonally across rails
# ------------------------------------------------------------------------
#
# signoff's abutment check places cells side by side and above each
# other, but never two library cells that meet only at a corner across a
# shared rail with kit cells in the other two places. That is where
# threshold implants of the two cells can touch at a point. The arrays
# also put a kit cell's hvtp beside each side edge, where the lvtn rules
# that the kit's deck leaves out are checked by implant_check.

import argparse
import math
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

import implant_check

ROW = 2.72

# Cases lie side by side, each wide enough for the two widest cells of
# the run beside its corner, with room between for N-wells closer than
# 1.27 um to merge no more than in a row (nwell.2) and for both cells'
# well overhang.
CLEARANCE = 3.0
KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
NEIGHBOURS = ["sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"]


def fail(message):
    print(f"diagonal_abutment: {message}")
    sys.exit(1)


def read_cells(layout, cells, gds_dir, pdk_root):
    for cell in cells:
        path = os.path.join(gds_dir, f"{cell}.gds")
        if not os.path.isfile(path):
            fail(f"no layout {path}")
        try:
            layout.read(path)
        except RuntimeError as error:
            fail(f"cannot read {path}: {error}")
        if not layout.has_cell(cell):
            fail(f"{path} holds no cell {cell}")
    kit = os.path.join(pdk_root, KIT_GDS)
    if not os.path.isfile(kit):
        fail(f"no kit layout {kit}")
    layout.read(kit)


def place(top, layout, name, x, y, flipped):
    cell = layout.cell(name)
    orientation = db.DTrans.M0 if flipped else db.DTrans.R0
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(orientation, db.DVector(x, y))))


def build(layout, cells):
    """Every ordered pair of library cells, meeting at one corner across
    VGND and across VPWR, in both diagonals, beside each kit neighbour."""
    top = layout.create_cell("diagonal")
    pitch = case_pitch(layout, cells)
    cases = []
    column = 0
    for upper in cells:
        for lower in cells:
            for kit in NEIGHBOURS:
                for rail in ("VGND", "VPWR"):
                    for slope in ("falling", "rising"):
                        x0 = column * pitch
                        column += 1
                        cases.append((x0, f"{upper} over {lower} across {rail}, {slope}, beside {kit}"))
                        # The corner sits mid-case, on y = 0 (VGND) or
                        # y = ROW (VPWR).
                        corner = x0 + pitch / 2
                        kw = cell_width(layout, kit)
                        if rail == "VGND":
                            upper_y, upper_flip, lower_y, lower_flip = 0.0, False, 0.0, True
                        else:
                            upper_y, upper_flip, lower_y, lower_flip = 2 * ROW, True, 0.0, False
                        wl = cell_width(layout, lower)
                        wu = cell_width(layout, upper)
                        if slope == "falling":
                            place(top, layout, upper, corner - wu, upper_y, upper_flip)
                            place(top, layout, kit, corner, upper_y, upper_flip)
                            place(top, layout, kit, corner - kw, lower_y, lower_flip)
                            place(top, layout, lower, corner, lower_y, lower_flip)
                        else:
                            place(top, layout, kit, corner - kw, upper_y, upper_flip)
                            place(top, layout, upper, corner, upper_y, upper_flip)
                            place(top, layout, lower, corner - wl, lower_y, lower_flip)
                            place(top, layout, kit, corner, lower_y, lower_flip)
    return top, cases, pitch


def case_pitch(layout, cells):
    """Whole um that hold the widest cell on either side of the corner."""
    widest = max(cell_width(layout, name) for name in list(cells) + NEIGHBOURS)
    return float(math.ceil(2 * widest + CLEARANCE))


def cell_width(layout, name):
    boundary = layout.find_layer(235, 4)
    cell = layout.cell(name)
    if boundary is not None and not cell.dbbox_per_layer(boundary).empty():
        return round(cell.dbbox_per_layer(boundary).width(), 3)
    return round(cell.dbbox_per_layer(layout.layer(81, 4)).width(), 3)


def run_deck(gds, report, pdk_root):
    deck = os.path.join(pdk_root, DECK)
    if not os.path.isfile(deck):
        fail(f"no rule deck {deck}")
    command = ["klayout", "-b", "-r", deck, "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", "top_cell=diagonal", "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"KLayout did not run: {error}")
    if result.returncode != 0 or not os.path.isfile(report):
        fail(f"KLayout failed ({result.returncode}): {result.stderr.strip()[-400:]}")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        fail(f"cannot read {report}: {error}")
    if root.find("categories") is None or len(root.find("categories")) == 0:
        fail(f"{report} lists no rule, so the deck did not run")
    hits = []
    for item in root.iter("item"):
        rule = item.find("category").text.strip("'")
        value = next((v.text for v in item.iter("value") if v.text), "")
        hits.append((rule, value))
    return hits


def run_implant_check(layout, top):
    try:
        found = implant_check.check(layout, top)
    except Exception as error:
        fail(f"the implant check did not run: {error}")
    return [(rule, f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})")
            for rule, box in found]


def locate(value, cases, pitch):
    numbers = []
    for token in value.replace("(", " ").replace(")", " ").replace(";", " ").replace(",", " ").replace("|", " ").split():
        try:
            numbers.append(float(token))
        except ValueError:
            pass
    if not numbers:
        return "unplaced"
    x = numbers[0]
    name = "unplaced"
    for x0, case in cases:
        if x0 - 1.0 <= x < x0 + pitch - 1.0:
            name = case
    return name


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--out", default="build/diagonal")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    layout = db.Layout()
    layout.dbu = 0.001
    read_cells(layout, args.cells, args.gds_dir, pdk_root)
    top, cases, pitch = build(layout, args.cells)
    print(f"diagonal_abutment: cases {pitch:g} um apart")

    os.makedirs(args.out, exist_ok=True)
    gds = os.path.abspath(os.path.join(args.out, "diagonal.gds"))
    report = os.path.abspath(os.path.join(args.out, "diagonal.lyrdb"))
    if os.path.exists(report):
        os.remove(report)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(gds, options)

    # The kit's deck, then the threshold-implant rules that it leaves out
    deck_hits = run_deck(gds, report, pdk_root)
    own_hits = run_implant_check(layout, top)
    for rule, value in deck_hits[:20] + own_hits[:20]:
        print(f"diagonal_abutment: {rule} in {locate(value, cases, pitch)} at {value}")
    print(f"diagonal_abutment: kit deck, {len(deck_hits)} violations")
    print(f"diagonal_abutment: implant check, {len(own_hits)} violations")
    total = len(deck_hits) + len(own_hits)
    print(f"diagonal_abutment: {len(cases)} placements, {total} violations")
    sys.exit(1 if total else 0)


if __name__ == "__main__":
    main()
