# OpenSTA rule checks
# Sourced by the rule tests, which time a small case with an OpenSTA script and judge the slacks
# that it prints as "RULE: worst KIND slack VALUE ns". Set rule_name and runs before calling these.

# Stop the test with a message
fail() {
    echo "$rule_name: FAIL: $*"
    exit 1
}

# Stop at the first missing file
need_files() {
    local file
    for file in "$@"; do
        [ -f "$file" ] || fail "$file is missing"
    done
}

# Run an OpenSTA script in the run folder, and stop where it fails or complains
run_sta() {
    command -v sta > /dev/null || fail "sta is not on PATH"
    (cd "$runs" && sta -no_init -exit "$1" > sta.out 2>&1) || fail "sta stopped, see $runs/sta.out"
    grep -E "^(Warning|Error)" "$runs/sta.out" && fail "sta complained, see $runs/sta.out"
}

# Set a variable to the slack that the run printed for a kind of check
# OpenSTA gives a slack of 1e30 where it times no path at all, which stops the test as a missing
# slack does.
read_slack() {
    local variable=$1 kind=$2 value
    value=$(sed -n "s/^$rule_name: worst $kind slack \(.*\) ns\$/\1/p" "$runs/sta.out")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "sta printed no $kind slack, see $runs/sta.out"
    awk -v slack="$value" 'BEGIN { exit !(slack > 1e29) }' && fail "sta timed no $kind, see $runs/sta.out"
    printf -v "$variable" %s "$value"
}
