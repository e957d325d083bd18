#!/usr/bin/env bash
# Block flow judge
# Reads the log of flow/block.tcl and passes only when the flow wrote its block, every check printed
# a pass, and global_route counted as many clock nets as OpenSTA. Usage: flow/judge.sh LOG
set -uo pipefail
log=${1:-}
checks="phase_nets fill grid_vias clock_nets timing routing access"

fail() {
    echo "block: FAIL: $*"
    exit 1
}

[ -f "$log" ] || fail "the flow log ${log:-(none)} is missing"
name=$(sed -n 's/^flow: \(.*\) written$/\1/p' "$log")
[ -n "$name" ] || fail "the flow did not write the block, see $log"

# Judge every check's line
failed=0
for check in $checks; do
    line=$(grep -E "^check: $check: (pass|fail):" "$log")
    case "$line" in
        "check: $check: pass:"*) ;;
        "check: $check: fail:"*) echo "block: the check $check failed"; failed=1 ;;
        *) echo "block: the check $check printed no verdict"; failed=1 ;;
    esac
done

# Compare global_route's count of clock nets with OpenSTA's
routed=$(sed -n 's/.*GRT-0019\] Found \([0-9]*\) clock nets\..*/\1/p' "$log")
timed=$(sed -n 's/^clock nets: \([0-9]*\):.*/\1/p' "$log")
if [ -z "$routed" ] || [ -z "$timed" ]; then
    echo "block: global_route or OpenSTA printed no count of clock nets"
    failed=1
elif [ "$routed" != "$timed" ]; then
    echo "block: global_route found $routed clock nets, and OpenSTA $timed"
    failed=1
else
    echo "block: global_route found $routed clock nets, as OpenSTA does"
fi
[ $failed -eq 0 ] || fail "$name, see $log"
echo "block: PASS: $name"
