#!/usr/bin/env bash
# Three-stage chain, ngspice against Verilog
# Runs three ed_ecrl_buf_x1 on phases 1, 2 and 3, fed by an ideal dual-rail source on phase 0,
# in ngspice on the extracted netlist at the typical corner and in Icarus Verilog with the cell's
# model. It prints each stage's bits from both runs, and fails unless they agree with each other
# and with the source.
#   tests/chain/run.sh [MODEL]    MODEL defaults to verilog/ed_ecrl_buf_x1.v
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
model=$(realpath -m "${1:-$root/verilog/ed_ecrl_buf_x1.v}")
cd "$root"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
source benches/kit.sh

netlist=${CHAIN_NETLIST:-build/extracted/ed_ecrl_buf_x1.spice}
runs=${CHAIN_RUNS:-build/chain}
corner=typ_1p20V_25C
bits=(1 1 0 0 1 0 1 1 0 0 0 1)
cycles=${#bits[@]}

fail() {
    echo "chain: $*" >&2
    exit 1
}

[ -f "$netlist" ] || fail "$netlist is missing; run signoff extract signoff/ed.toml ed_ecrl_buf_x1 first"
[ -f "$model" ] || fail "$model is missing"

# Read the typical corner from the locked limits
process=$(corner_value "$corner" process)
vdd=$(corner_value "$corner" vdd)
temp=$(corner_value "$corner" temp)
[[ $process =~ ^[a-z]+$ && $vdd =~ ^[0-9.]+$ && $temp =~ ^-?[0-9.]+$ ]] ||
    fail "signoff/ed.limits.toml gives no process, vdd and temp for $corner"

# Read the output levels of the cell, as shares of vdd
read -r low_y high_y low_y_n high_y_n < <(awk '
    /^\[/ { cell = 0 }
    $0 == "name = \"ed_ecrl_buf_x1\"" { cell = 1 }
    cell && $1 == "levels" {
        for (rail = 1; rail <= 2; rail++) {
            pattern = rail == 1 ? "[{ ]Y = \\[[^]]*\\]" : "[{ ]Y_N = \\[[^]]*\\]"
            if (!match($0, pattern)) exit
            pair = substr($0, RSTART, RLENGTH)
            if (split(pair, share, /"/) != 5 || share[2] !~ /^[0-9.]+ \* vdd$/ || share[4] !~ /^[0-9.]+ \* vdd$/) exit
            printf "%s %s ", share[2] + 0, share[4] + 0
        }
        print ""
        exit
    }' signoff/ed.toml) || true
[[ ${high_y_n:-} =~ ^[0-9.]+$ ]] || fail "signoff/ed.toml gives no levels for Y and Y_N of ed_ecrl_buf_x1"
echo "chain: $corner ($process, $vdd V, $temp C), high at least $high_y of vdd, low at most $low_y"

# Write the ngspice run folder
spice=$runs/ngspice
rm -rf "$spice"
mkdir -p "$spice"
cp tests/chain/chain.sp "$spice/deck.sp"
cp "$netlist" "$spice/ed_ecrl_buf_x1.spice"
kit_folder "$spice"
printf '* Typical corner\n.lib cornerMOSlv.lib mos_%s\n.temp %s\n.param vdd=%s\n' "$process" "$temp" "$vdd" > "$spice/corner.spice"

# Write the source in four-phase form, each bit on its rail during phase 0's evaluate and hold
echo "${bits[*]}" | awk '{
    print "* Dual-rail source on phase 0, bits " $0
    print ".param cycles=" NF
    print ".csparam cycles={cycles}"
    for (n = 1; n <= NF; n++) {
        start = 20 * (n - 1)
        points[$n] = points[$n] sprintf("\n+ %dn 0 %dn {vdd} %dn {vdd} %dn 0", start, start + 5, start + 10, start + 15)
    }
    print "va y0 0 pwl(" (points[1] == "" ? "0 0" : points[1]) ")"
    print "van y0_n 0 pwl(" (points[0] == "" ? "0 0" : points[0]) ")"
}' > "$spice/source.spice"

# Run ngspice
echo "chain: ngspice, $cycles cycles"
if ! (cd "$spice" && ngspice -b deck.sp > run.out 2>&1); then
    fail "ngspice failed, see $spice/run.out"
fi
if grep -qiE "^\s*error|failed|warning" "$spice/run.out"; then
    fail "ngspice reported an error, see $spice/run.out"
fi

# Run Icarus Verilog
verilog=$runs/iverilog
rm -rf "$verilog"
mkdir -p "$verilog"
data=$(printf '%s' "${bits[@]}")
echo "chain: iverilog with $model"
if ! iverilog -g2012 -o "$verilog/chain.vvp" -Pchain_tb.CYCLES="$cycles" -Pchain_tb.DATA="$cycles'b$data" \
    tests/chain/chain_tb.v "$model" > "$verilog/compile.out" 2>&1; then
    fail "iverilog failed, see $verilog/compile.out"
fi
if [ -s "$verilog/compile.out" ]; then
    fail "iverilog warned, see $verilog/compile.out"
fi
if ! vvp -n "$verilog/chain.vvp" > "$verilog/run.out" 2>&1; then
    fail "vvp failed, see $verilog/run.out"
fi
grep -qx done "$verilog/run.out" || fail "the Verilog run did not finish, see $verilog/run.out"

# Turn the samples into one bit sequence a stage, x for a fault
sequences() {
    awk -v cycles="$cycles" -v vdd="$vdd" -v levels="$2" '
        BEGIN { split(levels, level, " ") }
        $1 == "sample" {
            if (NF != 5 || $3 != seen[$2] + 0) { bad = 1; exit }
            seen[$2]++
            if (level[1] == "logic") {
                bit = $4 == "1" && $5 == "0" ? "1" : $4 == "0" && $5 == "1" ? "0" : "x"
            } else {
                high_y = $4 >= level[2] * vdd; low_y = $4 <= level[1] * vdd
                high_y_n = $5 >= level[4] * vdd; low_y_n = $5 <= level[3] * vdd
                bit = high_y && low_y_n ? "1" : low_y && high_y_n ? "0" : "x"
            }
            sequence[$2] = sequence[$2] bit
        }
        END {
            if (bad) exit 1
            for (stage = 1; stage <= 3; stage++) {
                if (length(sequence[stage]) != cycles) exit 1
                print sequence[stage]
            }
        }' "$1"
}
spice_bits=$(sequences "$spice/run.out" "$low_y $high_y $low_y_n $high_y_n") ||
    fail "ngspice gave samples out of order or not $cycles a stage, see $spice/run.out"
verilog_bits=$(sequences "$verilog/run.out" logic) ||
    fail "Verilog gave samples out of order or not $cycles a stage, see $verilog/run.out"

# Compare stage by stage
echo "chain: source   $data"
failed=0
for stage in 1 2 3; do
    from_spice=$(sed -n "${stage}p" <<< "$spice_bits")
    from_verilog=$(sed -n "${stage}p" <<< "$verilog_bits")
    verdict=agree
    if [[ $from_spice == *x* || $from_verilog == *x* ]]; then
        verdict="FAULT, x marks a sample that is neither 1 nor 0"
        failed=1
    elif [ "$from_spice" != "$from_verilog" ]; then
        verdict="DIFFER"
        failed=1
    elif [ "$from_spice" != "$data" ]; then
        verdict="DIFFER from the source"
        failed=1
    fi
    echo "chain: stage $stage  ngspice $from_spice  verilog $from_verilog  $verdict"
done
if [ "$failed" -ne 0 ]; then
    echo "chain: FAIL"
    exit 1
fi
echo "chain: PASS"
