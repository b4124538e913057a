#!/usr/bin/env python3
# ------------------------------------------------------------------------
# check_cells.py   every cell of a netlist is the library's
# ------------------------------------------------------------------------

import json
import re
import sys

CELL = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z_][A-Za-z0-9_]*)"?\s*\)\s*\{', re.M)


def fail(message):
    print(f"check_cells: {message}")
    sys.exit(1)


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


def main():
    if len(sys.argv) != 4:
        print("usage: check_cells.py LIBERTY STAT.json TOP")
        sys.exit(2)
    liberty_path, stat_path, top = sys.argv[1:]

    # Library cells
    library = set(CELL.findall(read(liberty_path)))
    if not library:
        fail(f"{liberty_path} defines no cell")

    # Cells of the top module in Yosys's stat -json
    try:
        stat = json.loads(read(stat_path))
        counts = stat["modules"]["\\" + top]["num_cells_by_type"]
    except json.JSONDecodeError as error:
        fail(f"{stat_path} is not JSON: {error.msg} at line {error.lineno}")
    except (KeyError, TypeError):
        fail(f"{stat_path} has no cell counts of module {top}")
    if not isinstance(counts, dict) or not counts:
        fail(f"{stat_path} lists no cell in module {top}")

    # Every type, and its count
    foreign = []
    for cell, count in sorted(counts.items()):
        if not isinstance(count, int) or count < 1:
            fail(f"{stat_path} gives {cell} the count {count!r}")
        if cell not in library:
            foreign.append(f"{cell} ({count})")
    if foreign:
        fail(f"{top} holds cells that are not in {liberty_path}: {', '.join(foreign)}")

    total = sum(counts.values())
    print(f"check_cells: {top} holds {total} cells of {len(counts)} types, all in {liberty_path}")


if __name__ == "__main__":
    main()
