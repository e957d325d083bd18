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
