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

# Prints the model and temperature lines of a corner from the locked limits, and gives status 1
# where the limits lack the corner
corner_lines() {
    local process temp
    process=$(corner_value "$1" process)
    temp=$(corner_value "$1" temp)
    [ -n "$process" ] && [ -n "$temp" ] || return 1
    echo ".lib cornerMOSlv.lib mos_$process"
    echo ".temp $temp"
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
