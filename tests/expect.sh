# ------------------------------------------------------------------------
# expect.sh   shared case harness for the shell tests
# ------------------------------------------------------------------------

passed=0
failed=0

# expect STATUS TEXT COMMAND...: COMMAND exits with STATUS (0, or any
# failure for 1) and prints TEXT
expect() {
    local want=$1 text=$2
    shift 2
    local output status
    output=$("$@" 2>&1)
    status=$?
    if { ((want == 0 && status == 0)) || ((want != 0 && status != 0)); } \
        && grep -q -- "$text" <<<"$output"; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL $*: exit $status, wanted $want and '$text', got: $(tail -c 300 <<<"$output")"
    fi
}

# summary NAME: the closing line, and the script's status
summary() {
    echo "$1: $passed passed, $failed failed"
    ((failed == 0))
}
