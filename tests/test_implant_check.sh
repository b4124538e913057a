#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_implant_check.sh   implant check against box cases and kit deck
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
python=${PYTHON_EXE:-python3}
pdk=${PDK_ROOT:-/opt/pdk}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
source tests/expect.sh

cases=tests/cases/implant_check
check=("$python" tests/implant_check.py --limit 100)
rules="lvtn.3a lvtn.3b lvtn.4b lvtn.9 lvtn.13 hvtp.3 hvtp.4 hvtp.5"

# judge FILE: the check's exit and rule names against the case's expect line
judge() {
    local file=$1 name want output status found
    local options=()
    name=$(basename "$file" .txt)
    want=$(sed -n 's/#.*//; s/^expect //p' "$file" | xargs -n 1 | sort | xargs)
    [[ $name == areaid_* ]] && options=(--areaid)
    output=$("${check[@]}" "${options[@]}" "$scratch/$name.gds" 2>&1)
    status=$?
    found=$(sed -n 's/^implant_check: \([^ ]*\) at (.*/\1/p' <<<"$output" | sort -u | xargs)
    echo "$found" >"$scratch/$name.ours"
    if [[ $want == clean ]] && ((status == 0)) && [[ -z $found ]] && grep -q ": clean (" <<<"$output"; then
        echo "as expected"
    elif [[ $want != clean ]] && ((status == 1)) && [[ $found == "$want" ]]; then
        echo "as expected"
    else
        echo "$name wanted '$want', got exit $status and '$found': $output"
        return 1
    fi
}

# agree NAME: the kit deck flags the same of the eight rules as the check
agree() {
    local name=$1 deck ours
    deck=$(sed -n "s/^$name: //p" "$scratch/deck.txt" | xargs -n 1 | sort | xargs)
    ours=$(cat "$scratch/$name.ours")
    if [[ $deck == "$ours" ]]; then
        echo "deck agrees"
    else
        echo "$name: deck flags '$deck', check flags '$ours'"
        return 1
    fi
}

# ------------------------------------------------------------------------
# Case layouts
# ------------------------------------------------------------------------

rule_cases=()
for file in "$cases"/*.txt; do
    name=$(basename "$file" .txt)
    expect 0 "boxes_gds: $scratch/$name.gds" "$python" tests/boxes_gds.py "$file" "$scratch/$name.gds"
    [[ $name == areaid_* ]] || rule_cases+=("$name")
done

# ------------------------------------------------------------------------
# Kit deck, started early as it takes the longest
# ------------------------------------------------------------------------

# Only the FEOL switch is changed. Every rule case is placed 20 um from
# the next under one top cell, and the deck runs once in deep mode, which
# reports each hit in the case cell where it lies.
deck="$scratch/sky130A_feol.lydrc"
sed 's/^FEOL    = false/FEOL    = true/' "$pdk/sky130A/libs.tech/klayout/drc/sky130A.lydrc" >"$deck"
expect 0 "FEOL    = true" grep "^FEOL    = true" "$deck"
"$python" - "$scratch/cases.gds" "${rule_cases[@]/#/$scratch/}" <<'EOF'
import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cases")
for index, base in enumerate(sys.argv[2:]):
    layout.read(base + ".gds")
    name = base.rsplit("/", 1)[-1]
    placed = db.DTrans(db.DVector(20.0 * index, 0.0))
    top.insert(db.DCellInstArray(layout.cell(name).cell_index(), placed))
layout.write(sys.argv[1])
EOF
klayout -b -r "$deck" -rd input="$scratch/cases.gds" -rd report="$scratch/cases.lyrdb" \
    -rd top_cell=cases >"$scratch/deck.log" 2>&1 &
deck_job=$!

# ------------------------------------------------------------------------
# Rule and areaid cases
# ------------------------------------------------------------------------

for file in "$cases"/*.txt; do
    name=$(basename "$file" .txt)
    case $name in
        areaid_no_boundary | areaid_notched_boundary) ;;
        *) expect 0 "as expected" judge "$file" ;;
    esac
done

expect 1 "no cell boundary (235/4) in areaid_no_boundary" \
    "${check[@]}" --areaid "$scratch/areaid_no_boundary.gds"
expect 1 "boundary (235/4) of areaid_notched_boundary is not one rectangle" \
    "${check[@]}" --areaid "$scratch/areaid_notched_boundary.gds"

# ------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------

# Missing layout
expect 1 "no layout" "${check[@]}" "$scratch/absent.gds"

# Garbled layout
echo "not a layout" >"$scratch/garbled.gds"
expect 1 "cannot read" "${check[@]}" "$scratch/garbled.gds"

# Two top cells, then one of them named
"$python" -c 'import sys, klayout.db as db
layout = db.Layout()
for path in sys.argv[2:]:
    layout.read(path)
layout.write(sys.argv[1])' "$scratch/two.gds" "$scratch/lvtn_9_at.gds" "$scratch/lvtn_9_past.gds"
expect 1 "has 2 top cells" "${check[@]}" "$scratch/two.gds"
expect 0 "clean (8 rules)" "${check[@]}" --top lvtn_9_at "$scratch/two.gds"
expect 1 "lvtn.9 at" "${check[@]}" --top lvtn_9_past "$scratch/two.gds"
expect 1 "holds no cell absent" "${check[@]}" --top absent "$scratch/two.gds"

# No layout named
expect 1 "usage" "${check[@]}"

# Garbled case files
printf '# garbled\nexpect lvtn.9\n125/44 0 0 one 1\n' >"$scratch/word.txt"
expect 1 "bad coordinate" "$python" tests/boxes_gds.py "$scratch/word.txt" "$scratch/word.gds"
printf '# garbled\nexpect lvtn.9\nlvtn 0 0 1 1\n' >"$scratch/name.txt"
expect 1 "not LAYER/DATATYPE" "$python" tests/boxes_gds.py "$scratch/name.txt" "$scratch/name.gds"
printf '# garbled\n125/44 0 0 1 1\n' >"$scratch/silent.txt"
expect 1 "no expect line" "$python" tests/boxes_gds.py "$scratch/silent.txt" "$scratch/silent.gds"

# ------------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------------

for cell in eg_inv_1 eg_nand3_1; do
    "${check[@]}" --areaid "build/gds/$cell.gds" | tail -1
    expect 0 "clean (8 rules and areaid.standardc)" "${check[@]}" --areaid "build/gds/$cell.gds"
done

# ------------------------------------------------------------------------
# Kit deck against the check
# ------------------------------------------------------------------------

wait "$deck_job"
if [[ ! -s $scratch/cases.lyrdb ]]; then
    echo "the kit deck with FEOL on wrote no report:"
    tail -20 "$scratch/deck.log"
fi
"$python" - "$rules" "$scratch/cases.lyrdb" "${rule_cases[@]}" >"$scratch/deck.txt" <<'EOF'
import sys
import xml.etree.ElementTree as ElementTree

rules = sys.argv[1].split()
names = sys.argv[3:]
try:
    root = ElementTree.parse(sys.argv[2]).getroot()
except (OSError, ElementTree.ParseError) as error:
    sys.exit(f"no report ({error})")
if root.find("categories") is None or len(root.find("categories")) == 0:
    sys.exit("the report lists no rule")
flagged = {name: set() for name in names}
for item in root.iter("item"):
    rule = item.find("category").text.strip("'")
    cell = item.find("cell").text
    if rule not in rules:
        continue
    if cell not in flagged:
        sys.exit(f"{rule} reported in cell {cell}, which is no case")
    flagged[cell].add(rule)
for name in names:
    print(f"{name}: {' '.join(sorted(flagged[name]))}")
EOF
for name in "${rule_cases[@]}"; do
    expect 0 "deck agrees" agree "$name"
done

summary test_implant_check
