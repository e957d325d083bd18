#!/usr/bin/env bash
# ed-char timing
# Prints how long ed-char takes to characterise each cell at both corners, from a fresh run
# folder, with as many workers as there are cores. It is a benchmark, not a test: nothing here
# passes or fails on time.
set -euo pipefail
cd "$(dirname "$0")/.."

char=${1:-build/cmake/ed-char}
jobs=${JOBS:-$(nproc)}
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT

for source in cells/ed_*.toml; do
    cell=$(basename "$source" .toml)
    start=$(date +%s.%N)
    "$char" --jobs "$jobs" --out "$out/lib" --work "$out/char" "$source" > "$out/$cell.out"
    end=$(date +%s.%N)
    grep -E "done in" "$out/$cell.out" | sed "s/^ed-char: /bench: $cell /"
    printf 'bench: %-32s %6.1f s at both corners on %d workers\n' "$cell" "$(echo "$end - $start" | bc -l)" "$jobs"
done
