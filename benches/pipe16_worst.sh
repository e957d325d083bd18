#!/usr/bin/env bash
# pipe16_skew worst case
# Reads the run.out of each run folder of the pipe16_skew bench, named DATA_LOADf, and prints the
# worst deviation of each run over every pair of successive lines and both edges, then the worst of
# all as phase_skew_ps, with the pair, edge, data and load that gave it. The line delays and phase
# capacitances come from the first folder. Any figure that a run did not print stops it.
#   benches/pipe16_worst.sh FOLDER...
set -uo pipefail

fail() {
    echo "pipe16_skew: FAIL: $*"
    exit 1
}

pairs="a0_a1 a1_a2 a2_a3 a3_a0 b0_b1 b1_b2 b2_b3 b3_b0 a3_b0"
lines="a0 a1 a2 a3 b0 b1 b2 b3"
[ $# -gt 0 ] || fail "usage: benches/pipe16_worst.sh FOLDER..."

# Prints a figure of a run, or fails where it is missing or not a number
figure() {
    local out=$1 name=$2 value
    value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3; exit }' "$out")
    [[ "$value" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]] || return 1
    echo "$value"
}

# Gather every deviation as VALUE PAIR EDGE DATA LOAD
deviations=""
for folder in "$@"; do
    run=$(basename "$folder")
    out=$folder/run.out
    [[ "$run" =~ ^([a-z_]+)_([0-9.]+)f$ ]] || fail "the run folder $run is not named DATA_LOADf"
    data=${BASH_REMATCH[1]}
    load=${BASH_REMATCH[2]}
    [ -f "$out" ] || fail "$out is missing"
    for pair in $pairs; do
        for edge in rise fall; do
            value=$(figure "$out" "${pair}_${edge}_ps") || fail "the figure ${pair}_${edge}_ps was not measured in run $run, see $out"
            deviations+="$value $pair $edge $data $load"$'\n'
        done
    done
done

# Print the worst of each run, then the worst of all and what gave it
printf "%s" "$deviations" | awk '
    function size(x) { return x < 0 ? -x : x }
    {
        run = $4 "_" $5 "f"
        if (!(run in worst)) order[++runs] = run
        if (!(run in worst) || size($1) > size(worst[run])) worst[run] = $1
        if (NR == 1 || size($1) > size(all[1])) split($0, all, " ")
    }
    END {
        for (i = 1; i <= runs; i++) printf "skew_%s_ps = %.1f\n", order[i], size(worst[order[i]])
        printf "phase_skew_ps = %.1f\n", size(all[1])
        sub(/_/, " to ", all[2])
        printf "pipe16_skew: the worst is %s on the %s, %.1f ps from a quarter period, with data %s and %s fF on each exit rail\n", all[2], all[3], all[1], all[4], all[5]
    }'

# Print the line figures of the first run
out=$1/run.out
for line in $lines; do
    for name in rise_delay fall_delay rise_switch fall_switch; do
        value=$(figure "$out" "${line}_${name}_ps") || fail "the figure ${line}_${name}_ps was not measured in run $(basename "$1"), see $out"
        echo "${line}_${name}_ps = $value"
    done
done
for phase in 0 1 2 3; do
    value=$(figure "$out" "pc${phase}_line_ff") || fail "the figure pc${phase}_line_ff was not measured in run $(basename "$1"), see $out"
    echo "pc${phase}_line_ff = $value"
done
