#!/usr/bin/env bash
# pipe16_skew cases
# Part elmore runs benches/pipe16_skew.sh on tests/cases/pipe16/tiny, a stand-in block of RC lines,
# and compares every figure with its closed form from the lines' R and C: each lag with its Elmore
# delay, and each line's capacitance with the charge of its taps. Copies of the bench or of its probe
# writer with a planted bug, a missing netlist and a garbled one must fail.
# Part line runs the bench on the routed ed_pipe16 at the typical corner, and a second simulation
# of line a1 alone, its extracted slices and its four extracted ed_ecrl_reg4 with the rest of its
# capacitance lumped, and compares the delay of a1 behind its switch input in the two. Every
# ngspice run has one thread and its own folder, and any failed case makes the script exit with
# status 1.
#   tests/pipe16_skew_cases.sh [elmore|line]    both parts without an argument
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
    all | elmore | line) ;;
    *)
        echo "usage: tests/pipe16_skew_cases.sh [elmore|line]" >&2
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

# Runs the bench runner in a fresh folder: NAME BLOCK [DECK [TAPS]]; the output lands in NAME.out
bench() {
    local name=$1 block=$2 deck=${3:-$root/benches/pipe16_skew.sp} taps=${4:-$root/benches/pipe16_taps.sh}
    local folder=$runs/$name
    rm -rf "$folder"
    mkdir -p "$folder/run" "$folder/block"
    cp "$block"/ed_pipe16.rc.spice "$folder/block/" 2>/dev/null
    header "$folder/header.spice"
    {
        "$taps" "$folder/block/ed_pipe16.rc.spice" "$folder/block/pipe16_taps.inc" &&
        SIGNOFF_DIR=$folder/run SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$cases/no_cells.spice \
          SIGNOFF_CORNER=$corner PIPE16_BLOCK=$folder/block PIPE16_DECK=$deck benches/pipe16_skew.sh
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

elmore_part() {
    echo "pipe16_skew: part elmore"

    # Each line lags its port by its Elmore delay, and its phase's tap by that less the tap's own; a
    # line's capacitance on the rising ramp is the charge of each tap, its capacitance times the
    # share of vdd that it has reached when the ramp ends
    bench elmore "$cases/tiny"
    local out=$runs/elmore.out
    local lag through
    for line in a0 a1 a2 a3 b0 b1 b2 b3; do
        case $line in a1) lag=450.5 through=300 ;; b1) lag=250.5 through=100 ;; b2) lag=400 through=400 ;; *) lag=100 through=100 ;; esac
        near "$out" "${line}_rise_delay_ps" $lag 0.02
        near "$out" "${line}_fall_delay_ps" $lag 0.02
        near "$out" "${line}_rise_switch_ps" $through 0.02
        near "$out" "${line}_fall_switch_ps" $through 0.02
    done
    near "$out" phase_skew_a_ps 350.5 0.02
    near "$out" phase_skew_b_ps 300 0.02
    near "$out" phase_skew_ps 350.5 0.02
    near "$out" pc0_line_ff 197 0.02
    near "$out" pc1_line_ff 279.9 0.02
    near "$out" pc2_line_ff 287 0.02
    near "$out" pc3_line_ff 197 0.02

    # Planted bugs in copies of the bench and its probe writer must not agree with the Elmore delays
    local bug copy
    for bug in double_delay swapped_edge least_skew; do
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
            if (word ~ /f$/) return value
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

    # Run the bench on the routed block
    local block=$root/build/blocks/ed_pipe16
    bench block "$block"
    if grep -q "^pipe16_skew: FAIL" "$runs/block.out"; then
        miss "the bench on the routed block: $(grep '^pipe16_skew: FAIL' "$runs/block.out")"
        return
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

[ "$part" = line ] || elmore_part
[ "$part" = elmore ] || line_part
tally
