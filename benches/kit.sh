# Kit and corner helpers for ngspice scripts
# Sourced by the scripts that run ngspice from the project's root. PDK_ROOT must be set.

# Prints a corner's process, vdd or temp from the locked limits
corner_value() {
    awk -v corner="$1" -v key="$2" '
        /^\[/ { inside = 0 }
        $1 == "name" && $3 == "\"" corner "\"" { inside = 1 }
        inside && $1 == key { gsub(/"/, "", $3); print $3; exit }
    ' signoff/ed.limits.toml
}

# Lays out a run folder for the kit's models: one thread, the compiled devices, and the lv MOS corners
kit_folder() {
    {
        echo "set num_threads=1"
        for file in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do
            echo "osdi '$file'"
        done
    } > "$1/.spiceinit"
    ln -s "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" "$1/cornerMOSlv.lib"
}

# Lays out a run folder at a corner and writes its deck.sp from a deck of the tests: the deck's title
# line, the corner's models and temperature, vdd and any other parameters given, the netlist, and
# the rest of the deck. Gives status 1 where the locked limits lack the corner.
#   corner_deck FOLDER CORNER DECK NETLIST ["name=value ..."]
corner_deck() {
    local folder=$1 corner=$2 deck=$3 netlist=$4 parameters=${5:-}
    local process vdd temp
    process=$(corner_value "$corner" process)
    vdd=$(corner_value "$corner" vdd)
    temp=$(corner_value "$corner" temp)
    [ -n "$process" ] && [ -n "$vdd" ] && [ -n "$temp" ] || return 1
    rm -rf "$folder"
    mkdir -p "$folder"
    kit_folder "$folder"
    {
        head -n 1 "$deck"
        echo ".lib cornerMOSlv.lib mos_$process"
        echo ".temp $temp"
        echo ".param vdd=$vdd${parameters:+ $parameters}"
        echo ".include \"$(realpath "$netlist")\""
        tail -n +2 "$deck"
    } > "$folder/deck.sp"
}

# Runs deck.sp of a run folder into run.out, and gives status 1 on a failed run or on a line of
# run.out that matches the third argument, by default an error or a failed measure
run_deck() {
    local failure=${3:-'^\s*error|failed'}
    echo "$2: running ngspice in $1"
    if ! (cd "$1" && ngspice -b deck.sp > run.out 2>&1); then
        echo "$2: ngspice failed, see $1/run.out: $(grep -m1 -iE '^\s*error' "$1/run.out" || true)" >&2
        return 1
    fi
    if grep -qiE "$failure" "$1/run.out"; then
        echo "$2: a line or a measure failed, see $1/run.out: $(grep -m1 -iE "$failure" "$1/run.out")" >&2
        return 1
    fi
}
