#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_sweep.sh   cases of the PCell sweep script
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
pdk=${PDK_ROOT:-/opt/pdk}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
cases=tests/cases/sweep_script

sweep() {
    EG_ROOT=$PWD EG_SWEEP=$1 EG_SWEEP_OUT=$scratch/out timeout 120 \
        magic -dnull -noconsole -rcfile "$pdk/sky130A/libs.tech/magic/sky130A.magicrc" \
        tests/sweep_build.tcl </dev/null
}

# Lists that must be refused
expect 1 "no instance list"                   sweep $cases/missing.txt
expect 1 "line 3 has not the 8 fields"        sweep $cases/garbled.txt
expect 1 "width 0.415 um is under the least"  sweep $cases/narrow.txt
expect 1 "unknown device 'nokit_fet'"         sweep $cases/nokit.txt
expect 1 "repeats the name nlvt_twice"        sweep $cases/repeated.txt
expect 1 "lists no instance"                  sweep $cases/empty.txt
expect 1 "contacts '0,5' is not"              sweep $cases/columns.txt
expect 1 "width 0.423 um is off the 0.005 um"  sweep $cases/off_grid.txt

# The least width is drawn
expect 0 "1 instances drawn"                  sweep $cases/least.txt
expect 0 "nlvt_least.gds"                     ls $scratch/out/gds

# Schematics come from the parameters alone; the first lines name their source
for cell in nlvt_w042_l015_f3_ends pfet_w077_l015_f2_drn; do
    expect 0 "" cmp <(tail -n +2 tests/cases/pcell_sweep/expected/$cell.cdl) \
        <(tail -n +2 build/sweep/cdl/$cell.cdl)
done

# The configuration signs off exactly the instances that the sweep draws
listed=$(python3 -c 'import sys, tomllib
print("\n".join(sorted(tomllib.load(open(sys.argv[1], "rb"))["library"]["cells"])))' \
    signoff/eg_pcells.toml)
expect 0 "" diff <(LC_ALL=C sort build/sweep/instances.txt) <(echo "$listed")

summary test_sweep
