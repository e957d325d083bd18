#!/usr/bin/env bash
# pcg_tg hand check
# Runs the energy measure of benches/pcg_tg.sp on two series RC loads, one of them behind a resistor
# in place of the switch, and compares E_on, E_0, E_OH,rel and the swing at pc_out with the closed
# form for a trapezoidal phase, two linear ramps a cycle. It fails unless each energy agrees within
# 2 percent, E_OH,rel within 2 percent of its value and the swing within 1 percent of vdd, and on a
# missing input, a deck that parts from the bench, or a failed run.
set -euo pipefail
cd "$(dirname "$0")/.."
source benches/kit.sh

bench=${PCG_BENCH:-benches/pcg_tg.sp}
measure=${PCG_MEASURE:-benches/pcg_tg_energy.inc}
deck=${PCG_DECK:-tests/cases/pcg_tg/rc.sp}
folder=${PCG_RUNS:-build/pcg_tg_hand_check}
energy_tolerance_pct=2
overhead_tolerance_pct=2
swing_tolerance_pct=1

fail() {
    echo "pcg_tg: $*" >&2
    exit 1
}

# Read SPICE numbers with their scale suffixes
spice_number=$(< tests/spice_number.awk)

for file in "$bench" "$measure" "$deck"; do
    [ -f "$file" ] || fail "$file is missing"
done

# Check that the deck keeps the bench's phase sources, window, transient and measure
shared='^(\.param period=|\.csparam (vdd|period|ramp|settle)=|vgated |vdirect |\.tran |\.include pcg_tg_energy\.inc)'
bench_lines=$(grep -E "$shared" "$bench" || true)
deck_lines=$(grep -E "$shared" "$deck" || true)
[ "$(grep -c . <<< "$bench_lines")" -eq 9 ] ||
    fail "$bench has no single period line, csparam lines, vgated, vdirect, transient and measure include"
[ "$bench_lines" = "$deck_lines" ] || fail "the sources, window, transient or measure include of $deck differ from $bench"

# Read the values of the closed form from the deck
echo "pcg_tg: reading the resistances, the capacitance, the peak and the ramp from $deck"
read -r switch_resistance load_resistance capacitance peak ramp < <(awk "$spice_number"'
    tolower($1) == ".param" {
        for (i = 2; i <= NF; i++) {
            split($i, pair, "=")
            param[tolower(pair[1])] = number(pair[2])
        }
    }
    END {
        print param["switch_resistance"], param["load_resistance"], param["load_capacitance"], param["vdd"], param["ramp"]
    }' "$deck") || true
for value in "$switch_resistance" "$load_resistance" "$capacitance" "$peak" "$ramp"; do
    [[ $value =~ ^[0-9.eE+-]+$ ]] || fail "$deck lacks switch_resistance, load_resistance, load_capacitance, vdd or ramp"
done

# Lay out the run folder
rm -rf "$folder"
mkdir -p "$folder"
cp "$deck" "$folder/deck.sp"
cp "$measure" "$folder/pcg_tg_energy.inc"
echo "set num_threads=1" > "$folder/.spiceinit"

# Run and read the figures
run_deck "$folder" pcg_tg '^\s*(error|warning)|failed' || exit 1
figures=$(awk '
    $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { value[$1] = $3 }
    END { print value["e_on_fj"], value["e_0_fj"], value["eoh_rel_pct"], value["swing_v"] }' "$folder/run.out")
read -r e_on e_0 overhead swing <<< "$figures"
[ -n "$swing" ] || fail "no e_on_fj, e_0_fj, eoh_rel_pct and swing_v in $folder/run.out"

# Compare with two ramps of E = C V^2 (tau/T_r) (1 - (tau/T_r) (1 - exp(-T_r/tau))) on each line
awk -v rs="$switch_resistance" -v rl="$load_resistance" -v c="$capacitance" -v v="$peak" -v ramp="$ramp" \
    -v e_on="$e_on" -v e_0="$e_0" -v overhead="$overhead" -v swing="$swing" \
    -v energy_tolerance="$energy_tolerance_pct" -v overhead_tolerance="$overhead_tolerance_pct" \
    -v swing_tolerance="$swing_tolerance_pct" '
    function ramps(r,    x) {
        x = r * c / ramp
        return 2 * c * v * v * x * (1 - x * (1 - exp(-1 / x))) * 1e15
    }
    function off(measured, expected) {
        return 100 * (measured - expected) / expected
    }
    function judge(name, measured, expected, unit, deviation, tolerance) {
        printf "pcg_tg: %s measured %.4f %s, closed form %.4f %s, off by %+.2f%%\n", name, measured, unit, expected, unit, deviation
        if (deviation > tolerance || deviation < -tolerance) {
            printf "pcg_tg: FAIL, %s more than %g%% apart\n", name, tolerance
            bad = 1
        }
    }
    BEGIN {
        printf "pcg_tg: switch %g ohm, load %g ohm and %g F, V = %g V, ramp = %g s\n", rs, rl, c, v, ramp
        expected_on = ramps(rs + rl)
        expected_0 = ramps(rl)
        expected_overhead = 100 * (expected_on - expected_0) / expected_0
        judge("E_on", e_on, expected_on, "fJ", off(e_on, expected_on), energy_tolerance)
        judge("E_0", e_0, expected_0, "fJ", off(e_0, expected_0), energy_tolerance)
        judge("E_OH,rel", overhead, expected_overhead, "%", off(overhead, expected_overhead), overhead_tolerance)
        judge("swing", swing, v, "V", off(swing, v), swing_tolerance)
        if (bad) exit 1
        printf "pcg_tg: PASS, energies within %g%%, E_OH,rel within %g%% and swing within %g%%\n", energy_tolerance, overhead_tolerance, swing_tolerance
    }'
