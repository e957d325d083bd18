#!/usr/bin/env bash
# Rule S1 of ed_cmos2ecrl in OpenSTA and in the Verilog model
# Usage: tests/entry_rule.sh CASE [CORNER]
#   legal        D changes 2 ns after phase 0 falls, with the rule: no violation
#   midhold      D changes 5 ns after phase 0 rises, in the middle of hold, with the rule: a violation
#   before_fall  D changes 0.1 ns before phase 0 falls, with the rule: a violation
#   unruled      D changes in the middle of hold without the rule, which OpenSTA passes
#   no_rule      the rule's file is missing: the test stops
#   model        the Verilog model keeps its bit when D keeps the rule, and loses it otherwise
# CORNER names the Liberty of build/lib (default typ_1p20V_25C). ENTRY_MODEL names another model.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
export ED_CASES=$root/tests/cases/entry_rule
case=${1:-}
corner=${2:-typ_1p20V_25C}
runs=${ENTRY_RUNS:-$root/build/entry-rule}/$case-$corner
rule=$root/flow/ed_cmos2ecrl.sdc
rule_name="entry rule"
source "$root/tests/sta_rule.sh"

rm -rf "$runs"
mkdir -p "$runs"
echo "entry rule: $case at $corner"

# Simulate the model in Icarus, which must not warn
if [ "$case" = model ]; then
    model=${ENTRY_MODEL:-$root/build/verilog/ed_cmos2ecrl.v}
    [ -f "$model" ] || fail "$model is missing"
    iverilog -g2012 -o "$runs/model.vvp" "$ED_CASES/model_tb.v" "$model" > "$runs/compile.out" 2>&1 || fail "iverilog failed, see $runs/compile.out"
    [ -s "$runs/compile.out" ] && fail "iverilog warned, see $runs/compile.out"
    vvp -n "$runs/model.vvp" > "$runs/run.out" 2>&1 || fail "vvp failed, see $runs/run.out"
    cat "$runs/run.out"
    for expected in "held 1 0" "taken 0 1" "flipped x x"; do
        grep -qx "$expected" "$runs/run.out" || fail "the model did not print '$expected'"
    done
    echo "entry rule: PASS: the model keeps its bit under the rule, and loses it after a change in hold"
    exit 0
fi

# Set the time of the change, and whether the rule is read
export ED_RULE=$rule
case "$case" in
    legal) export ED_LAUNCH=13.5; expected=met ;;
    midhold) export ED_LAUNCH=8.5; expected=violated ;;
    before_fall) export ED_LAUNCH=11.4; expected=violated ;;
    unruled) export ED_LAUNCH=8.5; export ED_RULE=""; expected=met ;;
    no_rule) export ED_LAUNCH=13.5; export ED_RULE=$runs/none.sdc; expected=met ;;
    *) echo "entry rule: unknown case '$case'"; exit 2 ;;
esac
export ED_LIB=$root/build/lib/ed_$corner.lib
need_files "$ED_LIB"
[ -z "$ED_RULE" ] || need_files "$ED_RULE"

# Time the pair, then read the two slacks
run_sta "$ED_CASES/timing.tcl"
read_slack setup setup
read_slack hold hold
echo "entry rule: D changes at $ED_LAUNCH ns; worst setup slack $setup ns, hold $hold ns"
if awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s < 0 || h < 0) }'; then found=violated; else found=met; fi
[ "$found" = "$expected" ] || fail "the checks at D were $found, and the case expects them $expected"
echo "entry rule: PASS: $case, $found as expected"
