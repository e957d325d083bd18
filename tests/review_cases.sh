#!/usr/bin/env bash
# Review case decks
# Runs each deck of tests/cases/review on the extracted ed_ecrl_buf_x1 at the typical corner,
# one ngspice thread a run, each in its own folder, and prints the measured values. A missing
# netlist, an ngspice error or a failed measure stops it.
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

netlist=${REVIEW_NETLIST:-build/extracted/ed_ecrl_buf_x1.spice}
runs=${REVIEW_RUNS:-build/review}
if [ ! -f "$netlist" ]; then
    echo "review: $netlist is missing; run signoff extract signoff/ed.toml first" >&2
    exit 1
fi

for deck in tests/cases/review/*.sp; do
    name=$(basename "$deck" .sp)
    folder=$runs/$name
    rm -rf "$folder"
    mkdir -p "$folder"

    # Lay out the run folder
    cp "$deck" "$folder/deck.sp"
    cp "$netlist" "$folder/ed_ecrl_buf_x1.spice"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
    ln -s "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" "$folder/cornerMOSlv.lib"

    # Run and collect the measures
    echo "review: $name"
    if ! (cd "$folder" && ngspice -b deck.sp > run.out 2>&1); then
        echo "review: $name: ngspice failed, see $folder/run.out" >&2
        exit 1
    fi
    if grep -qiE "^\s*error|failed" "$folder/run.out"; then
        echo "review: $name: a measure or a line failed, see $folder/run.out" >&2
        exit 1
    fi
    grep -E '^[a-z_]+ += ' "$folder/run.out" | sed "s/^/  $name./"
done
