#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_pin_grid.sh   cases of the pin track-grid check
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
cases=tests/cases/pin_grid
passed=0
failed=0

# expect STATUS TEXT FILE...: pass (0) or fail (1), saying TEXT
expect() {
    local want=$1 text=$2
    shift 2
    local output status
    output=$(python3 tests/pin_grid.py "$@" 2>&1)
    status=$?
    if ((status == want)) && grep -q -- "$text" <<<"$output"; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL $*: exit $status, wanted $want and '$text', got: $output"
    fi
}

expect 0 "0 problems"                 $cases/on_edge.lef
expect 1 "covers no li1 track point"  $cases/just_off.lef
expect 1 "covers no li1 track point"  $cases/y_just_off.lef
expect 1 "covers no li1 track point"  $cases/met1_only.lef
expect 1 "unreadable line"            $cases/garbled.lef
expect 1 "holds no MACRO"             $cases/no_macro.lef
expect 1 "cannot read"                $cases/missing.lef
expect 1 "usage"
expect 1 "1 problems"                 $cases/on_edge.lef $cases/just_off.lef

echo "test_pin_grid: $passed passed, $failed failed"
((failed == 0))
