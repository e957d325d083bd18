#!/usr/bin/env bash
# Document figures against their runs
# Reads each row of doc/figures.list, takes the figure from the output of the run that the row
# names, and looks for the row's text with that figure in the document. It passes when every row
# is found, and fails on a figure that differs, a document that does not name its run, a missing
# document or output, an output with no matching line or no number there, and a garbled row.
#   tests/doc_figures.sh [LIST]
set -euo pipefail
cd "$(dirname "$0")/.."

list=${1:-doc/figures.list}

fail() {
    echo "doc_figures: FAIL, $*" >&2
    exit 1
}

[ -f "$list" ] || fail "$list is missing"

# Join a document's lines, so that a wrapped sentence reads as one
joined() {
    tr '\n' ' ' < "$1" | tr -s ' '
}

number='^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'
rows=0
wrong=0
while IFS= read -r line || [ -n "$line" ]; do
    [[ $line =~ ^[[:space:]]*(#|$) ]] && continue
    rows=$((rows + 1))

    # Split the row into its six fields; the text, last, may hold " | " itself
    fields=()
    rest=$line
    while [[ $rest == *" | "* ]] && (( ${#fields[@]} < 5 )); do
        fields+=("${rest%% | *}")
        rest=${rest#* | }
    done
    fields+=("$rest")
    [ "${#fields[@]}" -eq 6 ] || fail "$list: the row '$line' has ${#fields[@]} fields, not 6"
    document=${fields[0]}
    run=${fields[1]}
    output=${fields[2]}
    pattern=${fields[3]}
    format=${fields[4]}
    text=${fields[5]}
    [[ $text == *"{}"* ]] || fail "$list: the row '$line' has no {} in its text"
    [ -f "$document" ] || fail "$document is missing"
    [ -f "$output" ] || fail "$output is missing; run '$run' first"

    # Take the figure from the first line of the output that matches
    value=""
    while IFS= read -r printed; do
        if [[ $printed =~ $pattern ]]; then
            value=${BASH_REMATCH[1]-}
            break
        fi
    done < "$output"
    [ -n "$value" ] || fail "$output has no line that matches '$pattern'"
    [[ $value =~ $number ]] || fail "$output gives '$value' for '$pattern', which is no number"

    # Write the figure in the row's format, and look for it and for the run in the document
    figure=$(printf "$format" "$value")
    expected=$(tr -s ' ' <<< "${text//\{\}/$figure}")
    body=$(joined "$document")
    if [[ $body != *"$run"* ]]; then
        echo "doc_figures: $document does not name the run '$run'" >&2
        wrong=$((wrong + 1))
    elif [[ $body != *"$expected"* ]]; then
        echo "doc_figures: $document lacks '$expected', from '$run' in $output" >&2
        wrong=$((wrong + 1))
    else
        echo "doc_figures: $document: $figure from '$run'"
    fi
done < "$list"

[ "$rows" -gt 0 ] || fail "$list has no row"
[ "$wrong" -eq 0 ] || fail "$wrong of $rows figures differ from their runs"
echo "doc_figures: PASS, $rows figures"
