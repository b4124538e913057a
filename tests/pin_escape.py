# ------------------------------------------------------------------------
# pin_escape.py   a wire can leave every signal pin
# ------------------------------------------------------------------------

# An access point of OpenROAD's pin_access needs room for an mcon pad on
# the pin, but the router must also go on from that pad: up through a
# via1 pad, or along met1 out of the cell. A pad walled in by in-cell met1
# is reported as an access point, and detailed routing then shorts there.

import re
import sys

import klayout.db as db

DBU = 1000
M1_SPACE = 140
M1_WIDTH = 140
MCON = 170
MCON_PAD = (230, 290)
VIA1_PAD = (260, 320)
SUPPLY = ("POWER", "GROUND")

# A shape that fits exactly leaves a centre set of zero area, which
# KLayout drops. Each shrink is one database unit short, so an exact fit
# passes and a fit 2 nm short still fails.
SLACK = 1


def fail(message):
    raise ValueError(message)


def box(words, path, line):
    try:
        values = [round(float(v) * DBU) for v in words[1:5]]
    except ValueError:
        fail(f"{path}: unreadable line '{line.strip()}'")
    if len(values) != 4 or len(words) != 5:
        fail(f"{path}: unreadable line '{line.strip()}'")
    return db.Box(*values)


def read_shapes(path, body, shapes):
    """li1 and met1 rectangles of one PIN or OBS body, by layer."""
    layer = None
    for line in body.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            if layer is None:
                fail(f"{path}: RECT before any LAYER")
            if layer in ("li1", "met1"):
                shapes.setdefault(layer, db.Region()).insert(box(words, path, line))
        elif words[0] not in ("PORT", "END", "DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA",
                              "ANTENNADIFFAREA", "CLASS"):
            fail(f"{path}: unreadable line '{line.strip()}'")


def read_macro(path):
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    macro = re.search(r"^\s*MACRO\s+(\S+)", text, re.M)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not macro or not size:
        fail(f"{path} holds no MACRO with a SIZE")
    width = round(float(size.group(1)) * DBU)
    height = round(float(size.group(2)) * DBU)

    pins = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = match.group(1), match.group(2)
        use = re.search(r"\bUSE\s+(\w+)", body)
        shapes = {}
        read_shapes(path, body, shapes)
        pins[name] = (use.group(1).upper() if use else "SIGNAL", shapes)
    obstruction = {}
    found = re.search(r"^\s*OBS\s*\n(.*?)^\s*END\s*$", text, re.M | re.S)
    if found:
        read_shapes(path, found.group(1), obstruction)
    if not any(use not in SUPPLY for use, _ in pins.values()):
        fail(f"{path} holds no signal pin")
    return macro.group(1), width, height, pins, obstruction


def centres(region, size):
    """Centres where a size[0] x size[1] box, in either turn, lies in region."""
    across, along = size
    result = db.Region()
    for dx, dy in ((across, along), (along, across)):
        result += region.sized(-(dx // 2 - SLACK), -(dy // 2 - SLACK), 2)
    return result.merged()


def escapes(width, height, pin, others):
    """Whether a wire from the pin reaches a via1 pad or a side of the cell."""
    _, shapes = pin
    world = db.Region(db.Box(-2 * width, -M1_SPACE, 3 * width, height + M1_SPACE))
    free = world - others.sized(M1_SPACE)
    if "met1" in shapes:
        free = (free + shapes["met1"]).merged()
    wires = free.sized(-(M1_WIDTH // 2 - SLACK)).merged()

    # Starting points: the pin's own met1, or an mcon pad on its li1
    start = db.Region()
    if "li1" in shapes:
        mcon_at = shapes["li1"].sized(-(MCON // 2 - SLACK))
        start += mcon_at & centres(free, MCON_PAD)
    if "met1" in shapes:
        start += shapes["met1"].sized(-(M1_WIDTH // 2 - SLACK))
    if start.is_empty():
        return "no mcon pad fits on the pin"

    reach = wires.interacting(start)
    if not (reach & centres(free, VIA1_PAD)).is_empty():
        return None
    sides = db.Region(db.Box(-2 * width, 0, 0, height)) + db.Region(db.Box(width, 0, 3 * width, height))
    if not (reach & sides).is_empty():
        return None
    return "no via1 pad fits on met1 reached from the pin, and met1 cannot leave the cell"


def main(paths):
    if not paths:
        print("pin_escape: usage: pin_escape.py CELL.lef ...")
        return 1
    problems = 0
    for path in paths:
        try:
            name, width, height, pins, obstruction = read_macro(path)
        except ValueError as error:
            print(f"pin_escape: {error}")
            return 1
        for pin_name, pin in sorted(pins.items()):
            if pin[0] in SUPPLY:
                continue
            others = db.Region()
            for other_name, (_, shapes) in pins.items():
                if other_name != pin_name and "met1" in shapes:
                    others += shapes["met1"]
            if "met1" in obstruction:
                others += obstruction["met1"]
            reason = escapes(width, height, pin, others.merged())
            if reason:
                problems += 1
                print(f"pin_escape: {name}/{pin_name}: {reason}")
            else:
                print(f"pin_escape: {name}/{pin_name} escapes")
    print(f"pin_escape: {problems} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
