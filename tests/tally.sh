# Case tally for test scripts
# Sourced by the case scripts of the benches. Set tally_name before calling pass, miss or tally.

passed=0
failed=0

# Count a case that came out as it should
pass() {
    echo "$tally_name: PASS $*"
    passed=$((passed + 1))
}

# Count a case that did not
miss() {
    echo "$tally_name: FAIL $*"
    failed=$((failed + 1))
}

# Prints the last value that a run printed under a name, or nothing
printed() {
    awk -v name="$2" '$1 == name && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { value = $3 } END { if (value != "") print value }' "$1"
}

# Prints the counts, and gives status 1 when a case failed
tally() {
    echo "$tally_name: $passed passed, $failed failed"
    [ "$failed" -eq 0 ]
}
