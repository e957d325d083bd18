#!/usr/bin/env bash
# pcg_tg EN capacitance, second simulation
# Simulates the capacitance of EN of ed_pcg_tg at the typical corner apart from ed-char, with the
# deck tests/cases/second/pcg_tg_en.sp, which ramps EN in 1 ns and integrates the current of its
# source in an ngspice measure. It fails unless the Liberty's capacitance of EN agrees with it
# within 10 percent, and on a missing file, a failed run, or a library without that capacitance.
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
. benches/kit.sh
. tests/compare.sh

netlist=${PCG_CAP_NETLIST:-build/extracted/ed_pcg_tg.spice}
library=${PCG_CAP_LIBRARY:-build/lib/ed_typ_1p20V_25C.lib}
deck=${PCG_CAP_DECK:-tests/cases/second/pcg_tg_en.sp}
folder=${PCG_CAP_RUNS:-build/second/pcg_tg_en}
corner=typ_1p20V_25C
tolerance_pct=10

fail() {
    echo "pcg_tg_capacitance: $*" >&2
    exit 1
}

for file in "$netlist" "$library" "$deck"; do
    [ -f "$file" ] || fail "$file is missing"
done

# Check the port order that the deck's instance assumes
ports=$(awk 'tolower($1) == ".subckt" && tolower($2) == "ed_pcg_tg" { $1 = ""; $2 = ""; print toupper(substr($0, 3)) }' "$netlist")
[ "$ports" = "PC_IN PC_OUT EN VDD VSS" ] || fail "$netlist has no ed_pcg_tg with the ports PC_IN PC_OUT EN VDD VSS"

# Read EN's capacitance from the Liberty, in fF
echo "pcg_tg_capacitance: reading the capacitance of EN of ed_pcg_tg from $library"
stated=$(awk '
    /capacitive_load_unit/ { unit = tolower($0); gsub(/[ \t;]/, "", unit) }
    /^[ \t]*cell[ \t]*\(/ { cell = ($0 ~ /\([ \t]*"?ed_pcg_tg"?[ \t]*\)/) ? depth + 1 : 0 }
    cell && /^[ \t]*pin[ \t]*\(/ { pin = ($0 ~ /\([ \t]*"?EN"?[ \t]*\)/) ? depth + 1 : 0 }
    cell && pin && depth == pin && $1 == "capacitance" { value = $3; sub(/;$/, "", value) }
    {
        depth += gsub(/\{/, "{") - gsub(/\}/, "}")
        if (pin && depth < pin) pin = 0
        if (cell && depth < cell) cell = 0
    }
    END {
        if (unit != "capacitive_load_unit(1,pf)") print "unit"
        else if (value == "") print "none"
        else print value * 1000
    }' "$library")
[ "$stated" != unit ] || fail "$library does not give its capacitance in pF"
[[ $stated =~ ^[0-9.eE+-]+$ ]] || fail "$library gives no capacitance of EN of ed_pcg_tg"

# Lay out the run folder, and write the deck at the typical corner
corner_deck "$folder" "$corner" "$deck" "$netlist" || fail "signoff/ed.limits.toml has no corner $corner"

# Run and read the measure
run_deck "$folder" "pcg_tg_capacitance at $corner" || exit 1
simulated=$(awk '$1 == "en_capacitance_ff" && $2 == "=" { print $3 }' "$folder/run.out")
[[ $simulated =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no en_capacitance_ff in $folder/run.out"

# Compare the two
within pcg_tg_capacitance "$tolerance_pct" "$simulated" "$stated" \
    "$(printf 'EN %.4f fF simulated, %.4f fF in the Liberty' "$simulated" "$stated")" \
    "$(printf 'the ramp drew %g fF, no charge from its source' "$simulated")"
