#!/usr/bin/env bash
# Schematic netlists
#
# Usage: schematics/netlist.sh [OUTDIR]
# Writes OUTDIR/CELL.spice (default build/schematics) for every
# schematics/CELL.sch that has a symbol schematics/CELL.sym.

set -euo pipefail

# Select the kit
# The kit's xschemrc reads PDK, which a shell may still hold for another kit.
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Resolve paths from the project root
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-build/schematics}
case $out in
  /*) ;;
  *) out=$PWD/$out ;;
esac
cd "$root"

rcfile=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
if [[ ! -f $rcfile ]]; then
  echo "netlist: xschemrc not found at $rcfile" >&2
  exit 1
fi

mkdir -p "$out"

# Create the user folder xschem expects
# Without $HOME/.xschem some batch runs exit 1 and write nothing.
mkdir -p "$HOME/.xschem"

log=$(mktemp)
trap 'rm -f "$log"' EXIT

# Netlist the top level as a subcircuit with the symbol's pin order
# Several runs started in the same second can fail with the default
# disk undo buffer, so it is kept in memory.
settings='set top_is_subckt 1; set undo_type memory'

count=0
for sch in schematics/*.sch; do
  [[ -e $sch ]] || continue
  cell=$(basename "$sch" .sch)
  spice=$out/$cell.spice

  # Skip drawings without a symbol
  if [[ ! -f schematics/$cell.sym ]]; then
    echo "netlist: $cell skipped, no symbol"
    continue
  fi

  echo "netlist: $cell -> $spice"
  rm -f "$spice"

  # Run xschem in batch
  if ! xschem -n -s -q -x --rcfile "$rcfile" --tcl "$settings" \
      -o "$out" "$sch" >"$log" 2>&1; then
    cat "$log" >&2
    rm -f "$spice"
    echo "netlist: xschem failed on $sch" >&2
    exit 1
  fi

  # Check the output
  if [[ ! -s $spice ]]; then
    cat "$log" >&2
    echo "netlist: $sch gave no netlist $spice" >&2
    exit 1
  fi
  if ! grep -Eq "^\.subckt $cell( |\$)" "$spice"; then
    rm -f "$spice"
    echo "netlist: $spice from $sch lacks '.subckt $cell'" >&2
    exit 1
  fi

  count=$((count + 1))
done

if (( count == 0 )); then
  echo "netlist: no schematic with a symbol in schematics/" >&2
  exit 1
fi
echo "netlist: done, $count cells"
