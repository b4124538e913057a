#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_pin_grid.sh   cases of the pin track-grid check
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
cases=tests/cases/pin_grid
check=(python3 tests/pin_grid.py)

expect 0 "0 problems"                 "${check[@]}" $cases/on_edge.lef
expect 1 "covers no li1 track point"  "${check[@]}" $cases/just_off.lef
expect 1 "covers no li1 track point"  "${check[@]}" $cases/y_just_off.lef
expect 1 "covers no li1 track point"  "${check[@]}" $cases/met1_only.lef
expect 1 "unreadable line"            "${check[@]}" $cases/garbled.lef
expect 1 "holds no MACRO"             "${check[@]}" $cases/no_macro.lef
expect 1 "cannot read"                "${check[@]}" $cases/missing.lef
expect 1 "usage"                      "${check[@]}"
expect 1 "1 problems"                 "${check[@]}" $cases/on_edge.lef $cases/just_off.lef

summary test_pin_grid
