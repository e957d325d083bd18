#!/usr/bin/env bash
# ECRL residual study
# Simulates one ed_ecrl_buf_x1 with both outputs loaded alike over every combination of corner,
# phase ramp time, load and data history, at most JOBS ngspice runs at a time (all cores when JOBS
# is not set), one thread and one folder each. It prints a row for each combination and the worst
# residual of each corner, keeps them in summary.txt of its run folder, and fails on any ngspice
# error or failed measure.
set -euo pipefail
cd "$(dirname "$0")/../.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
source benches/kit.sh

netlist=${RESIDUAL_NETLIST:-build/extracted/ed_ecrl_buf_x1.spice}
runs=${RESIDUAL_RUNS:-build/residuals}
jobs=${JOBS:-$(nproc)}
[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "residuals: JOBS must be a count" >&2; exit 1; }
corners=(typ_1p20V_25C slow_1p08V_125C)
ramps_ns=(0.05 0.1 0.5 1.5 3 5)
loads_ff=(0.5 1 2 4 8)
histories=(repeated toggled)
measures=(high_v residual_v undershoot_v y_next_v y_n_next_v)

fail() {
    echo "residuals: $*" >&2
    exit 1
}

[ -f "$netlist" ] || fail "$netlist is missing; run signoff extract signoff/ed.toml ed_ecrl_buf_x1 first"

# Read each corner's process, vdd and temp from the locked limits
declare -A process vdd temp
for corner in "${corners[@]}"; do
    process[$corner]=$(corner_value "$corner" process)
    vdd[$corner]=$(corner_value "$corner" vdd)
    temp[$corner]=$(corner_value "$corner" temp)
    [[ ${process[$corner]} =~ ^[a-z]+$ && ${vdd[$corner]} =~ ^[0-9.]+$ && ${temp[$corner]} =~ ^-?[0-9.]+$ ]] ||
        fail "signoff/ed.limits.toml gives no process, vdd and temp for $corner"
done

# Run one combination in its own folder; run.out holds the log and status its exit code
simulate() {
    local status=0
    (cd "$1" && ngspice -b deck.sp > run.out 2>&1) || status=$?
    echo "$status" > "$1/status"
}

rm -rf "$runs"
mkdir -p "$runs"
points=()
for corner in "${corners[@]}"; do
    for ramp in "${ramps_ns[@]}"; do
        for load in "${loads_ff[@]}"; do
            for history in "${histories[@]}"; do
                points+=("$corner $ramp $load $history")
            done
        done
    done
done
total=${#points[@]}
echo "residuals: $total runs, $jobs at a time, in $runs"

# Lay out every folder and start its run as soon as a slot is free
running=0
count=0
for point in "${points[@]}"; do
    read -r corner ramp load history <<< "$point"
    folder=$runs/${corner}_ramp${ramp}ns_load${load}fF_$history
    mkdir -p "$folder"
    cp benches/residuals/stage.sp "$folder/deck.sp"
    cp "$netlist" "$folder/ed_ecrl_buf_x1.spice"
    kit_folder "$folder"
    previous=$([ "$history" = repeated ] && echo 1 || echo 0)
    printf '* %s\n.lib cornerMOSlv.lib mos_%s\n.temp %s\n.param vdd=%s ramp=%sn load=%sf previous=%s\n' \
        "$point" "${process[$corner]}" "${temp[$corner]}" "${vdd[$corner]}" "$ramp" "$load" "$previous" > "$folder/point.spice"

    count=$((count + 1))
    echo "residuals: run $count of $total, $corner, ramp $ramp ns, load $load fF, $history"
    simulate "$folder" &
    running=$((running + 1))
    if [ "$running" -ge "$jobs" ]; then
        wait -n || true
        running=$((running - 1))
    fi
done
wait

# Read every run, stopping at the first that failed
table=()
for point in "${points[@]}"; do
    read -r corner ramp load history <<< "$point"
    folder=$runs/${corner}_ramp${ramp}ns_load${load}fF_$history
    [ "$(cat "$folder/status" 2>/dev/null)" = 0 ] || fail "ngspice failed at $point, see $folder/run.out"
    if grep -qiE "^\s*error|failed|warning" "$folder/run.out"; then
        fail "ngspice reported an error or a failed measure at $point, see $folder/run.out"
    fi
    row="$corner $ramp $load $history"
    for name in "${measures[@]}"; do
        value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "$folder/run.out")
        [[ $value =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no $name at $point, see $folder/run.out"
        row="$row $value"
    done
    table+=("$row")
done

# Print the table and the worst residual of each corner
vdds=""
for corner in "${corners[@]}"; do
    vdds="$vdds $corner=${vdd[$corner]}"
done
summary=$runs/summary.txt
printf '%s\n' "${table[@]}" | awk -v vdds="$vdds" '
    BEGIN {
        split(vdds, pair, " ")
        for (i in pair) {
            split(pair[i], part, "=")
            vdd[part[1]] = part[2]
        }
        printf "%-16s %8s %8s %-9s %8s %11s %13s %9s %11s\n", "corner", "ramp_ns", "load_fF", "history",
            "high_v", "residual_v", "undershoot_v", "y_next_v", "y_n_next_v"
    }
    {
        printf "%-16s %8s %8s %-9s %8.3f %11.3f %13.3f %9.3f %11.3f\n", $1, $2, $3, $4, $5, $6, $7, $8, $9
        if (!($1 in worst) || $6 > worst[$1]) {
            worst[$1] = $6
            where[$1] = "ramp " $2 " ns, load " $3 " fF, " $4
        }
        if (!($1 in lowest) || $7 < lowest[$1]) {
            lowest[$1] = $7
            under[$1] = "ramp " $2 " ns, load " $3 " fF, " $4
        }
        if (!($1 in order)) {
            order[$1] = ++corners
            name[corners] = $1
        }
    }
    END {
        for (i = 1; i <= corners; i++) {
            c = name[i]
            printf "residuals: %s worst residual %.3f V, %.1f%% of %s V, at %s\n", c, worst[c], 100 * worst[c] / vdd[c], vdd[c], where[c]
            printf "residuals: %s deepest undershoot %.3f V, at %s\n", c, lowest[c], under[c]
        }
    }' > "$summary.partial"
mv "$summary.partial" "$summary"
cat "$summary"
