#!/usr/bin/env bash
# pcg_tg run outside signoff
# Runs benches/pcg_tg.sp with ngspice at one corner, on the extracted ed_ecrl_buf_x1 and ed_pcg_tg
# or on an ed_pcg_tg netlist of your choice. It lays out the run as signoff does, with the corner's
# models and temperature and vdd set after the deck, and prints the bench's figures and the run's
# time. Use it for slice counts other than the bench's, with a load that benches/pcg_tg_load.sh wrote.
#   benches/pcg_tg_run.sh [CORNER]    typ_1p20V_25C without an argument
#   PCG_SWITCH=netlist PCG_LOAD=include PCG_RUNS=folder benches/pcg_tg_run.sh slow_1p08V_125C
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
source benches/kit.sh

corner=${1:-typ_1p20V_25C}
switch=${PCG_SWITCH:-build/extracted/ed_pcg_tg.spice}
load=${PCG_LOAD:-benches/pcg_tg_load.inc}
stage=${PCG_STAGE:-build/extracted/ed_ecrl_buf_x1.spice}
folder=${PCG_RUNS:-build/pcg_tg_run}/$corner
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

fail() {
    echo "pcg_tg_run: $*" >&2
    exit 1
}

for file in benches/pcg_tg.sp benches/pcg_tg_energy.inc "$load" "$stage" "$switch"; do
    [ -f "$file" ] || fail "$file is missing"
done

# Read the corner from the locked limits
process=$(corner_value "$corner" process)
vdd=$(corner_value "$corner" vdd)
temp=$(corner_value "$corner" temp)
resistors=$(corner_value "$corner" res)
capacitors=$(corner_value "$corner" cap)
if [[ ! $process =~ ^[a-z]+$ || ! $vdd =~ ^[0-9.]+$ || ! $temp =~ ^-?[0-9.]+$ ]]; then
    fail "signoff/ed.limits.toml gives no process, vdd and temp for $corner"
fi

# Lay out the run folder
rm -rf "$folder"
mkdir -p "$folder"
kit_folder "$folder"
cp benches/pcg_tg.sp "$folder/bench.sp"
cp benches/pcg_tg_energy.inc "$folder/"
cp "$load" "$folder/pcg_tg_load.inc"
cat "$stage" "$switch" > "$folder/cells.spice"

# Write the deck. The corner's vdd comes after the bench's, since the last definition holds.
{
    echo "* pcg_tg at $corner"
    echo ".lib cornerMOSlv.lib mos_$process"
    echo ".lib $models/cornerRES.lib res_${resistors:-typ}"
    echo ".lib $models/cornerCAP.lib cap_${capacitors:-typ}"
    echo ".temp $temp"
    echo ".option seed=1"
    echo ".include cells.spice"
    echo ".include bench.sp"
    echo ".param vdd=$vdd"
} > "$folder/deck.sp"

# Run and print the figures
echo "pcg_tg_run: $corner ($process, $vdd V, $temp C) with $switch, in $folder"
start=$(date +%s)
run_deck "$folder" pcg_tg_run '^\s*(error|warning)|failed' || exit 1
seconds=$(($(date +%s) - start))
grep -E '^(e_on_fj|e_0_fj|eoh_rel_pct|swing_v|switch_slices|width_um) = ' "$folder/run.out" || true
echo "pcg_tg_run: $corner took $seconds s"
