#!/usr/bin/env bash
# pipe16_skew cases
# Part worst runs benches/pipe16_worst.sh on copies of tests/cases/pipe16/worst/run.out with one
# deviation raised: the worst in the first and in the last run, a negative deviation larger than a
# positive one in both orders, and a pair across the cycle boundary. A run that lacks a figure or
# holds a garbled one, a missing run and a folder of another name must fail, and copies of the
# script with a planted bug must not give the worst.
# Part elmore runs benches/pipe16_skew.sh on tests/cases/pipe16/tiny, a stand-in block of RC lines,
# and compares every figure with its closed form from the lines' R and C: each lag with its Elmore
# delay, and each line's capacitance with the charge of its taps. Copies of the bench or of its probe
# writer with a planted bug, a missing netlist and a garbled one must fail.
# Part line takes the bench's figures on the routed ed_pipe16 at the typical corner from the run of
# make doc-figures, runs a second simulation of line a1 alone, its extracted slices and its four
# extracted ed_ecrl_reg4 with the rest of its capacitance lumped, and compares the delay of a1
# behind its switch input in the two. A copy of the bench that runs the balanced data alone must
# give a smaller phase_skew. Every ngspice run has one thread and its own folder, and any failed
# case makes the script exit with status 1.
#   tests/pipe16_skew_cases.sh [worst|elmore|line]    all parts without an argument
set -uo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
source benches/kit.sh

part=${1:-all}
runs=$root/${PIPE16_RUNS:-build/pipe16_skew_cases}
cases=$root/tests/cases/pipe16
corner=typ_1p20V_25C

case $part in
    all | worst | elmore | line) ;;
    *)
        echo "usage: tests/pipe16_skew_cases.sh [worst|elmore|line]" >&2
        exit 2
        ;;
esac

tally_name=pipe16_skew
source tests/tally.sh

# Writes the typical corner's models as signoff's header gives them
header() {
    {
        echo "* $corner"
        echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
        echo ".temp 25"
        echo ".param vdd=1.2"
    } > "$1"
}

# Runs the bench runner in a fresh folder: NAME BLOCK [DECK [TAPS [RUNNER]]]; the output lands in
# NAME.out
bench() {
    local name=$1 block=$2 deck=${3:-$root/benches/pipe16_skew.sp} taps=${4:-$root/benches/pipe16_taps.sh}
    local runner=${5:-$root/benches/pipe16_skew.sh}
    local folder=$runs/$name
    rm -rf "$folder"
    mkdir -p "$folder/run" "$folder/block"
    cp "$block"/ed_pipe16.rc.spice "$folder/block/" 2>/dev/null
    header "$folder/header.spice"
    {
        "$taps" "$folder/block/ed_pipe16.rc.spice" "$folder/block/pipe16_taps.inc" &&
        SIGNOFF_DIR=$folder/run SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$cases/no_cells.spice \
          SIGNOFF_CORNER=$corner PIPE16_BLOCK=$folder/block PIPE16_DECK=$deck "$runner"
    } > "$folder.out" 2>&1
}

# Checks that a run printed VALUE under NAME within TOLERANCE, a share of VALUE, which SOURCE gave
near() {
    local out=$1 name=$2 want=$3 tolerance=$4 source=${5:-closed form}
    local got
    got=$(printed "$out" "$name")
    if [ -z "$got" ]; then
        miss "$name was not printed"
    elif awk -v got="$got" -v want="$want" -v tolerance="$tolerance" 'BEGIN { exit !((got - want) ^ 2 <= (tolerance * want) ^ 2) }'; then
        pass "$name $got, $source $want"
    else
        miss "$name $got, $source $want"
    fi
}

# Writes a run folder for part worst from the base run.out, with figures set: FOLDER NAME=VALUE ...
# A value of "none" drops the figure.
worst_run() {
    local folder=$1 pair name value
    shift
    mkdir -p "$folder"
    cp "$cases/worst/run.out" "$folder/run.out"
    for pair in "$@"; do
        name=${pair%%=*}
        value=${pair#*=}
        if [ "$value" = none ]; then
            sed -i "/^$name /d" "$folder/run.out"
        else
            sed -i -E "s/^($name +=).*/\1  $value/" "$folder/run.out"
        fi
    done
}

# Runs a worst-case script on the folders of a case under $runs/worst: CASE SCRIPT FOLDER...
worst_of() {
    local name=$1 script=$2
    shift 2
    local folders=() folder
    for folder in "$@"; do folders+=("$runs/worst/$name/$folder"); done
    "$script" "${folders[@]}" > "$runs/worst/$name.out" 2>&1
}

# Checks that a case printed the worst deviation and named what gave it: CASE VALUE WORDS
worst_is() {
    local name=$1 want=$2 words=$3 out=$runs/worst/$1.out
    if grep -q "^pipe16_skew: FAIL" "$out"; then
        miss "$name: $(grep '^pipe16_skew: FAIL' "$out")"
    elif [ "$(printed "$out" phase_skew_ps)" = "$want" ] && grep -q "the worst is $words" "$out"; then
        pass "$name: phase_skew_ps $want, $words"
    else
        miss "$name: phase_skew_ps $(printed "$out" phase_skew_ps), $(grep -o 'the worst is .*' "$out"), not $want, $words"
    fi
}

# Checks that a case stopped the script with a message: CASE PATTERN
worst_fails() {
    local name=$1 pattern=$2 out=$runs/worst/$1.out
    if grep -Eq "^pipe16_skew: FAIL: .*$pattern" "$out" && ! grep -q "^phase_skew_ps" "$out"; then
        pass "$name stops the script: $(grep '^pipe16_skew: FAIL' "$out")"
    else
        miss "$name did not stop the script with $pattern"
    fi
}

worst_part() {
    echo "pipe16_skew: part worst"
    local script=$root/benches/pipe16_worst.sh base=$runs/worst
    rm -rf "$base"
    mkdir -p "$base"

    # Take the worst from the first run and from the last
    worst_run "$base/first/balanced_2f" b1_b2_rise_ps=6.0e+01
    worst_run "$base/first/toggling_2f" a1_a2_fall_ps=4.0e+01
    worst_run "$base/first/a_repeats_8f"
    worst_of first "$script" balanced_2f toggling_2f a_repeats_8f
    worst_is first 60.0 "b1 to b2 on the rise, 60.0 ps from a quarter period, with data balanced and 2 fF"
    for name in skew_balanced_2f_ps=60.0 skew_toggling_2f_ps=40.0 skew_a_repeats_8f_ps=9.0; do
        [ "$(printed "$base/first.out" "${name%=*}")" = "${name#*=}" ] && pass "first: ${name/=/ }" ||
            miss "first: ${name%=*} $(printed "$base/first.out" "${name%=*}"), not ${name#*=}"
    done
    worst_run "$base/last/balanced_2f"
    worst_run "$base/last/toggling_2f" a1_a2_fall_ps=4.0e+01
    worst_run "$base/last/b_repeats_8f" b1_b2_rise_ps=6.0e+01
    worst_of last "$script" balanced_2f toggling_2f b_repeats_8f
    worst_is last 60.0 "b1 to b2 on the rise, 60.0 ps from a quarter period, with data b_repeats and 8 fF"

    # Take the larger size, whichever sign comes first
    worst_run "$base/negative_first/balanced_2f" a0_a1_rise_ps=-7.0e+01 b2_b3_fall_ps=6.5e+01
    worst_of negative_first "$script" balanced_2f
    worst_is negative_first 70.0 "a0 to a1 on the rise, -70.0 ps"
    worst_run "$base/negative_last/balanced_2f" a0_a1_rise_ps=6.5e+01 b2_b3_fall_ps=-7.0e+01
    worst_of negative_last "$script" balanced_2f
    worst_is negative_last 70.0 "b2 to b3 on the fall, -70.0 ps"

    # Take a pair across the cycle boundary
    worst_run "$base/boundary/balanced_2f" a3_a0_rise_ps=8.0e+01
    worst_run "$base/boundary/toggling_8f" a3_b0_fall_ps=-7.5e+01
    worst_of boundary "$script" balanced_2f toggling_8f
    worst_is boundary 80.0 "a3 to a0 on the rise, 80.0 ps"
    worst_run "$base/domains/toggling_2f" a3_b0_fall_ps=-8.5e+01 b3_b0_rise_ps=8.0e+01
    worst_of domains "$script" toggling_2f
    worst_is domains 85.0 "a3 to b0 on the fall, -85.0 ps"

    # Stop on a run that lacks a crossing, a garbled figure, a missing run and a misnamed folder
    worst_run "$base/missing_figure/balanced_2f"
    worst_run "$base/missing_figure/toggling_2f" a3_b0_fall_ps=none
    worst_of missing_figure "$script" balanced_2f toggling_2f
    worst_fails missing_figure "a3_b0_fall_ps was not measured in run toggling_2f"
    worst_run "$base/failed_measure/balanced_2f" "b1_b2_rise_ps=failed"
    worst_of failed_measure "$script" balanced_2f
    worst_fails failed_measure "b1_b2_rise_ps was not measured in run balanced_2f"
    worst_run "$base/garbled/balanced_2f" "a2_a3_fall_ps=1.2.3e+01"
    worst_of garbled "$script" balanced_2f
    worst_fails garbled "a2_a3_fall_ps was not measured in run balanced_2f"
    mkdir -p "$base/no_run/balanced_2f"
    worst_of no_run "$script" balanced_2f
    worst_fails no_run "run.out is missing"
    worst_run "$base/misnamed/balanced"
    worst_of misnamed "$script" balanced
    worst_fails misnamed "the run folder balanced is not named DATA_LOADf"
    worst_of no_folder "$script"
    worst_fails no_folder "usage"

    # Copies of the script with a planted bug must not give the worst
    local bug copy
    for bug in least_skew signed_skew; do
        copy=$base/$bug.copy
        mkdir -p "$copy/benches"
        cp benches/pipe16_worst.sh "$copy/benches/"
        if ! patch -s -d "$copy" -p1 < "$cases/$bug.patch"; then
            miss "$bug.patch does not apply"
            continue
        fi
        cp -r "$base/first" "$base/$bug.first"
        worst_of "$bug.first" "$copy/benches/pipe16_worst.sh" balanced_2f toggling_2f a_repeats_8f
        cp -r "$base/negative_last" "$base/$bug.negative_last"
        worst_of "$bug.negative_last" "$copy/benches/pipe16_worst.sh" balanced_2f
        if [ "$(printed "$base/$bug.first.out" phase_skew_ps)" = 60.0 ] &&
            [ "$(printed "$base/$bug.negative_last.out" phase_skew_ps)" = 70.0 ]; then
            miss "the planted bug $bug gives the worst"
        else
            pass "the planted bug $bug misses the worst: $(printed "$base/$bug.first.out" phase_skew_ps) and $(printed "$base/$bug.negative_last.out" phase_skew_ps) ps"
        fi
    done
}

elmore_part() {
    echo "pipe16_skew: part elmore"

    # Each line lags its port by its Elmore delay, and its phase's tap by that less the tap's own; a
    # line's capacitance on the rising ramp is the charge of each tap, its capacitance times the
    # share of vdd that it has reached when the ramp ends. The lines hold no data, so every run gives
    # the worst pair a0 to a1, 350.5 ps.
    bench elmore "$cases/tiny"
    local out=$runs/elmore.out
    local lag through run
    for line in a0 a1 a2 a3 b0 b1 b2 b3; do
        case $line in a1) lag=450.5 through=300 ;; b1) lag=250.5 through=100 ;; b2) lag=400 through=400 ;; *) lag=100 through=100 ;; esac
        near "$out" "${line}_rise_delay_ps" $lag 0.02
        near "$out" "${line}_fall_delay_ps" $lag 0.02
        near "$out" "${line}_rise_switch_ps" $through 0.02
        near "$out" "${line}_fall_switch_ps" $through 0.02
    done
    for run in balanced_2f balanced_8f toggling_2f toggling_8f a_repeats_2f a_repeats_8f b_repeats_2f b_repeats_8f; do
        near "$out" "skew_${run}_ps" 350.5 0.02
    done
    near "$out" phase_skew_ps 350.5 0.02
    near "$out" pc0_line_ff 197 0.02
    near "$out" pc1_line_ff 279.9 0.02
    near "$out" pc2_line_ff 287 0.02
    near "$out" pc3_line_ff 197 0.02

    # Each run compares a3 and b3 of the judged cycle with a0 and b0 of the next, all 100 ps behind
    # their phases, and b1 with b2 within the cycle, 149.5 ps apart
    local pair value run_out=$runs/elmore/run/toggling_8f/run.out
    for pair in a3_a0_rise=0 b3_b0_fall=0 a3_b0_rise=0 b1_b2_fall=149.5; do
        value=$(printed "$run_out" "${pair%=*}_ps")
        if [ -n "$value" ] && awk -v value="$value" -v want="${pair#*=}" 'BEGIN { exit !((value - want) ^ 2 < 4) }'; then
            pass "${pair%=*}_ps $value in one run, closed form ${pair#*=}"
        else
            miss "${pair%=*}_ps ${value:-missing} in one run, closed form ${pair#*=}"
        fi
    done

    # Planted bugs in copies of the bench and its probe writer must not agree with the Elmore delays
    local bug copy
    for bug in double_delay swapped_edge; do
        copy=$runs/$bug.copy
        rm -rf "$copy"
        mkdir -p "$copy/benches"
        cp benches/pipe16_skew.sp "$copy/benches/"
        if ! patch -s -d "$copy" -p1 < "$cases/$bug.patch"; then
            miss "$bug.patch does not apply"
            continue
        fi
        bench "$bug" "$cases/tiny" "$copy/benches/pipe16_skew.sp"
        if grep -q "^pipe16_skew: FAIL" "$runs/$bug.out"; then
            miss "the planted bug $bug stopped the bench: $(grep '^pipe16_skew: FAIL' "$runs/$bug.out")"
        elif awk -v a1="$(printed "$runs/$bug.out" a1_rise_delay_ps)" -v skew="$(printed "$runs/$bug.out" phase_skew_ps)" \
            'BEGIN { exit !((a1 - 450.5) ^ 2 <= 81 && (skew - 350.5) ^ 2 <= 49) }'; then
            miss "the planted bug $bug agrees with the Elmore delays"
        else
            pass "the planted bug $bug disagrees with the Elmore delays"
        fi
    done
    copy=$runs/earliest_tap.copy
    rm -rf "$copy"
    mkdir -p "$copy/benches"
    cp benches/pipe16_taps.sh "$copy/benches/"
    if patch -s -d "$copy" -p1 < "$cases/earliest_tap.patch"; then
        bench earliest_tap "$cases/tiny" "$root/benches/pipe16_skew.sp" "$copy/benches/pipe16_taps.sh"
        local a1
        a1=$(printed "$runs/earliest_tap.out" a1_rise_delay_ps)
        if awk -v a1="$a1" 'BEGIN { exit !((a1 - 450.5) ^ 2 <= 81) }'; then
            miss "the planted bug earliest_tap agrees with the Elmore delays"
        else
            pass "the planted bug earliest_tap disagrees with the Elmore delays: a1 ${a1:-none}"
        fi
    else
        miss "earliest_tap.patch does not apply"
    fi

    # A missing or garbled block, or a line with no crossing, must stop the bench
    bench missing "$cases/none"
    grep -q "ed_pipe16.rc.spice is missing" "$runs/missing.out" && pass "a missing block stops the bench" ||
        miss "a missing block did not stop the bench"
    bench stuck "$cases/stuck"
    grep -Eq "^pipe16_skew: FAIL: .*measure +a0_rise_t0" "$runs/stuck.out" &&
        pass "a line that never crosses vdd/2 stops the bench" || miss "a line that never crosses vdd/2 did not stop the bench"
    bench garbled "$cases/garbled"
    grep -q "^pipe16_skew: FAIL: ngspice failed" "$runs/garbled.out" && pass "a garbled block stops the bench" ||
        miss "a garbled block did not stop the bench"
}

# Prints the instance line of an extracted cell: NAME CELL NETLIST PORT=NET ..., in the order of the
# cell's ports
instance() {
    local name=$1 cell=$2 netlist=$3
    shift 3
    awk -v name="$name" -v cell="$cell" -v map="$*" '
        BEGIN { count = split(map, pairs, " "); for (i = 1; i <= count; i++) { split(pairs[i], pair, "="); net[toupper(pair[1])] = pair[2] } }
        $1 == ".subckt" && $2 == cell { inside = 1; for (i = 3; i <= NF; i++) ports[++n] = $i; next }
        inside && $1 == "+" { for (i = 2; i <= NF; i++) ports[++n] = $i; next }
        inside { inside = 0 }
        END {
            if (n == 0) { print "* no subcircuit " cell; exit 1 }
            line = name
            for (i = 1; i <= n; i++) {
                port = toupper(ports[i])
                if (!(port in net)) { print "* no net for port " port " of " cell; exit 1 }
                line = line " " net[port]
            }
            print line " " cell
        }' "$netlist"
}

# Prints the sum in fF of the capacitors of a netlist that touch a net or its pieces NET.*
capacitance_on() {
    awk -v net="$2" '
        function femto(word,    value) {
            value = word + 0
            if (word ~ /[aA]$/) return value * 1e-3
            if (word ~ /[fF]$/) return value
            if (word ~ /[pP]$/) return value * 1e3
            if (word ~ /[nN]$/) return value * 1e6
            return value * 1e15
        }
        /^C/ {
            for (i = 2; i <= 3; i++) {
                name = $i
                sub(/\..*/, "", name)
                if (name == net) { sum += femto($4); break }
            }
        }
        END { printf "%.3f\n", sum }' "$1"
}

# Writes the second simulation of line a1: phase 1 through the block's slices of a1 to its four
# ed_ecrl_reg4, with the data of the bench from ideal sources on phase 0. The extracted cells carry
# their own capacitance, and the rest of the line's capacitance in the block, its wiring, stands as
# one capacitor on PC_OUT; each output carries the mean capacitance of a1's outputs in the block.
line_deck() {
    local deck=$1 slices=$2 wiring=$3 output=$4
    local switch=$root/build/extracted/ed_pcg_tg.spice register=$root/build/extracted/ed_ecrl_reg4.spice
    {
        echo "* Line a1 of ed_pipe16 alone"
        echo ".include $runs/line/header.spice"
        echo ".include $switch"
        echo ".include $register"
        echo ".param period=20n ramp=5n judged_cycle=2"
        echo "vsupply supply 0 {vdd}"
        echo "ven en 0 {vdd}"
        echo "vpc1 pc1 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {3*ramp} 0 {period} 0) td={ramp} r=0"
        for slice in $(seq 0 $((slices - 1))); do
            instance "xsw$slice" ed_pcg_tg "$switch" PC_IN=pc1 PC_OUT=pc_a1 EN=en VDD=supply VSS=0 || return 1
        done

        # Give bit i the rail of 0 0 1 1 shifted by i, rising on phase 0 of each cycle
        local bit cycle value rail
        for bit in $(seq 0 15); do
            for rail in a a_n; do
                local points="0 0"
                for cycle in 0 1 2 3 4; do
                    value=$(( ((cycle + bit) % 4) >= 2 ))
                    [ $rail = a_n ] && value=$((1 - value))
                    [ $value -eq 1 ] && points="$points $((cycle * 20))n 0 $((cycle * 20 + 5))n {vdd} $((cycle * 20 + 10))n {vdd} $((cycle * 20 + 15))n 0"
                done
                echo "v${rail}$bit ${rail}$bit 0 pwl($points)"
            done
            echo "cy$bit y$bit 0 ${output}f"
            echo "cyn$bit y_n$bit 0 ${output}f"
        done
        echo "cwiring pc_a1 0 ${wiring}f"
        for cell in 0 1 2 3; do
            local map="PC=pc_a1 VDD=supply VSS=0"
            for bit in 0 1 2 3; do
                local index=$((4 * cell + bit))
                map="$map A$bit=a$index A${bit}_N=a_n$index Y$bit=y$index Y${bit}_N=y_n$index"
            done
            instance "xa1_$cell" ed_ecrl_reg4 "$register" $map || return 1
        done
        echo ".tran 50p 75n"
        echo ".meas tran pc1_rise when v(pc1)='vdd/2' rise=1 td='judged_cycle*period+ramp'"
        echo ".meas tran pc1_fall when v(pc1)='vdd/2' fall=1 td='judged_cycle*period+ramp'"
        echo ".meas tran a1_rise when v(pc_a1)='vdd/2' rise=1 td='judged_cycle*period+ramp'"
        echo ".meas tran a1_fall when v(pc_a1)='vdd/2' fall=1 td='judged_cycle*period+ramp'"
        echo ".meas tran a1_rise_delay_ps param='(a1_rise-pc1_rise)*1e12'"
        echo ".meas tran a1_fall_delay_ps param='(a1_fall-pc1_fall)*1e12'"
        echo ".end"
    } > "$deck"
}

line_part() {
    echo "pipe16_skew: part line"

    # Take the bench's figures on the routed block at the typical corner from the run of make
    # doc-figures, and run a copy of the bench that runs the balanced data alone
    local block=$root/build/blocks/ed_pipe16 copy=$runs/balanced_only.copy
    local figures=$root/build/figure-runs/pipe16_skew/$corner.figures
    if [ ! -f "$figures" ]; then
        miss "$figures is missing; make doc-figures writes it"
        return
    fi
    sed -n "s/^$corner pipe16_skew\.\([A-Za-z0-9_]*\) \(.*\)$/\1 = \2/p" "$figures" > "$runs/block.out"
    rm -rf "$copy"
    mkdir -p "$copy/benches"
    cp benches/pipe16_skew.sh benches/pipe16_worst.sh benches/kit.sh "$copy/benches/"
    patch -s -d "$copy" -p1 < "$cases/balanced_only.patch" || miss "balanced_only.patch does not apply"
    bench balanced_only "$block" "$root/benches/pipe16_skew.sp" "$root/benches/pipe16_taps.sh" "$copy/benches/pipe16_skew.sh"

    # The balanced data alone must miss the worst
    local full balanced
    full=$(printed "$runs/block.out" phase_skew_ps)
    balanced=$(printed "$runs/balanced_only.out" phase_skew_ps)
    if [ -n "$full" ] && [ -n "$balanced" ] && awk -v full="$full" -v balanced="$balanced" 'BEGIN { exit !(balanced < full) }'; then
        pass "the balanced data alone give $balanced ps, every data set $full ps"
    else
        miss "the balanced data alone give ${balanced:-no figure}, every data set ${full:-no figure}"
    fi

    # Run line a1 alone with as many slices as the block's netlist gives it
    local slices
    slices=$(grep -c "^ *ed_pcg_tg sw_a1_" flow/ed_pipe16/ed_pipe16.v)
    rm -rf "$runs/line"
    mkdir -p "$runs/line"
    header "$runs/line/header.spice"
    kit_folder "$runs/line"
    # Take the wiring of a1 as the block's capacitance on it less what its cells carry
    local netlist=$block/ed_pipe16.rc.spice total cells wiring output
    total=$(capacitance_on "$netlist" pc_a1)
    cells=$(awk -v slices="$slices" -v switch="$(capacitance_on build/extracted/ed_pcg_tg.spice PC_OUT)" \
        -v register="$(capacitance_on build/extracted/ed_ecrl_reg4.spice PC)" 'BEGIN { printf "%.3f", slices * switch + 4 * register }')
    wiring=$(awk -v total="$total" -v cells="$cells" 'BEGIN { printf "%.3f", total - cells }')
    output=$(for bit in $(seq 0 15); do capacitance_on "$netlist" "a1[$bit]"; capacitance_on "$netlist" "a1_n[$bit]"; done |
        awk '{ sum += $1 } END { printf "%.3f", sum / NR }')
    echo "pipe16_skew: line a1 carries $total fF in the block, $cells fF of it in its cells; each output $output fF"
    if ! line_deck "$runs/line/line_a1.sp" "$slices" "$wiring" "$output"; then
        miss "the deck of line a1 alone: $(grep '^\* no' "$runs/line/line_a1.sp")"
        return
    fi
    (cd "$runs/line" && ngspice -b line_a1.sp > line_a1.out 2>&1) || { miss "ngspice failed on line a1 alone"; return; }

    # Compare the delay from the switch input, which leaves out the wiring from the port to the
    # switches. The lumped wiring and the ideal inputs move the delay by a few percent, and a factor
    # of 2, or a fall taken for a rise 10 ns away, lies far outside 10%.
    local edge alone
    for edge in rise fall; do
        alone=$(printed "$runs/line/line_a1.out" "a1_${edge}_delay_ps")
        if [ -z "$alone" ]; then
            miss "line a1 alone printed no ${edge} delay"
        else
            near "$runs/block.out" "a1_${edge}_switch_ps" "$alone" 0.10 "alone"
        fi
    done
}

case $part in
    worst) worst_part ;;
    elmore) elmore_part ;;
    line) line_part ;;
    all)
        worst_part
        elmore_part
        line_part
        ;;
esac
tally
