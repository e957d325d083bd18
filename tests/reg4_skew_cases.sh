#!/usr/bin/env bash
# reg4_skew cases
# Part spread runs each deck of tests/cases/reg4_skew, which plants delays and includes the spread
# lines of benches/reg4_skew_spread.inc. A deck lists the figures it should print in lines
# "* expect NAME VALUE", or says "* expect failure" where it must fail. A deck just past a limit
# also says "* past NAME ROW", and its figure must then lie above the max of that row in
# signoff/ed.limits.toml and within 1% of it.
# Part bench runs benches/reg4_skew.sp and tests/cases/second/reg4_bit0.sp on an ed_ecrl_reg4
# netlist at the typical corner, and checks that both give the same delay of Y0. Copies of the bench
# with PC falling as the trigger, the rail of the inverted bit, a later rise printed, or a short
# transient must not pass. Every ngspice run has one thread and its own folder, and any failed case
# makes the script exit with status 1.
#   tests/reg4_skew_cases.sh [spread|bench]    both parts without an argument
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
source benches/kit.sh

part=${1:-all}
netlist=${REG4_NETLIST:-build/extracted/ed_ecrl_reg4.spice}
runs=${REG4_RUNS:-build/reg4_skew_cases}
corner=typ_1p20V_25C

# The bench and the second simulation measure the same edge of Y0 within 10 ps. Bits 1 to 3 carry
# bit 0's data in the bench and hold a steady 0 in the second simulation, which moves Y0 by a few
# ps through the coupling between the bits. A wrong history or rail lands some 300 ps away on the
# ed_ecrl_buf_x1 stages, and PC falling as the trigger about 10 ns away.
tolerance_ps=10

case $part in
    all | spread | bench) ;;
    *)
        echo "usage: tests/reg4_skew_cases.sh [spread|bench]" >&2
        exit 2
        ;;
esac

tally_name=reg4_skew
source tests/tally.sh

# Prints the max of a row of the locked limits
limit_of() {
    awk -v row="$1" '
        /^\[/ { inside = 0 }
        $1 == "name" && $3 == "\"" row "\"" { inside = 1 }
        inside && $1 == "max" { print $3; exit }
    ' signoff/ed.limits.toml
}

# Runs ngspice on a deck in a folder laid out by kit_folder; the exit code goes to status
simulate() {
    local folder=$1 deck=$2 status=0
    (cd "$folder" && ngspice -b "$deck" > run.out 2>&1) || status=$?
    echo "$status" > "$folder/status"
}

run_spread() {
    local deck name folder status key value got past row limit
    for deck in tests/cases/reg4_skew/*.sp; do
        name=$(basename "$deck" .sp)
        folder=$runs/spread/$name
        rm -rf "$folder"
        mkdir -p "$folder"
        kit_folder "$folder"
        echo "reg4_skew: spread case $name"
        simulate "$folder" "$(realpath "$deck")"
        status=$(cat "$folder/status")

        # Judge a case that must fail by its exit code and its error line
        if grep -q '^\* expect failure$' "$deck"; then
            if [ "$status" != 0 ] && grep -q '^error: ' "$folder/run.out"; then
                pass "$name fails: $(grep -m1 '^error: ' "$folder/run.out")"
            else
                miss "$name should fail and ran with status $status, see $folder/run.out"
            fi
            continue
        fi

        # Compare each expected figure, and check a case past a limit against the locked limits
        if [ "$status" != 0 ]; then
            miss "$name: ngspice failed with status $status, see $folder/run.out"
            continue
        fi
        local wrong=""
        while read -r key value; do
            got=$(printed "$folder/run.out" "$key")
            if [ -z "$got" ]; then
                wrong="$wrong no $key;"
            elif ! awk -v got="$got" -v want="$value" 'BEGIN { exit !((got - want)^2 <= (1e-6 * want)^2 + 1e-18) }'; then
                wrong="$wrong $key = $got, not $value;"
            fi
        done < <(awk '$1 == "*" && $2 == "expect" && $3 != "failure" { print $3, $4 }' "$deck")
        past=$(awk '$1 == "*" && $2 == "past" { print $3, $4 }' "$deck")
        if [ -n "$past" ]; then
            read -r key row <<< "$past"
            limit=$(limit_of "$row")
            got=$(printed "$folder/run.out" "$key")
            if [[ ! $limit =~ ^[0-9.]+$ ]]; then
                wrong="$wrong signoff/ed.limits.toml has no max for $row;"
            elif [ -z "$got" ] || ! awk -v got="$got" -v limit="$limit" 'BEGIN { exit !(got > limit && got <= 1.01 * limit) }'; then
                wrong="$wrong $key = ${got:-none} is not just past $row's max of $limit;"
            fi
        fi
        if ! grep -q '^\* expect ' "$deck"; then
            wrong="$wrong the deck expects nothing;"
        fi
        if [ -z "$wrong" ]; then
            pass "$name: $(grep -E '^(layout_skew_ps|history_spread_ps) = ' "$folder/run.out" | tr '\n' ' ')"
        else
            miss "$name:$wrong see $folder/run.out"
        fi
    done
}

# Runs a copy of the bench, with the spread lines beside it, on the netlist at the typical corner
run_bench() {
    local folder=$1 bench=$2
    rm -rf "$folder"
    mkdir -p "$folder"
    kit_folder "$folder"
    cp "$bench" "$folder/bench.sp"
    cp benches/reg4_skew_spread.inc "$folder/"
    cp "$netlist" "$folder/ed_ecrl_reg4.spice"
    printf '* reg4_skew at %s\n.lib cornerMOSlv.lib mos_%s\n.temp %s\n.include ed_ecrl_reg4.spice\n.include bench.sp\n.param vdd=%s\n.end\n' \
        "$corner" "$process" "$temp" "$vdd" > "$folder/deck.sp"
    simulate "$folder" deck.sp
}

# Prints the bench's delay_y0_ps when the run passed, or nothing
bench_delay() {
    [ "$(cat "$1/status")" = 0 ] || return 0
    grep -qiE '^(error|warning)|failed' "$1/run.out" && return 0
    printed "$1/run.out" delay_y0_ps
}

# Tells whether a delay agrees with the second simulation's
agrees() {
    [ -n "$1" ] && awk -v bench="$1" -v second="$second_ps" -v tolerance="$tolerance_ps" 'BEGIN { exit !((bench - second)^2 <= tolerance^2) }'
}

run_bench_part() {
    local folder delay layout history fault pattern replacement what error
    if [ ! -f "$netlist" ]; then
        miss "bench: $netlist is missing; run signoff extract signoff/ed.toml ed_ecrl_reg4 first"
        return
    fi
    process=$(corner_value "$corner" process)
    vdd=$(corner_value "$corner" vdd)
    temp=$(corner_value "$corner" temp)
    if [[ ! $process =~ ^[a-z]+$ || ! $vdd =~ ^[0-9.]+$ || ! $temp =~ ^-?[0-9.]+$ ]]; then
        miss "bench: signoff/ed.limits.toml gives no process, vdd and temp for $corner"
        return
    fi

    # Run the second simulation of bit 0
    folder=$runs/second
    rm -rf "$folder"
    mkdir -p "$folder"
    kit_folder "$folder"
    cp "$netlist" "$folder/ed_ecrl_reg4.spice"
    {
        echo "* second simulation reg4_bit0"
        printf '.lib cornerMOSlv.lib mos_%s\n.temp %s\n.include ed_ecrl_reg4.spice\n' "$process" "$temp"
        cat tests/cases/second/reg4_bit0.sp
    } > "$folder/deck.sp"
    echo "reg4_skew: second simulation of bit 0 on $netlist"
    simulate "$folder" deck.sp
    second_ps=""
    if [ "$(cat "$folder/status")" = 0 ] && ! grep -qiE '^(error|warning)|failed' "$folder/run.out"; then
        second_ps=$(printed "$folder/run.out" delay | awk '{ printf "%.4f\n", $1 * 1e12 }')
    fi
    if [ -z "$second_ps" ]; then
        miss "bench: the second simulation gave no delay, see $folder/run.out"
        return
    fi
    echo "reg4_skew: second simulation, Y0 rises $second_ps ps after PC"

    # Run the bench itself
    folder=$runs/bench
    echo "reg4_skew: bench at $corner ($process, $vdd V, $temp C)"
    run_bench "$folder" benches/reg4_skew.sp
    delay=$(bench_delay "$folder")
    layout=$(printed "$folder/run.out" layout_skew_ps)
    history=$(printed "$folder/run.out" history_spread_ps)
    if [ -z "$layout" ] || [ -z "$history" ]; then
        miss "bench: no layout_skew_ps or history_spread_ps, see $folder/run.out"
    elif agrees "$delay"; then
        pass "bench: delay_y0_ps = $delay, second simulation $second_ps, within $tolerance_ps ps; layout_skew_ps = $layout, history_spread_ps = $history"
    else
        miss "bench: delay_y0_ps = ${delay:-none} against $second_ps from the second simulation, see $folder/run.out"
    fi

    # Run copies with a fault. Each must print a delay_y0_ps away from the second simulation's, or
    # stop with its error.
    while IFS='|' read -r fault pattern replacement what error; do
        folder=$runs/fault_$fault
        mkdir -p "$runs"
        sed "s/$pattern/$replacement/" benches/reg4_skew.sp > "$runs/bench_$fault.sp"
        if cmp -s benches/reg4_skew.sp "$runs/bench_$fault.sp"; then
            miss "fault $fault: the bench has no line that the fault changes"
            continue
        fi
        echo "reg4_skew: bench with $what"
        run_bench "$folder" "$runs/bench_$fault.sp"
        delay=$(bench_delay "$folder")
        if agrees "$delay"; then
            miss "fault $fault: the bench with $what still gives delay_y0_ps = $delay"
        elif [ -n "$delay" ] && [ -z "$error" ]; then
            pass "fault $fault: delay_y0_ps = $delay, away from $second_ps"
        elif [ -n "$error" ] && [ "$(cat "$folder/status")" != 0 ] && grep -q "^error: .*$error" "$folder/run.out"; then
            pass "fault $fault: the bench stops: $(grep -m1 '^error: ' "$folder/run.out")"
        else
            miss "fault $fault: the bench with $what neither stops with \"$error\" nor moves delay_y0_ps, see $folder/run.out"
        fi
    done <<'FAULTS'
falling|rise=1 targ|fall=1 targ|PC falling as the trigger|has no rise through
other_rail|if one$|if not one|the rail of the inverted bit|has no rise through
repeated_rise|same_{\$rail}\[0\]|same_{$rail}[2]|the third same-data rise printed, a repeated 1 on Y0|
short|^\.tran 50p 600n|.tran 50p 500n|a transient of 500 ns|the transient stopped
FAULTS
}

if [ "$part" != bench ]; then
    run_spread
fi
if [ "$part" != spread ]; then
    run_bench_part
fi

tally
