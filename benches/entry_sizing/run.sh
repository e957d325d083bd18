#!/usr/bin/env bash
# Inverter sizing of ed_cmos2ecrl
# Simulates the extracted ed_cmos2ecrl at the typical corner as drawn, and then with the widths of
# its input inverter changed to each pair of SIZING_NMOS and SIZING_PMOS, keeping its diffusion
# areas and wiring, one folder and one thread each. It prints the 70% delays from PC to each
# output and fails on any ngspice error or failed measure.
set -euo pipefail
cd "$(dirname "$0")/../.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
source benches/kit.sh

netlist=${SIZING_NETLIST:-build/extracted/ed_cmos2ecrl.spice}
runs=${SIZING_RUNS:-build/entry_sizing}
read -r -a nmos_um <<< "${SIZING_NMOS-0.15 0.3 0.6}"
read -r -a pmos_um <<< "${SIZING_PMOS-0.3 0.5}"

fail() {
    echo "entry_sizing: $*" >&2
    exit 1
}

[ -f "$netlist" ] || fail "$netlist is missing; run signoff extract signoff/ed.toml ed_cmos2ecrl first"
for width in "${nmos_um[@]}" "${pmos_um[@]}"; do
    [[ $width =~ ^[0-9]*\.?[0-9]+$ ]] || fail "the width $width is not a number"
done

# Find the inverter, the two devices with D on the gate and d_n on either side. SPICE reads names
# without case, and Magic may write drain and source in either order.
find_device() {
    awk -v model="$1" '$1 ~ /^X/ && toupper($3) == "D" && (toupper($2) == "D_N" || toupper($4) == "D_N") && $6 == model { print $1 }' "$netlist"
}
inverter_n=$(find_device sg13_lv_nmos)
inverter_p=$(find_device sg13_lv_pmos)
[[ $inverter_n =~ ^X[0-9]+$ && $inverter_p =~ ^X[0-9]+$ ]] || fail "$netlist has no single inverter from D to d_n"

# Runs one pair of widths in its own folder, or the netlist as drawn for the pair "drawn drawn"
run_pair() {
    local wn=$1 wp=$2
    local folder=$runs/n${wn}_p${wp}
    rm -rf "$folder"
    mkdir -p "$folder"
    kit_folder "$folder"
    cp benches/entry_sizing/stage.sp "$folder/deck.sp"

    # Write the netlist with the inverter's widths
    awk -v n="$inverter_n" -v p="$inverter_p" -v wn="$wn" -v wp="$wp" '
        $1 == n && wn != "drawn" { sub(/ w=[^ ]+/, " w=" wn "u") }
        $1 == p && wp != "drawn" { sub(/ w=[^ ]+/, " w=" wp "u") }
        { print }' "$netlist" > "$folder/cell.spice"

    # Run ngspice and read the three delays
    (cd "$folder" && ngspice -b deck.sp > run.out 2>&1) || fail "ngspice failed, see $folder/run.out"
    if grep -qiE "^\s*error|failed" "$folder/run.out"; then
        fail "ngspice reported an error, see $folder/run.out"
    fi
    read -r rise_y rise_y_n fall_y < <(awk '
        $1 == "rise_y" { a = $3 } $1 == "rise_y_n" { b = $3 } $1 == "fall_y" { c = $3 }
        END { if (a == "" || b == "" || c == "") exit 1; printf "%.1f %.1f %.1f\n", a * 1e12, b * 1e12, c * 1e12 }' "$folder/run.out") ||
        fail "a delay is missing, see $folder/run.out"
    printf '%-8s %-8s %12s %12s %12s\n' "$wn" "$wp" "$rise_y" "$rise_y_n" "$fall_y" | tee -a "$summary.partial"
}

# Print the table, and keep it in the run folder once every pair has run
mkdir -p "$runs"
summary=$runs/summary.txt
rm -f "$summary"
printf '%-8s %-8s %12s %12s %12s\n' "Wn (um)" "Wp (um)" "Y rise (ps)" "Y_N rise (ps)" "Y fall (ps)" | tee "$summary.partial"
run_pair drawn drawn
for wn in "${nmos_um[@]}"; do
    for wp in "${pmos_um[@]}"; do
        run_pair "$wn" "$wp"
    done
done
mv "$summary.partial" "$summary"
