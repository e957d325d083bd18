#!/usr/bin/env bash
# Block flow cases
# Runs flow/run.sh on ed_mix as built, or on a copy with one planted fault, in its own run folder.
# The caller judges what it prints. Usage: tests/block_cases.sh CASE
#   built               the block from the views just built
#   obs_crossings       each output's Metal2 written as OBS, as before trial finding U1
#   no_bands            no keep-out band under the grid's via stacks, as before U2
#   combinational_fall  the fall of each output from PC combinational, as before U3
#   no_fill             no fillers in the rows
#   missing_netlist     the block's netlist missing
#   garbled_constraints an unknown command in the block's constraints
#   missing_cell_lef    the LEF of ed_ecrl_reg4 missing
#   site_elsewhere      a site LEF that defines another site in place of ed_site
#   buffered_phase      a kit buffer between the port pc1 and the cells on phase 1
#   unclocked_phase     no clock on the port pc3, so that reg3 takes an unclocked phase as the
#                       stages behind a switch did in trial finding U7
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/block
case=${1:-}
runs=${BLOCK_RUNS:-$root/build/block-cases}/$case
lef=${ED_LEF_DIR:-$root/build/lef}
lib=${ED_LIB:-$root/build/lib/ed_typ_1p20V_25C.lib}

# Copy what the case changes into its run folder
rm -rf "$runs"
mkdir -p "$runs"
block=$root/flow/ed_mix
flow=$root/flow
echo "block case: $case"
case "$case" in
    built) ;;
    obs_crossings)
        mkdir -p "$runs/lef"
        cp "$lef"/*.lef "$runs/lef/"
        for file in "$lef"/ed_*.lef; do
            awk -f "$cases/obs_crossings.awk" "$file" > "$runs/lef/$(basename "$file")" || exit 1
        done
        lef=$runs/lef ;;
    no_bands | no_fill)
        cp -r "$root/flow" "$runs/flow"
        (cd "$runs" && patch -p1 --quiet < "$cases/$case.patch") || { echo "block case: $case.patch does not apply"; exit 1; }
        flow=$runs/flow ;;
    combinational_fall)
        sed -f "$cases/combinational_fall.sed" "$lib" > "$runs/ed_typ.lib" || exit 1
        lib=$runs/ed_typ.lib ;;
    missing_netlist)
        cp -r "$block" "$runs/ed_mix"
        rm "$runs/ed_mix/ed_mix.v"
        block=$runs/ed_mix ;;
    garbled_constraints)
        cp -r "$block" "$runs/ed_mix"
        echo "set_clock_nonsense pc0" >> "$runs/ed_mix/ed_mix.sdc"
        block=$runs/ed_mix ;;
    missing_cell_lef)
        mkdir -p "$runs/lef"
        cp "$lef"/*.lef "$runs/lef/"
        rm "$runs/lef/ed_ecrl_reg4.lef"
        lef=$runs/lef ;;
    site_elsewhere)
        mkdir -p "$runs/lef"
        cp "$lef"/*.lef "$runs/lef/"
        sed 's/\<ed_site\>/nokit_site/' "$lef/ed_site.lef" > "$runs/lef/ed_site.lef"
        lef=$runs/lef ;;
    buffered_phase)
        cp -r "$block" "$runs/ed_mix"
        sed -f "$cases/buffered_phase.sed" "$block/ed_mix.v" > "$runs/ed_mix/ed_mix.v" || exit 1
        block=$runs/ed_mix ;;
    unclocked_phase)
        cp -r "$block" "$runs/ed_mix"
        sed -f "$cases/unclocked_phase.sed" "$block/ed_mix.sdc" > "$runs/ed_mix/ed_mix.sdc" || exit 1
        cmp -s "$block/ed_mix.sdc" "$runs/ed_mix/ed_mix.sdc" && { echo "block case: unclocked_phase.sed changes nothing"; exit 1; }
        block=$runs/ed_mix ;;
    *) echo "block case: unknown case '$case'"; exit 2 ;;
esac

ED_LEF_DIR=$lef ED_LIB=$lib ED_FLOW_DIR=$flow "$root/flow/run.sh" "$block" "$runs/run"
