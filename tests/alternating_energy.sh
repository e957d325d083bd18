#!/usr/bin/env bash
# Alternating-data energy, second simulation
# Simulates the energy that ed_ecrl_buf_x1 draws through its phase per cycle with alternating data
# at the typical corner, apart from the ecrl_chain bench. The deck is written here: five stages on
# phases 1, 2, 3, 0 and 1 at T = 20 ns, fed from repeating pulse sources with the bits 1 0 1 0 and
# so on, with stage 2 alone on its phase source. ngspice writes the power of that source with
# wrdata, and the trapezoid rule here integrates it over bits 3 to 8. The script then runs a copy of
# the bench on the same netlist, or reads what the bench printed from ALTERNATING_BENCH_OUT, and
# fails unless its alternating_energy_fj agrees within 10 percent. A missing file, a failed run, or
# a bench output without one readable alternating_energy_fj fails too.
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
source benches/kit.sh
source tests/compare.sh

netlist=${ALTERNATING_NETLIST:-build/extracted/ed_ecrl_buf_x1.spice}
bench=${ALTERNATING_BENCH:-benches/ecrl_chain.sp}
bench_out=${ALTERNATING_BENCH_OUT:-}
runs=${ALTERNATING_RUNS:-build/second/alternating_energy}
corner=typ_1p20V_25C
tolerance_pct=10

# Bits 3 to 8 reach stage 2 from 70 ns to 190 ns
first_bit=3
last_bit=8

fail() {
    echo "alternating_energy: $*" >&2
    exit 1
}

for file in "$netlist" "${bench_out:-$bench}"; do
    [ -f "$file" ] || fail "$file is missing"
done

# Check the port order that both decks assume
ports=$(awk 'tolower($1) == ".subckt" && tolower($2) == "ed_ecrl_buf_x1" { $1 = ""; $2 = ""; print toupper(substr($0, 3)) }' "$netlist")
[ "$ports" = "A A_N PC Y Y_N VDD VSS" ] || fail "$netlist has no ed_ecrl_buf_x1 with the ports A A_N PC Y Y_N VDD VSS"

process=$(corner_value "$corner" process)
vdd=$(corner_value "$corner" vdd)
temp=$(corner_value "$corner" temp)
[[ $process =~ ^[a-z]+$ && $vdd =~ ^[0-9.]+$ && $temp =~ ^-?[0-9.]+$ ]] || fail "signoff/ed.limits.toml gives no process, vdd and temp for $corner"

# Prints the one alternating_energy_fj of a bench output, or fails. ngspice pads a name to 20
# characters, so a longer one meets its equals sign.
bench_figure() {
    local lines value
    lines=$(grep -E '^alternating_energy_fj *=' "$1" || true)
    [ "$(grep -c . <<< "$lines")" -eq 1 ] || fail "$1 gives no single alternating_energy_fj"
    value=$(sed 's/^[^=]*= *//' <<< "$lines" | awk '{ print $1 }')
    [[ $value =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "$1 gives alternating_energy_fj as '$value', which is no number"
    echo "$value"
}

# Read the bench's figure from its output, when given one
if [ -n "$bench_out" ]; then
    echo "alternating_energy: reading the bench's figure from $bench_out"
    from_bench=$(bench_figure "$bench_out")
fi

# Write the second deck
second=$runs/second
rm -rf "$second"
mkdir -p "$second"
kit_folder "$second"
period=20e-9
ramp=5e-9
{
    echo "* Alternating-data energy of ed_ecrl_buf_x1, second simulation"
    echo ".lib cornerMOSlv.lib mos_$process"
    echo ".temp $temp"
    echo ".include \"$(realpath "$netlist")\""
    echo "vsupply supply 0 $vdd"
    echo
    echo "* Phase k starts its evaluate ramp at k ramps, and stage 2 has a phase source of its own"
    for phase in 0 1 3; do
        echo "vphase$phase phase$phase 0 pulse(0 $vdd $(awk -v k=$phase -v r=$ramp 'BEGIN { print k * r }') $ramp $ramp $ramp $period)"
    done
    echo "vmeasured measured 0 pulse(0 $vdd $(awk -v r=$ramp 'BEGIN { print 2 * r }') $ramp $ramp $ramp $period)"
    echo
    echo "* Bits 1 0 1 0 and so on, on phase 0"
    echo "vtrue in 0 pulse(0 $vdd 0 $ramp $ramp $ramp $(awk -v p=$period 'BEGIN { print 2 * p }'))"
    echo "vcomplement in_n 0 pulse(0 $vdd $period $ramp $ramp $ramp $(awk -v p=$period 'BEGIN { print 2 * p }'))"
    echo
    echo "xstage1 in in_n phase1 out1 out1_n supply 0 ed_ecrl_buf_x1"
    echo "xstage2 out1 out1_n measured out2 out2_n supply 0 ed_ecrl_buf_x1"
    echo "xstage3 out2 out2_n phase3 out3 out3_n supply 0 ed_ecrl_buf_x1"
    echo "xstage4 out3 out3_n phase0 out4 out4_n supply 0 ed_ecrl_buf_x1"
    echo "xstage5 out4 out4_n phase1 out5 out5_n supply 0 ed_ecrl_buf_x1"
    echo
    echo ".tran 20p 200n"
    echo ".control"
    echo "run"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "let delivered = -v(measured)*i(vmeasured)"
    echo "wrdata power.txt delivered"
    echo "quit"
    echo ".endc"
    echo ".end"
} > "$second/deck.sp"

# Run it and integrate the power over the window, by trapezoids between the points that ngspice
# wrote and pieces cut at either end of the window
run_deck "$second" "alternating_energy: second simulation on $netlist" || exit 1
[ -s "$second/power.txt" ] || fail "the second simulation wrote no $second/power.txt"
start=$(awk -v b=$first_bit -v p=$period -v r=$ramp 'BEGIN { print b * p + 2 * r }')
stop=$(awk -v b=$last_bit -v p=$period -v r=$ramp 'BEGIN { print (b + 1) * p + 2 * r }')
second_fj=$(awk -v start="$start" -v stop="$stop" -v cycles=$((last_bit - first_bit + 1)) '
    NR == 1 { if ($1 != "time" || $2 != "delivered") exit 1; next }
    NF != 2 { exit 1 }
    {
        t = $1 + 0
        p = $2 + 0
        if (seen && t > last_t && t > start && last_t < stop) {
            a = last_t < start ? start : last_t
            b = t > stop ? stop : t
            pa = last_p + (p - last_p) * (a - last_t) / (t - last_t)
            pb = last_p + (p - last_p) * (b - last_t) / (t - last_t)
            energy += (pa + pb) / 2 * (b - a)
        }
        if (seen && t >= stop) covered = 1
        if (!seen) first_t = t
        seen = 1
        last_t = t
        last_p = p
    }
    END {
        if (!covered || first_t > start) exit 1
        printf "%.6f\n", energy / cycles * 1e15
    }' "$second/power.txt") || fail "$second/power.txt does not cover $start s to $stop s as columns of time and power"
echo "alternating_energy: second simulation, $second_fj fJ a cycle over bits $first_bit to $last_bit"

# Run a copy of the bench on the same netlist, unless its output was given
if [ -z "$bench_out" ]; then
    folder=$runs/bench
    rm -rf "$folder"
    mkdir -p "$folder"
    kit_folder "$folder"
    {
        head -n 1 "$bench"
        echo ".lib cornerMOSlv.lib mos_$process"
        echo ".temp $temp"
        echo ".include \"$(realpath "$netlist")\""
        tail -n +2 "$bench"
    } > "$folder/deck.sp"
    run_deck "$folder" "alternating_energy: bench $bench on $netlist" || exit 1
    from_bench=$(bench_figure "$folder/run.out")
fi

# Compare the two
within alternating_energy "$tolerance_pct" "$second_fj" "$from_bench" \
    "$(printf 'bench %.4f fJ, second simulation %.4f fJ' "$from_bench" "$second_fj")" \
    "$(printf 'the second simulation drew %g fJ, no energy from its phase' "$second_fj")"
