#!/usr/bin/env bash
# pcg_tg on-resistance, second simulation
# Simulates one slice of ed_pcg_tg with EN high and an ideal resistor of the on-resistance that the
# pcg_tg_switch bench printed, each driving 50 fF from the same 5 ns ramp at the typical corner, with
# the deck tests/cases/second/pcg_tg_resistance.sp. It fails unless the two dissipate the same energy
# over the ramp within the tolerance below, and on a missing file, a figure that is missing or no
# number, a deck whose ramp or load parts from the bench's, or a failed run. PCG_RES_FACTOR scales
# the resistor, so that a case can show that a wrong figure fails.
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
. benches/kit.sh
. tests/compare.sh

netlist=${PCG_RES_NETLIST:-build/extracted/ed_pcg_tg.spice}
figures=${PCG_RES_FIGURES:-build/figures.txt}
bench=${PCG_RES_BENCH:-benches/pcg_tg_switch.sp}
deck=${PCG_RES_DECK:-tests/cases/second/pcg_tg_resistance.sp}
folder=${PCG_RES_RUNS:-build/second/pcg_tg_resistance}
factor=${PCG_RES_FACTOR:-1}
corner=typ_1p20V_25C
figure=pcg_tg_switch.on_resistance_ohm

# The load current is nearly constant along the ramp, so either element dissipates about its mean
# drop times that current, and a resistor of the bench's figure, the integral of the drop over the
# charge, dissipates what the slice does. The two lie about 1.2% apart on the current extraction.
# A resistor at double or at half the figure lies about +94% or -50% off.
tolerance_pct=5

fail() {
    echo "pcg_tg_resistance: $*" >&2
    exit 1
}

# Read SPICE numbers with their scale suffixes
spice_number=$(< tests/spice_number.awk)
positive='^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'

for file in "$netlist" "$figures" "$bench" "$deck"; do
    [ -f "$file" ] || fail "$file is missing"
done

# Check the port order that the deck's instance assumes
ports=$(awk 'tolower($1) == ".subckt" && tolower($2) == "ed_pcg_tg" { $1 = ""; $2 = ""; print toupper(substr($0, 3)) }' "$netlist")
[ "$ports" = "PC_IN PC_OUT EN VDD VSS" ] || fail "$netlist has no ed_pcg_tg with the ports PC_IN PC_OUT EN VDD VSS"

# Check that the deck ramps into the load of the bench's passed line as fast as the bench
echo "pcg_tg_resistance: checking the ramp and the load of $deck against $bench"
read -r bench_ramp bench_load deck_ramp deck_load < <(awk "$spice_number"'
    FNR == 1 { file++ }
    tolower($1) == ".param" {
        for (i = 2; i <= NF; i++) {
            split($i, pair, "=")
            value[file, tolower(pair[1])] = number(pair[2])
        }
    }
    file == 1 && tolower($1) ~ /^c/ && $2 == "load_on" { value[1, "load"] = number($4) }
    function show(key) { return (key in value) ? value[key] : "none" }
    END { print show(1 SUBSEP "ramp"), show(1 SUBSEP "load"), show(2 SUBSEP "ramp"), show(2 SUBSEP "load") }' "$bench" "$deck") || true
[[ $bench_ramp =~ $positive && $bench_load =~ $positive ]] || fail "$bench has no ramp parameter or no capacitor on load_on"
[[ $deck_ramp =~ $positive && $deck_load =~ $positive ]] || fail "$deck has no ramp or load parameter"
[ "$bench_ramp $bench_load" = "$deck_ramp $deck_load" ] ||
    fail "$deck ramps in $deck_ramp s into $deck_load F, but $bench ramps in $bench_ramp s into $bench_load F"

# Read the bench's on-resistance, and scale it for the resistor
[[ $factor =~ $positive ]] && awk -v factor="$factor" 'BEGIN { exit !(factor > 0) }' ||
    fail "PCG_RES_FACTOR is $factor, which is no positive number"
echo "pcg_tg_resistance: reading $figure at $corner from $figures"
stated=$(awk -v corner="$corner" -v name="$figure" '
    $1 == corner && $2 == name {
        value = $0
        sub(/^[ \t]*[^ \t]+[ \t]+[^ \t]+[ \t]*/, "", value)
        print (value == "" ? "nothing" : value)
    }' "$figures")
[ -n "$stated" ] || fail "$figures has no $figure at $corner"
[ "$(wc -l <<< "$stated")" -eq 1 ] || fail "$figures gives $figure at $corner more than once"
[[ $stated =~ $positive ]] && awk -v stated="$stated" 'BEGIN { exit !(stated > 0) }' ||
    fail "$figures gives $figure at $corner as $stated, which is no positive number"
resistance=$(awk -v stated="$stated" -v factor="$factor" 'BEGIN { printf "%.6g", stated * factor }')
echo "pcg_tg_resistance: the bench gives $stated ohm, and the resistor is $factor times that, $resistance ohm"

# Lay out the run folder, and write the deck at the typical corner
corner_deck "$folder" "$corner" "$deck" "$netlist" "resistance=$resistance" || fail "signoff/ed.limits.toml has no corner $corner"

# Run and read the two energies
run_deck "$folder" "pcg_tg_resistance at $corner" || exit 1
read -r slice resistor < <(awk '
    $2 == "=" { value[$1] = $3 }
    END { print ("slice_energy_fj" in value) ? value["slice_energy_fj"] : "none", ("resistor_energy_fj" in value) ? value["resistor_energy_fj"] : "none" }' "$folder/run.out")
number='^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'
[[ $slice =~ $number && $resistor =~ $number ]] || fail "no slice_energy_fj and resistor_energy_fj in $folder/run.out"

# Compare the resistor with the slice
within pcg_tg_resistance "$tolerance_pct" "$slice" "$resistor" \
    "$(printf 'over the ramp the resistor of %s ohm dissipated %.4f fJ, the slice %.4f fJ' "$resistance" "$resistor" "$slice")" \
    "$(printf 'the slice dissipated %g fJ over the ramp, so it passed no charge' "$slice")"
