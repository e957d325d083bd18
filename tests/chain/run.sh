#!/usr/bin/env bash
# Chain from the entry, ngspice against Verilog
# Runs ed_cmos2ecrl on phase 0, fed by a static bit, and three ed_ecrl_buf_x1 on phases 1, 2 and 3,
# in ngspice on the extracted netlists at the typical corner and in Icarus Verilog with the cells'
# models. It prints each stage's bits from both runs, and fails unless they agree with each other
# and with the source.
#   tests/chain/run.sh [MODEL]    MODEL of ed_ecrl_buf_x1 defaults to verilog/ed_ecrl_buf_x1.v
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
model=$(realpath -m "${1:-$root/verilog/ed_ecrl_buf_x1.v}")
entry_model=$(realpath -m "${CHAIN_ENTRY_MODEL:-$root/verilog/ed_cmos2ecrl.v}")
cd "$root"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
source benches/kit.sh

netlist=${CHAIN_NETLIST:-build/extracted/ed_ecrl_buf_x1.spice}
entry_netlist=${CHAIN_ENTRY_NETLIST:-build/extracted/ed_cmos2ecrl.spice}
runs=${CHAIN_RUNS:-build/chain}
corner=typ_1p20V_25C
bits=(1 1 0 0 1 0 1 1 0 0 0 1)
cycles=${#bits[@]}

fail() {
    echo "chain: $*" >&2
    exit 1
}

[ -f "$netlist" ] || fail "$netlist is missing; run signoff extract signoff/ed.toml ed_ecrl_buf_x1 first"
[ -f "$entry_netlist" ] || fail "$entry_netlist is missing; run signoff extract signoff/ed.toml ed_cmos2ecrl first"
[ -f "$model" ] || fail "$model is missing"
[ -f "$entry_model" ] || fail "$entry_model is missing"

# Read the typical corner from the locked limits
process=$(corner_value "$corner" process)
vdd=$(corner_value "$corner" vdd)
temp=$(corner_value "$corner" temp)
[[ $process =~ ^[a-z]+$ && $vdd =~ ^[0-9.]+$ && $temp =~ ^-?[0-9.]+$ ]] ||
    fail "signoff/ed.limits.toml gives no process, vdd and temp for $corner"

# Read the output levels of a cell, as shares of vdd: low and high of Y, then of Y_N
levels_of() {
    awk -v cell="name = \"$1\"" '
        /^\[/ { found = 0 }
        $0 == cell { found = 1 }
        found && $1 == "levels" {
            for (rail = 1; rail <= 2; rail++) {
                pattern = rail == 1 ? "[{ ]Y = \\[[^]]*\\]" : "[{ ]Y_N = \\[[^]]*\\]"
                if (!match($0, pattern)) exit
                pair = substr($0, RSTART, RLENGTH)
                if (split(pair, share, /"/) != 5 || share[2] !~ /^[0-9.]+ \* vdd$/ || share[4] !~ /^[0-9.]+ \* vdd$/) exit
                printf "%s %s ", share[2] + 0, share[4] + 0
            }
            print ""
            exit
        }' signoff/ed.toml
}
stage_levels=()
for cell in ed_cmos2ecrl ed_ecrl_buf_x1; do
    read -r low_y high_y low_y_n high_y_n < <(levels_of "$cell") || true
    [[ ${high_y_n:-} =~ ^[0-9.]+$ ]] || fail "signoff/ed.toml gives no levels for Y and Y_N of $cell"
    echo "chain: $cell high at least $high_y of vdd, low at most $low_y"
    stage_levels+=("$low_y $high_y $low_y_n $high_y_n")
    unset low_y high_y low_y_n high_y_n
done
echo "chain: $corner ($process, $vdd V, $temp C)"

# Write the ngspice run folder
spice=$runs/ngspice
rm -rf "$spice"
mkdir -p "$spice"
cp tests/chain/chain.sp "$spice/deck.sp"
cp "$netlist" "$spice/ed_ecrl_buf_x1.spice"
cp "$entry_netlist" "$spice/ed_cmos2ecrl.spice"
kit_folder "$spice"
printf '* Typical corner\n.lib cornerMOSlv.lib mos_%s\n.temp %s\n.param vdd=%s\n' "$process" "$temp" "$vdd" > "$spice/corner.spice"

# Write the static source, each bit set in the wait of phase 0 before its evaluate
echo "${bits[*]}" | awk '{
    print "* Static bit on D, bits " $0
    print ".param cycles=" NF
    print ".csparam cycles={cycles}"
    points = sprintf("0 %s", $1 ? "{vdd}" : "0")
    for (n = 2; n <= NF; n++) {
        if ($n == $(n - 1)) continue
        at = 20 * (n - 1) - 2.5
        points = points sprintf("\n+ %.2fn %s %.2fn %s", at - 0.05, $(n - 1) ? "{vdd}" : "0", at + 0.05, $n ? "{vdd}" : "0")
    }
    print "vd d 0 pwl(" points ")"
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
echo "chain: iverilog with $entry_model and $model"
if ! iverilog -g2012 -o "$verilog/chain.vvp" -Pchain_tb.CYCLES="$cycles" -Pchain_tb.DATA="$cycles'b$data" \
    tests/chain/chain_tb.v "$entry_model" "$model" > "$verilog/compile.out" 2>&1; then
    fail "iverilog failed, see $verilog/compile.out"
fi
if [ -s "$verilog/compile.out" ]; then
    fail "iverilog warned, see $verilog/compile.out"
fi
if ! vvp -n "$verilog/chain.vvp" > "$verilog/run.out" 2>&1; then
    fail "vvp failed, see $verilog/run.out"
fi
grep -qx done "$verilog/run.out" || fail "the Verilog run did not finish, see $verilog/run.out"

# Turn the samples into one bit sequence a stage, x for a fault. The levels are the entry's four,
# then the buffer's four, or the word logic for the Verilog run.
sequences() {
    awk -v cycles="$cycles" -v vdd="$vdd" -v levels="$2" '
        BEGIN { split(levels, level, " ") }
        $1 == "sample" {
            if (NF != 5 || $3 != seen[$2] + 0) { bad = 1; exit }
            seen[$2]++
            if (level[1] == "logic") {
                bit = $4 == "1" && $5 == "0" ? "1" : $4 == "0" && $5 == "1" ? "0" : "x"
            } else {
                base = $2 == 0 ? 0 : 4
                high_y = $4 >= level[base + 2] * vdd; low_y = $4 <= level[base + 1] * vdd
                high_y_n = $5 >= level[base + 4] * vdd; low_y_n = $5 <= level[base + 3] * vdd
                bit = high_y && low_y_n ? "1" : low_y && high_y_n ? "0" : "x"
            }
            sequence[$2] = sequence[$2] bit
        }
        END {
            if (bad) exit 1
            for (stage = 0; stage <= 3; stage++) {
                if (length(sequence[stage]) != cycles) exit 1
                print sequence[stage]
            }
        }' "$1"
}
spice_bits=$(sequences "$spice/run.out" "${stage_levels[*]}") ||
    fail "ngspice gave samples out of order or not $cycles a stage, see $spice/run.out"
verilog_bits=$(sequences "$verilog/run.out" logic) ||
    fail "Verilog gave samples out of order or not $cycles a stage, see $verilog/run.out"

# Compare stage by stage
echo "chain: source   $data"
failed=0
for stage in 0 1 2 3; do
    from_spice=$(sed -n "$((stage + 1))p" <<< "$spice_bits")
    from_verilog=$(sed -n "$((stage + 1))p" <<< "$verilog_bits")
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
