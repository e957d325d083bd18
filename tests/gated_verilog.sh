#!/usr/bin/env bash
# Gated stage in Verilog
# Runs tests/cases/verilog/gated_tb.v in Icarus Verilog on the models of ed_pcg_tg and
# ed_ecrl_buf_x1, and fails unless the stage gives its bit while enabled, both outputs low while
# gated, and never an unknown level. GATED_SWITCH_MODEL and GATED_STAGE_MODEL name other models.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
switch=${GATED_SWITCH_MODEL:-$root/verilog/ed_pcg_tg.v}
stage=${GATED_STAGE_MODEL:-$root/verilog/ed_ecrl_buf_x1.v}
bench=$root/tests/cases/verilog/gated_tb.v
runs=${GATED_RUNS:-$root/build/gated}

fail() {
    echo "gated: FAIL: $*"
    exit 1
}

for file in "$switch" "$stage" "$bench"; do
    [ -f "$file" ] || fail "$file is missing"
done
command -v iverilog > /dev/null || fail "iverilog is not on PATH"
mkdir -p "$runs"

# Compile and run the bench
echo "gated: running $bench on $switch and $stage"
iverilog -g2012 -o "$runs/gated.vvp" "$bench" "$switch" "$stage" > "$runs/iverilog.log" 2>&1 || fail "iverilog could not compile, see $runs/iverilog.log"
vvp -n "$runs/gated.vvp" > "$runs/run.log" 2>&1 || fail "vvp failed, see $runs/run.log"
grep '^gated: cycle' "$runs/run.log" || true

# Read the totals
totals=$(grep -E '^gated: [0-9]+ of [0-9]+ checks wrong, [0-9]+ unknown levels$' "$runs/run.log") || fail "the bench printed no totals, see $runs/run.log"
read -r wrong checks unknown < <(sed -E 's/^gated: ([0-9]+) of ([0-9]+) checks wrong, ([0-9]+) unknown levels$/\1 \2 \3/' <<< "$totals")
echo "$totals"
(( checks == 9 )) || fail "the bench made $checks checks, not 9"
(( wrong == 0 && unknown == 0 )) || fail "$wrong of $checks checks wrong and $unknown unknown levels"
echo "gated: PASS"
