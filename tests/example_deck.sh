#!/usr/bin/env bash
# Example deck at every corner
# Runs examples/two_stages.sp on the committed SPICE view at each corner of the README's table
# "Simulate a cell", with the model, temperature and supply lines of that row in place of the
# deck's, and passes when the deck finds every bit right at both stages. It fails when the table's
# lines disagree with the specification's corners, on a missing view or table row, and when a run
# prints anything but sixteen judged bits.
#   tests/example_deck.sh [CORNER ...]
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
source benches/kit.sh

deck=${EXAMPLE_DECK:-examples/two_stages.sp}
view=${EXAMPLE_VIEW:-spice/ed_ecrl_buf_x1.spice}
guide=${EXAMPLE_GUIDE:-README.md}
runs=${EXAMPLE_RUNS:-build/example}
corners=("$@")
(( ${#corners[@]} > 0 )) || corners=(typ_1p20V_25C slow_1p08V_125C)

fail() {
    echo "example: FAIL, $*" >&2
    exit 1
}

for file in "$deck" "$view" "$guide"; do
    [ -f "$file" ] || fail "$file is missing"
done
case $view in
    /*) ;;
    *) view=$root/$view ;;
esac

for corner in "${corners[@]}"; do
    # Take the corner's three lines from the guide's table
    row=$(grep -E "^\| $corner \|" "$guide" || true)
    [ -n "$row" ] || fail "$guide has no row for $corner in its table of corner lines"
    lines=$(grep -o '`[^`]*`' <<< "$row" | tr -d '`' || true)
    [ "$(grep -c . <<< "$lines")" -eq 3 ] || fail "the row of $corner in $guide does not give three lines"
    model=$(sed -n 1p <<< "$lines")
    temp=$(sed -n 2p <<< "$lines")
    supply=$(sed -n 3p <<< "$lines")

    # Hold the lines to the specification's corner
    process=$(corner_value "$corner" process)
    [ -n "$process" ] || fail "the specification has no corner $corner"
    [ "$model" = ".lib cornerMOSlv.lib mos_$process" ] || fail "$guide gives '$model' for $corner, whose process is $process"
    [ "$temp" = ".temp $(corner_value "$corner" temp)" ] || fail "$guide gives '$temp' for $corner"
    [ "$supply" = ".param vdd=$(corner_value "$corner" vdd)" ] || fail "$guide gives '$supply' for $corner"

    # Write the deck with the corner's lines and the view's full path
    folder=$runs/$corner
    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
    echo "set num_threads=1" >> "$folder/.spiceinit"
    awk -v model="$model" -v temp="$temp" -v supply="$supply" -v view="$view" '
        /^\.include .*ed_ecrl_buf_x1\.spice/ { print ".include " view; next }
        /^\.lib cornerMOSlv\.lib / { print model; next }
        /^\.temp / { print temp; next }
        /^\.param vdd=/ { print supply; next }
        { print }
    ' "$deck" > "$folder/deck.sp"

    # Run it and read its verdict; the deck quits with status 1 when a bit is wrong
    echo "example: running ngspice at $corner in $folder"
    (cd "$folder" && ngspice -b deck.sp > run.out 2>&1) || true
    if grep -qiE '^\s*error|failed' "$folder/run.out"; then
        fail "ngspice stopped at $corner: $(grep -m1 -iE '^\s*error|failed' "$folder/run.out")"
    fi
    judged=$(grep -c '^bit [0-9] stage [12]: sent [01]' "$folder/run.out" || true)
    [ "$judged" -eq 16 ] || fail "the deck judged $judged bits at $corner, not 16"
    grep -q '^two_stages: 0 of 16 bits wrong' "$folder/run.out" ||
        fail "at $corner, $(grep -m1 '^two_stages:' "$folder/run.out" || echo 'no verdict')"
    echo "example: $corner, 16 of 16 bits right"
done
echo "example: PASS"
