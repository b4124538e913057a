#!/usr/bin/env bash
# ------------------------------------------------------------------------
# run_magic_test.sh   run one Magic test script and judge it
# ------------------------------------------------------------------------

set -u

if [ $# -ne 1 ]; then
    echo "usage: $0 TEST.tcl" >&2
    exit 2
fi

# Paths
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [ ! -f "$1" ]; then
    echo "run_magic_test: no test script '$1'" >&2
    exit 1
fi
test_script=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
name=$(basename "$test_script")

# Tools
if ! command -v magic >/dev/null 2>&1; then
    echo "run_magic_test: magic is not on PATH" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ]; then
    echo "run_magic_test: PDK_ROOT is not set" >&2
    exit 1
fi
rcfile=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
if [ ! -f "$rcfile" ]; then
    echo "run_magic_test: no Magic startup file at $rcfile" >&2
    exit 1
fi

# Magic's exit status says nothing about the tests, so only the summary
# line that the script prints is trusted.
cd "$root" || exit 1
output=$(EG_ROOT=$root timeout -k 10 120 magic -dnull -noconsole \
    -rcfile "$rcfile" "$test_script" </dev/null 2>&1)
status=$?

grep -E '^(FAIL|test_)' <<<"$output"

if [ $status -eq 124 ] || [ $status -eq 137 ]; then
    echo "run_magic_test: $name timed out after 120 s" >&2
    exit 1
fi

summaries=$(grep -Ec '^test_[A-Za-z0-9_]+: [0-9]+ passed, [0-9]+ failed$' <<<"$output")
if [ "$summaries" -ne 1 ]; then
    echo "run_magic_test: $name printed $summaries summary lines, not one (Magic exit status $status)" >&2
    echo "$output" | tail -n 20 >&2
    exit 1
fi

summary=$(grep -E '^test_[A-Za-z0-9_]+: [0-9]+ passed, [0-9]+ failed$' <<<"$output")
passed=$(sed -E 's/^.*: ([0-9]+) passed, ([0-9]+) failed$/\1/' <<<"$summary")
failed=$(sed -E 's/^.*: ([0-9]+) passed, ([0-9]+) failed$/\2/' <<<"$summary")

if [ "$failed" -ne 0 ] || grep -q '^FAIL' <<<"$output"; then
    echo "run_magic_test: $name failed" >&2
    exit 1
fi
if [ "$passed" -lt 1 ]; then
    echo "run_magic_test: $name passed no cases" >&2
    exit 1
fi
exit 0
