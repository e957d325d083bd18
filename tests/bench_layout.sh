#!/usr/bin/env bash
# ed-layout timing
# Prints how long ed-layout takes for each cell. It is a
# benchmark, not a test: nothing here passes or fails on time.
set -euo pipefail

layout=${1:-build/cmake/ed-layout}
runs=${RUNS:-20}
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT

for source in cells/ed_ecrl_buf_x1.toml cells/ed_ecrl_reg4.toml; do
    # Warm the kit files into the page cache
    "$layout" --out "$out" "$source" > /dev/null

    # Time the runs together
    start=$(date +%s.%N)
    for _ in $(seq "$runs"); do "$layout" --out "$out" "$source" > /dev/null; done
    end=$(date +%s.%N)
    printf 'bench: %-32s %6.1f ms a run, mean of %d runs\n' "$source" \
        "$(echo "($end - $start) * 1000 / $runs" | bc -l)" "$runs"
done
