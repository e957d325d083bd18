#!/usr/bin/env bash
# Schematic netlists
#
# Writes OUTDIR/CELL.spice from each schematic with xschem, in the kit's device names, with a
# header that names this script. These are the SPICE views of the cells and the schematics that
# signoff's LVS compares with the layout.

set -euo pipefail

usage() {
  cat <<'EOF'
usage: schematics/netlist.sh [--help] [OUTDIR [SCHEMATIC.sch ...]]

Writes OUTDIR/CELL.spice for each SCHEMATIC.sch that has a symbol CELL.sym beside it.

  OUTDIR          folder of the netlists, build/schematics when not given
  SCHEMATIC.sch   schematics to netlist, every schematics/*.sch when none is given
  --help, -h      print this text and exit

It stops with the schematic's file, and its line where xschem names an instance, when xschem fails,
leaves a symbol out, writes no subcircuit, or waits for input.
EOF
}

case ${1:-} in
  -h|--help) usage; exit 0 ;;
  -*) usage >&2; exit 2 ;;
esac

# Select the kit
# The kit's xschemrc reads PDK, which a shell may still hold for another kit.
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Resolve paths from the project root
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
absolute() {
  case $1 in
    /*) echo "$1" ;;
    *) echo "$PWD/$1" ;;
  esac
}
out=$(absolute "${1:-build/schematics}")
shift $(( $# > 0 ? 1 : 0 ))
schematics=()
for sch in "$@"; do
  schematics+=("$(absolute "$sch")")
done
cd "$root"
if (( ${#schematics[@]} == 0 )); then
  schematics=(schematics/*.sch)
fi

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

# Answer any wait for input with an exit
# xschem quits by itself after netlisting. Should it fall into its interactive prompt instead,
# it reads these two lines and stops, so a run takes at most two lines of input.
waited=97
answer="puts stderr {xschem waited for input}
exit $waited"

# Print the project's name of a file
shown() {
  local path=$1
  echo "${path#"$root"/}"
}

# Stop with a schematic's reason
stop() {
  local sch=$1
  shift
  echo "netlist: $(shown "$sch")$*" >&2
  exit 1
}

# Print the last lines xschem wrote, or say it wrote none
reason() {
  # Drop the start-up lines that every run prints
  local said
  said=$(grep -vE '^(Using run time directory|Sourcing |MODELS_[A-Z]+:|\s*$)' "$log" || true)
  if [[ -n $said ]]; then
    tail -n 20 <<<"$said" | sed 's/^/netlist: xschem: /' >&2
  else
    echo "netlist: xschem printed nothing" >&2
  fi
}

# Give the line of the first record whose brace is never closed
unclosed_line() {
  awk '
    depth == 0 && /\{/ { start = NR }
    {
      line = $0
      gsub(/\\[{}]/, "", line)
      depth += gsub(/\{/, "", line) - gsub(/\}/, "", line)
    }
    END { if (depth > 0) print start }
  ' "$1"
}

count=0
for sch in "${schematics[@]}"; do
  [[ -f $sch ]] || stop "$sch" ": no such schematic"
  cell=$(basename "$sch" .sch)
  spice=$out/$cell.spice

  # Skip drawings without a symbol
  if [[ ! -f $(dirname "$sch")/$cell.sym ]]; then
    echo "netlist: $cell skipped, no symbol"
    continue
  fi

  echo "netlist: $cell -> $spice"
  rm -f "$spice"

  # Run xschem in batch
  status=0
  xschem -r -n -s -q -x --rcfile "$rcfile" --tcl "$settings" \
    -o "$out" "$sch" >"$log" 2>&1 <<<"$answer" || status=$?

  # Check how xschem stopped
  if (( status == waited )); then
    reason
    rm -f "$spice"
    stop "$sch" ": xschem waited for input instead of quitting after the netlist"
  fi
  if (( status != 0 )); then
    reason
    rm -f "$spice"
    line=$(unclosed_line "$sch")
    [[ -n $line ]] && stop "$sch" ":$line: xschem failed with status $status; the record on this line is never closed"
    stop "$sch" ": xschem failed with status $status"
  fi

  # Check the output
  if [[ ! -s $spice ]]; then
    reason
    stop "$sch" ": xschem wrote no netlist $spice"
  fi
  if ! grep -Eq "^\.subckt $cell( |\$)" "$spice"; then
    reason
    rm -f "$spice"
    stop "$sch" ": the netlist lacks '.subckt $cell'"
  fi

  # Name each instance whose symbol xschem did not find
  missing=$(sed -n 's/^\*  *\([^ ]*\) *- *\(.*[^ ]\) *IS MISSING.*/\1 \2/p' "$spice")
  if [[ -n $missing ]]; then
    while read -r instance symbol; do
      line=$(grep -n -m1 -E "name=$instance([[:space:]}]|\$)" "$sch" | cut -d: -f1 || true)
      echo "netlist: $(shown "$sch"):${line:-?}: xschem found no symbol $symbol for instance $instance" >&2
    done <<<"$missing"
    rm -f "$spice"
    exit 1
  fi

  # Write the header in place of xschem's path line, which names this machine's folder
  {
    echo "* $cell, schematic netlist"
    echo "* Generated by schematics/netlist.sh with xschem from $(shown "$sch"); do not edit."
    echo "* This is the schematic, not an extraction: the kit's devices at their drawn sizes, with no parasitics."
    grep -v '^\*\* sch_path:' "$spice"
  } >"$spice.partial"
  mv "$spice.partial" "$spice"

  count=$((count + 1))
done

if (( count == 0 )); then
  echo "netlist: no schematic with a symbol among ${schematics[*]}" >&2
  exit 1
fi
echo "netlist: done, $count cells"
