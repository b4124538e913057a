#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_pin_access.sh   cases of the pin-access test
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
cases=tests/cases/pin_access
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
check=(tclsh tests/pin_access.tcl)

# Least access points, just inside and just past the limit of one
expect 0 "eg_inv_1     A    least  2 access points" "${check[@]}" --lef-dir $cases/inside eg_inv_1
expect 1 "eg_inv_1/A has no access point in 12 of 12" "${check[@]}" --lef-dir $cases/past eg_inv_1

# Inputs that must fail
expect 1 "no LEF for eg_inv_1"               "${check[@]}" --lef-dir "$scratch" eg_inv_1
expect 1 "eg_inv_1 is missing from the array" "${check[@]}" --lef-dir $cases/renamed eg_inv_1
expect 1 "has signal pins 'B Y' in its LEF"  "${check[@]}" --lef-dir $cases/pins eg_inv_1
expect 1 "did not complete"                  "${check[@]}" --lef-dir $cases/garbled eg_inv_1
expect 1 "not in the cell catalogue"         "${check[@]}" --lef-dir $cases/inside eg_nosuch_1
expect 0 "over 8 placements"                 "${check[@]}" --lef-dir $cases/inside --offsets 4 eg_inv_1
expect 1 "under the 4 site offsets"          "${check[@]}" --lef-dir $cases/inside --offsets 3 eg_inv_1
expect 1 "unknown option"                    "${check[@]}" --lef $cases/inside eg_inv_1
expect 1 "openroad is not on PATH"           env PATH=/usr/bin:/bin "${check[@]}" --lef-dir $cases/inside eg_inv_1
expect 1 "no platform file"                  env FLOW_HOME="$scratch/noflow" "${check[@]}" --lef-dir $cases/inside eg_inv_1

# Lines of one run
units() {
    printf 'source tests/pin_access.tcl\nif {[catch {puts [%s]} message]} {puts $message; exit 1}\n' "$1" | tclsh
}
expect 0 "^a/A 2$" units "access::least [dict create a/A 3] [dict create a/A 2]"
expect 0 "^a/A 2$" units "access::least [dict create a/A 2] [dict create a/A 3]"
done_line="pin_access_run: done R0 0"
expect 1 "unreadable line" units "access::parse {pin_access_run: count eg_inv_1 A x} eg_inv_1 R0 0"
expect 1 "unreadable line" units "access::parse {pin_access_run: counted eg_inv_1 A 3} eg_inv_1 R0 0"
expect 1 "did not complete" units "access::parse {pin_access_run: placed eg_inv_1} eg_inv_1 R0 0"
expect 1 "unreadable line" units "access::parse {pin_access_run: done R0 1} eg_inv_1 R0 0"
expect 1 "the run stopped: no site" units "access::parse {pin_access_run: error no site} eg_inv_1 R0 0"

summary test_pin_access
