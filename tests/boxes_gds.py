# ------------------------------------------------------------------------
# boxes_gds.py   writes a GDS from a case file of boxes
# ------------------------------------------------------------------------

import argparse
import os
import re
import sys

import klayout.db as db

DBU = 0.001
LAYER = re.compile(r"^(\d+)/(\d+)$")


def fail(message):
    print(f"boxes_gds: {message}")
    sys.exit(1)


def to_dbu(text):
    value = float(text)
    units = round(value / DBU)
    if abs(units * DBU - value) > 1e-9:
        raise ValueError(f"{text} is off the {DBU} um grid")
    return units


def parse(path):
    """The case file as (expect, top, boxes), refusing any line it does
    not understand rather than skipping it."""
    expect = None
    top = os.path.splitext(os.path.basename(path))[0]
    boxes = []
    with open(path) as stream:
        lines = stream.read().splitlines()
    for number, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        where = f"{path}:{number}"

        if words[0] == "expect":
            if expect is not None:
                fail(f"{where}: a second expect line")
            if len(words) < 2 or ("clean" in words[1:] and len(words) != 2):
                fail(f"{where}: expect takes 'clean' or rule names: {raw.strip()}")
            expect = words[1:]
            continue

        if words[0] == "top":
            if len(words) != 2 or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", words[1]):
                fail(f"{where}: top takes one cell name: {raw.strip()}")
            top = words[1]
            continue

        match = LAYER.match(words[0])
        if not match or len(words) != 5:
            fail(f"{where}: not LAYER/DATATYPE x0 y0 x1 y1: {raw.strip()}")
        layer, datatype = int(match.group(1)), int(match.group(2))
        if layer > 65535 or datatype > 65535:
            fail(f"{where}: layer {words[0]} out of range")
        try:
            x0, y0, x1, y1 = (to_dbu(word) for word in words[1:])
        except ValueError as error:
            fail(f"{where}: bad coordinate: {error}")
        if x1 <= x0 or y1 <= y0:
            fail(f"{where}: empty box, x0 < x1 and y0 < y1 are needed: {raw.strip()}")
        boxes.append((layer, datatype, db.Box(x0, y0, x1, y1)))

    if expect is None:
        fail(f"{path}: no expect line")
    if not boxes:
        fail(f"{path}: no boxes")
    return expect, top, boxes


def main():
    parser = argparse.ArgumentParser(description="Write a GDS from a case file of boxes.")
    parser.add_argument("case")
    parser.add_argument("gds")
    args = parser.parse_args()

    if not os.path.isfile(args.case):
        fail(f"no case file {args.case}")
    expect, top, boxes = parse(args.case)

    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(top)
    for layer, datatype, box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(args.gds)
    print(f"boxes_gds: {args.gds}: cell {top}, {len(boxes)} boxes, expect {' '.join(expect)}")


if __name__ == "__main__":
    main()
