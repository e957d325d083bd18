#!/usr/bin/env bash
# Phase energy hand check
# Runs the energy measure of benches/ecrl_chain.sp on a resistor in series with a capacitor and
# compares it with the closed form for a trapezoidal phase, two linear ramps a cycle. It fails
# unless the two agree within 2 percent, and on a missing output or a failed measure.
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
source benches/kit.sh

bench=${ENERGY_BENCH:-benches/ecrl_chain.sp}
deck=${ENERGY_DECK:-tests/cases/energy/rc.sp}
folder=${ENERGY_RUNS:-build/energy}
tolerance_pct=2

fail() {
    echo "energy: $*" >&2
    exit 1
}

# Read SPICE numbers with their scale suffixes
spice_number=$(< tests/spice_number.awk)

for file in "$bench" "$deck"; do
    [ -f "$file" ] || fail "$file is missing"
done

# Check that the deck keeps the bench's phase source and energy measure
shared='^(vpc2 |\.meas tran (phase_energy|energy_fj) )'
bench_lines=$(grep -E "$shared" "$bench" || true)
deck_lines=$(grep -E "$shared" "$deck" || true)
[ "$(grep -c . <<< "$bench_lines")" -eq 3 ] || fail "$bench has no single phase source vpc2 and energy measure"
[ "$bench_lines" = "$deck_lines" ] || fail "the phase source or the energy measure of $deck differs from $bench"

# Read the values of the closed form and the measure's window from the deck
echo "energy: reading R, C, the peak, the ramps and the window from $deck"
read -r resistance capacitance peak rise fall start stop < <(awk "$spice_number"'
    tolower($1) == ".param" {
        for (i = 2; i <= NF; i++) {
            split($i, pair, "=")
            param[tolower(pair[1])] = number(pair[2])
        }
    }
    $1 == "vpc2" {
        line = $0
        sub(/.*pwl\(/, "", line)
        sub(/\).*/, "", line)
        split(line, point, " ")
        rise = number(point[3]) - number(point[1])
        fall = number(point[7]) - number(point[5])
    }
    $1 == ".meas" && $3 == "phase_energy" {
        for (i = 4; i <= NF; i++) {
            split($i, pair, "=")
            window[pair[1]] = number(pair[2])
        }
    }
    END {
        print param["resistance"], param["capacitance"], param["vdd"], rise, fall, window["from"], window["to"]
    }' "$deck") || true
for value in "$resistance" "$capacitance" "$peak" "$rise" "$fall" "$start" "$stop"; do
    [[ $value =~ ^[0-9.eE+-]+$ ]] || fail "$deck lacks resistance, capacitance, vdd, a readable vpc2 ramp or the window of phase_energy"
done
awk -v rise="$rise" -v fall="$fall" 'BEGIN { exit !(rise > 0 && rise == fall) }' ||
    fail "the closed form needs two equal ramps, and $deck has $rise s and $fall s"

# Lay out the run folder
rm -rf "$folder"
mkdir -p "$folder"
cp "$deck" "$folder/deck.sp"
echo "set num_threads=1" > "$folder/.spiceinit"

# Run and read the measure
run_deck "$folder" energy || exit 1
measured=$(awk '$1 == "energy_fj" && $2 == "=" { print $3 }' "$folder/run.out")
[[ $measured =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no energy_fj in $folder/run.out"

# Check that the integral spans its whole window, since ngspice cuts a window at the run's end
window=$(awk '$1 == "phase_energy" && $4 == "from=" && $6 == "to=" { print $5, $7 }' "$folder/run.out")
[[ $window =~ ^[0-9.eE+-]+\ [0-9.eE+-]+$ ]] || fail "no window of phase_energy in $folder/run.out"
awk -v start="$start" -v stop="$stop" -v window="$window" 'BEGIN {
    split(window, ran, " ")
    exit (start - ran[1])^2 + (stop - ran[2])^2 > 1e-24
}' || fail "phase_energy ran over $window s, not over its window of $start s to $stop s"

# Compare with two ramps of E = C V^2 (tau/T_r) (1 - (tau/T_r) (1 - exp(-T_r/tau)))
awk -v r="$resistance" -v c="$capacitance" -v v="$peak" -v ramp="$rise" -v measured="$measured" \
    -v tolerance="$tolerance_pct" 'BEGIN {
    x = r * c / ramp
    expected = 2 * c * v * v * x * (1 - x * (1 - exp(-1 / x))) * 1e15
    deviation = 100 * (measured - expected) / expected
    printf "energy: R = %g ohm, C = %g F, V = %g V, ramp = %g s, tau/ramp = %g\n", r, c, v, ramp, x
    printf "energy: measured %.4f fJ a cycle, closed form %.4f fJ, off by %+.2f%%\n", measured, expected, deviation
    if (deviation > tolerance || deviation < -tolerance) {
        printf "energy: FAIL, more than %g%% apart\n", tolerance
        exit 1
    }
    printf "energy: PASS, within %g%%\n", tolerance
}'
