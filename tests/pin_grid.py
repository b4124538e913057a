# ------------------------------------------------------------------------
# pin_grid.py   signal pins reach the kit's li1 track grid
# ------------------------------------------------------------------------

import math
import re
import sys

TRACK_X0, PITCH_X = 0.23, 0.46
TRACK_Y0, PITCH_Y = 0.17, 0.34
EPS = 1e-6


def covers_track(x0, y0, x1, y1):
    kx = math.ceil((x0 - TRACK_X0) / PITCH_X - EPS)
    ky = math.ceil((y0 - TRACK_Y0) / PITCH_Y - EPS)
    return TRACK_X0 + kx * PITCH_X <= x1 + EPS and TRACK_Y0 + ky * PITCH_Y <= y1 + EPS


def read_pins(path):
    """Signal pins of one LEF macro, each with its li1 rectangles."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}")
    if not re.search(r"^\s*MACRO\s+\S+", text, re.M):
        raise ValueError(f"{path} holds no MACRO")
    pins = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        name, body = match.group(1), match.group(2)
        use = re.search(r"\bUSE\s+(\w+)", body)
        if use and use.group(1).upper() in ("POWER", "GROUND"):
            continue
        rects, layer = [], None
        for line in body.splitlines():
            words = line.replace(";", " ").split()
            if not words:
                continue
            if words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT":
                try:
                    box = [float(v) for v in words[1:5]]
                except ValueError:
                    raise ValueError(f"{path}: pin {name}: unreadable line '{line.strip()}'")
                if len(box) != 4:
                    raise ValueError(f"{path}: pin {name}: unreadable line '{line.strip()}'")
                if layer == "li1":
                    rects.append(box)
        pins[name] = rects
    if not pins:
        raise ValueError(f"{path} holds no signal pin")
    return pins


def main(paths):
    if not paths:
        print("pin_grid: usage: pin_grid.py CELL.lef ...")
        return 1
    bad = 0
    for path in paths:
        try:
            pins = read_pins(path)
        except ValueError as error:
            print(f"pin_grid: {error}")
            bad += 1
            continue
        for name, rects in sorted(pins.items()):
            if not any(covers_track(*box) for box in rects):
                print(f"pin_grid: {path}: pin {name} covers no li1 track point")
                bad += 1
    print(f"pin_grid: {len(paths)} LEF files, {bad} problems")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
