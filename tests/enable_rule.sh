#!/usr/bin/env bash
# Enable rule of ed_pcg_tg in OpenSTA
# Usage: tests/enable_rule.sh CASE [CORNER]
#   legal         en2 changes 2 ns into the wait of phase 2, with the rule: no violation
#   midevaluate   en2 changes in the middle of evaluate, with the rule: a setup violation
#   midrecover    en2 changes in the middle of recover, with the rule: a hold violation
#   before_wait   en2 changes 0.1 ns before the wait starts, with the rule: a hold violation
#   after_wait    en2 changes 0.1 ns after the wait ends, with the rule: a setup violation
#   unruled       en2 changes in the middle of evaluate without the rule, which OpenSTA passes
#   no_liberty    the ed Liberty is missing: the test stops
#   no_netlist    the netlist is missing: the test stops
#   tied_off      a copy of the netlist ties EN of gate2 high, so no gating check is timed: the test stops
#   no_delay      en2 has no input delay, so no gating check is timed: the test stops
# CORNER names the Liberty of build/lib and the kit's of the same corner (default typ_1p20V_25C).
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
case=${1:-}
corner=${2:-typ_1p20V_25C}
runs=${ENABLE_RUNS:-$root/build/enable-rule}/$case-$corner
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
rule_name="enable rule"
source "$root/tests/sta_rule.sh"

# Slacks may part from the waveform's values by this much, in ns
tolerance=0.05

rm -rf "$runs"
mkdir -p "$runs"
echo "enable rule: $case at $corner"

# Read ed_mix as the block flow does, with the rule by way of ED_FLOW_DIR
export ED_LIB=$root/build/lib/ed_$corner.lib
export ED_KIT_LIB=$kit/lib/sg13g2_stdcell_$corner.lib
export ED_NETLIST=$root/flow/ed_mix/ed_mix.v
export ED_CONSTRAINTS=$root/flow/ed_mix/ed_mix.sdc
export ED_FLOW_DIR=$root/flow

# Set the time of the change and the open interval, where the gating check passes a change, both
# modulo 20 ns. The rule opens the wait of phase 2, from the end of its recover at 5 ns to the start
# of its evaluate at 10 ns. Without the rule the check has no margin, and it opens from the fall of
# pc2 at 1.5 ns to its rise at 13.5 ns.
open_from=5
open_to=10
case "$case" in
    legal) export ED_CHANGE=7; expected=met ;;
    midevaluate) export ED_CHANGE=12.5; expected="violated on setup" ;;
    midrecover) export ED_CHANGE=22.5; expected="violated on hold" ;;
    before_wait) export ED_CHANGE=4.9; expected="violated on hold" ;;
    after_wait) export ED_CHANGE=10.1; expected="violated on setup" ;;
    unruled) export ED_CHANGE=12.5; open_from=1.5; open_to=13.5; expected=met ;;
    no_liberty) export ED_CHANGE=7; ED_LIB=$runs/none.lib; expected=stopped ;;
    no_netlist) export ED_CHANGE=7; ED_NETLIST=$runs/none.v; expected=stopped ;;
    tied_off) export ED_CHANGE=7; expected=stopped ;;
    no_delay) export ED_CHANGE=none; expected=stopped ;;
    *) echo "enable rule: unknown case '$case'"; exit 2 ;;
esac
need_files "$ED_LIB" "$ED_KIT_LIB" "$ED_NETLIST" "$ED_CONSTRAINTS" "$ED_FLOW_DIR/ed_cmos2ecrl.sdc" "$ED_FLOW_DIR/ed_pcg_tg.sdc"

# Leave the rule out of a copy of the flow folder for the control
if [ "$case" = unruled ]; then
    mkdir -p "$runs/flow"
    ln -s "$ED_FLOW_DIR/ed_cmos2ecrl.sdc" "$runs/flow/ed_cmos2ecrl.sdc"
    echo "# Enable rule left out" > "$runs/flow/ed_pcg_tg.sdc"
    ED_FLOW_DIR=$runs/flow
fi

# Tie EN of gate2 high in a copy of the netlist
if [ "$case" = tied_off ]; then
    sed 's/\(ed_pcg_tg gate2 (.*\)\.EN(en2)/\1.EN(1'"'"'b1)/' "$ED_NETLIST" > "$runs/ed_mix.v"
    grep -q "ed_pcg_tg gate2 (.*\.EN(1'b1)" "$runs/ed_mix.v" || fail "the copy of $ED_NETLIST still drives EN of gate2 from en2"
    ED_NETLIST=$runs/ed_mix.v
fi

# Time ed_mix, then read the two gating slacks
run_sta "$root/tests/cases/enable_rule/timing.tcl"
grep "^enable rule: " "$runs/sta.out"
read_slack setup "gating setup"
read_slack hold "gating hold"

# Work out the slacks from the waveform. Every change here lies between a fall of pc2 at 1.5 ns and the next
# at 21.5 ns, modulo 20 ns. OpenSTA takes both checks against that first fall and the rise after it
# at 13.5 ns, so the setup slack is the time from the change to the end of the open interval, and
# the hold slack the time from its start to the change. Under the rule a change at 7 ns thus has a
# setup slack of 10 - 7 = 3 ns and a hold slack of 7 - 5 = 2 ns.
read -r waveform_setup waveform_hold < <(awk -v change="$ED_CHANGE" -v from="$open_from" -v to="$open_to" 'BEGIN {
    change -= 20 * int(change / 20)
    printf "%.3f %.3f\n", to - change, change - from
}')
echo "enable rule: from the waveform, gating setup slack $waveform_setup ns, hold $waveform_hold ns"
awk -v s="$setup" -v h="$hold" -v hs="$waveform_setup" -v hh="$waveform_hold" -v t="$tolerance" \
    'BEGIN { exit !((s - hs) ^ 2 > t ^ 2 || (h - hh) ^ 2 > t ^ 2) }' &&
    fail "the slacks part from the waveform's values by more than $tolerance ns"
echo "enable rule: the slacks agree with the waveform's values within $tolerance ns"

# Name the checks that failed
failed=$(awk -v s="$setup" -v h="$hold" 'BEGIN {
    if (s < 0 && h < 0) print "setup and hold"
    else if (s < 0) print "setup"
    else if (h < 0) print "hold"
}')
if [ -n "$failed" ]; then found="violated on $failed"; else found=met; fi
[ "$found" = "$expected" ] || fail "the gating checks at gate2 were $found, and the case expects them $expected"
echo "enable rule: PASS: $case, $found as expected"
