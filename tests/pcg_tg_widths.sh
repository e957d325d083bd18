#!/usr/bin/env bash
# pcg_tg slice widths
# Holds the slice widths that benches/pcg_tg.sp states, slice_nmos_um and slice_pmos_um, to the
# ed_pcg_tg netlist that it runs on. It adds up the widths of the sg13_lv_nmos and sg13_lv_pmos
# devices of the subcircuit that join PC_IN to PC_OUT, and fails unless each sum agrees with the
# bench within 0.1 percent, or when the netlist or a width is missing.
set -euo pipefail
cd "$(dirname "$0")/.."

bench=${PCG_BENCH:-benches/pcg_tg.sp}
netlist=${PCG_NETLIST:-build/extracted/ed_pcg_tg.spice}
tolerance_pct=0.1

fail() {
    echo "pcg_tg_widths: $*" >&2
    exit 1
}

# Read SPICE numbers with their scale suffixes
spice_number=$(< tests/spice_number.awk)

for file in "$bench" "$netlist"; do
    [ -f "$file" ] || fail "$file is missing"
done

# Read the bench's widths of one slice
read -r bench_nmos bench_pmos < <(awk '
    tolower($1) == ".param" {
        for (i = 2; i <= NF; i++) {
            split($i, pair, "=")
            param[tolower(pair[1])] = pair[2]
        }
    }
    END { print param["slice_nmos_um"], param["slice_pmos_um"] }' "$bench") || true
for value in "$bench_nmos" "$bench_pmos"; do
    [[ $value =~ ^[0-9]+\.?[0-9]*$ ]] || fail "$bench gives no slice_nmos_um and slice_pmos_um in um"
done

# Add up the widths of the pass devices, joining continuation lines first
echo "pcg_tg_widths: reading the pass devices of ed_pcg_tg from $netlist"
read -r netlist_nmos netlist_pmos < <(awk "$spice_number"'
    function device(line,    field, count, i, pair, width, ends) {
        count = split(line, field, " ")
        if (!inside || tolower(substr(field[1], 1, 1)) != "x" || count < 6) return
        ends = toupper(field[2]) " " toupper(field[4])
        if (ends != "PC_IN PC_OUT" && ends != "PC_OUT PC_IN") return
        width = "none"
        for (i = 7; i <= count; i++) {
            split(field[i], pair, "=")
            if (tolower(pair[1]) == "w") width = number(pair[2])
        }
        if (width == "none") { bad = 1; return }
        if (tolower(field[6]) == "sg13_lv_nmos") nmos += width * 1e6
        if (tolower(field[6]) == "sg13_lv_pmos") pmos += width * 1e6
    }
    /^\+/ { held = held " " substr($0, 2); next }
    {
        if (held != "") device(held)
        held = $0
        if (tolower($1) == ".subckt") inside = tolower($2) == "ed_pcg_tg"
        if (tolower($1) == ".ends") inside = 0
    }
    END {
        if (held != "") device(held)
        if (bad || nmos == 0 || pmos == 0) print "none none"
        else printf "%.6g %.6g\n", nmos, pmos
    }' "$netlist") || true
[[ $netlist_nmos =~ ^[0-9.eE+-]+$ && $netlist_pmos =~ ^[0-9.eE+-]+$ ]] ||
    fail "$netlist has no ed_pcg_tg with an NMOS and a PMOS of known width from PC_IN to PC_OUT"

# Compare both widths
awk -v bench_nmos="$bench_nmos" -v bench_pmos="$bench_pmos" -v nmos="$netlist_nmos" -v pmos="$netlist_pmos" \
    -v tolerance="$tolerance_pct" '
    function judge(name, netlist, bench,    deviation) {
        deviation = 100 * (bench - netlist) / netlist
        printf "pcg_tg_widths: %s %g um in the netlist, %g um in the bench, off by %+.2f%%\n", name, netlist, bench, deviation
        if (deviation > tolerance || deviation < -tolerance) {
            printf "pcg_tg_widths: FAIL, %s more than %g%% apart\n", name, tolerance
            bad = 1
        }
    }
    BEGIN {
        judge("NMOS", nmos, bench_nmos)
        judge("PMOS", pmos, bench_pmos)
        if (bad) exit 1
        printf "pcg_tg_widths: PASS, both within %g%%\n", tolerance
    }'
