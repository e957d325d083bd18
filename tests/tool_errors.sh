#!/usr/bin/env bash
# Faulty inputs to the tools
# Usage: tests/tool_errors.sh CASE, where CASE is one of the cases below. The script runs one tool
# on the case's input, prints what the tool printed and what it wrote, and exits with the tool's
# status. ED_TOOLS names the folder of the built tools, ERRORS_RUNS the scratch folder.
# ed-char runs with a stand-in ngspice first on PATH, which notes each start and fails, so that a
# case can tell whether any simulation began.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
tools=${ED_TOOLS:-$root/build/cmake}
runs=${ERRORS_RUNS:-$root/build/tool-errors}
cases=tests/cases/errors
name=${1:-}

fail() {
    echo "tool_errors: FAIL: $*"
    exit 1
}

# Write the stand-in ngspice and a folder of netlists for ed-char
stand_in() {
    mkdir -p "$runs/bin" "$runs/extracted"
    printf '#!/bin/sh\necho "$PWD" >> "%s/ngspice.started"\nexit 3\n' "$runs" > "$runs/bin/ngspice"
    chmod +x "$runs/bin/ngspice"
    cp tests/cases/char/switch.spice "$runs/extracted/ed_case_switch.spice"
}

# Run ed-char on the sources given, with the good switch of tests/cases/char first
run_char() {
    stand_in
    echo "tool_errors: $name: ed-char on tests/cases/char/switch.toml $*"
    PATH="$runs/bin:$PATH" "$tools/ed-char" --jobs 1 --out "$runs/lib" --work "$runs/work" --extracted "$runs/extracted" \
        tests/cases/char/switch.toml "$@" 2>&1
    status=$?
    if [ -f "$runs/ngspice.started" ]; then
        echo "tool_errors: $name: ngspice started $(wc -l < "$runs/ngspice.started") times"
    else
        echo "tool_errors: $name: ngspice did not start"
    fi
    [ -e "$runs/work" ] && echo "tool_errors: $name: ed-char made its work folder"
    return $status
}

run_views() {
    echo "tool_errors: $name: ed-views --typical $1 on $2"
    "$tools/ed-views" --typical "$1" --lib-dir $cases/libs --verilog-out "$runs/verilog" "$2" 2>&1
    status=$?
    [ -e "$runs/verilog" ] && echo "tool_errors: $name: ed-views wrote $(ls "$runs/verilog")"
    return $status
}

run_layout() {
    echo "tool_errors: $name: ed-layout on $1"
    "$tools/ed-layout" --out "$runs/layout" "$1" 2>&1
    status=$?
    [ -e "$runs/layout" ] && echo "tool_errors: $name: ed-layout wrote $(ls "$runs/layout")"
    return $status
}

[ -n "$name" ] || fail "name a case"
for tool in ed-layout ed-char ed-views; do
    [ -x "$tools/$tool" ] || fail "$tools/$tool is missing"
done
runs=$runs/$name
rm -rf "$runs"
mkdir -p "$runs"

case "$name" in
    char_control) run_char ;;
    char_statetable) run_char $cases/statetable_typo.toml ;;
    char_function) run_char $cases/function_typo.toml ;;
    views_statetable) run_views typ_1p20V_25C $cases/statetable_typo.toml ;;
    views_function) run_views typ_1p20V_25C $cases/function_typo.toml ;;
    views_corner) run_views nocorner cells/ed_ecrl_buf_x1.toml ;;
    layout_template) run_layout $cases/missing_template.toml ;;
    layout_stage) run_layout $cases/missing_stage.toml ;;
    *) fail "no case $name" ;;
esac
