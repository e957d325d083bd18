#!/usr/bin/env bash
# pipe16_skew bench runner
# signoff runs this once for each corner. It completes benches/pipe16_skew.sp with the corner's
# models and the extracted ed_pcg_tg, runs ngspice on one thread in $SIGNOFF_DIR, and prints the
# bench's figures. The deck reads the routed block that `make block` extracted.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/kit.sh"
block=${PIPE16_BLOCK:-$root/build/blocks/ed_pipe16}
body=${PIPE16_DECK:-$root/benches/pipe16_skew.sp}
figures=(phase_skew_ps phase_skew_a_ps phase_skew_b_ps)
for line in a0 a1 a2 a3 b0 b1 b2 b3; do
    figures+=("${line}_rise_delay_ps" "${line}_fall_delay_ps" "${line}_rise_switch_ps" "${line}_fall_switch_ps")
done
for phase in 0 1 2 3; do figures+=("pc${phase}_line_ff"); done

fail() {
    echo "pipe16_skew: FAIL: $*"
    exit 1
}

# Check the inputs
for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$body" "$block/ed_pipe16.rc.spice" "$block/pipe16_taps.inc"; do
    [ -f "$file" ] || fail "$file is missing"
done

# Write the deck: the corner, the cells, and the bench with the block's folder in place of $ROOT
cd "$SIGNOFF_DIR" || fail "$SIGNOFF_DIR is missing"
kit_folder .
{
    echo "* ed_pipe16 phase-to-phase skew at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e '1d' -e '/^\.param vdd=/d' -e "s#\$ROOT/build/blocks/ed_pipe16#$block#g" "$body"
} > pipe16_skew.deck.sp

# Run it and print the figures, failing on any that is missing
ngspice -b pipe16_skew.deck.sp > pipe16_skew.out 2>&1 || fail "ngspice failed at $SIGNOFF_CORNER, see $SIGNOFF_DIR/pipe16_skew.out"

# Stop where ngspice dropped a line of the deck, which it does with a warning alone
if grep -Eq "^(Error|Warning: .*ignored)" pipe16_skew.out; then
    fail "ngspice failed at $SIGNOFF_CORNER: $(grep -Em1 "^(Error|Warning: .*ignored)" pipe16_skew.out)"
fi
: > figures.txt
for name in "${figures[@]}"; do
    value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3; exit }' pipe16_skew.out)
    [[ "$value" =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "the figure $name was not measured at $SIGNOFF_CORNER, see $SIGNOFF_DIR/pipe16_skew.out"
    echo "$name = $value" >> figures.txt
done
cat figures.txt
