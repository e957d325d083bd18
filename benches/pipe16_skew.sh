#!/usr/bin/env bash
# pipe16_skew bench runner
# signoff runs this once for each corner. For every data set on d and every load on the exit rails
# it completes benches/pipe16_skew.sp with the corner's models, the data and the load, and runs
# ngspice on one thread in a folder of its own under $SIGNOFF_DIR, PIPE16_JOBS runs at a time.
# benches/pipe16_worst.sh then prints the worst deviation over every run and pair. The deck reads
# the routed block that `make block` extracted.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/kit.sh"
block=${PIPE16_BLOCK:-$root/build/blocks/ed_pipe16}
body=${PIPE16_DECK:-$root/benches/pipe16_skew.sp}
jobs=${PIPE16_JOBS:-4}

# ngspice drops a line of the deck or a measure with a message alone and still exits with 0
failure="^(Error|Warning: .*ignored)|Expression err|Cannot compute"

# Data sets and exit loads in fF. The balanced set comes first, since the line figures are its own.
data_sets=(balanced toggling a_repeats b_repeats)
loads=(2 8)

fail() {
    echo "pipe16_skew: FAIL: $*"
    exit 1
}

# Prints bit BIT of a data set in cycle CYCLE. In the judged cycle 2, balanced gives every line as
# many toggling as repeating stages, toggling makes every stage toggle, a_repeats makes domain A
# repeat and domain B toggle, and b_repeats the reverse.
bit_value() {
    local set=$1 bit=$2 cycle=$3
    case $set in
        balanced) echo $(( (cycle + bit) % 4 >= 2 )) ;;
        toggling) echo $(( cycle % 2 )) ;;
        a_repeats) echo $(( cycle >= 1 )) ;;
        b_repeats) echo $(( cycle >= 2 )) ;;
        *) return 1 ;;
    esac
}

# Prints the sources of d for a data set, each bit changing 4 ns before its cycle starts, in the
# wait of phase 0 (rule S1)
data_sources() {
    local set=$1 bit cycle value previous points
    local levels=(0 "{vdd}")
    echo "* Data $set"
    for bit in $(seq 0 15); do
        previous=$(bit_value "$set" "$bit" 0) || return 1
        points="0 ${levels[$previous]}"
        for cycle in 1 2 3; do
            value=$(bit_value "$set" "$bit" "$cycle")
            if [ "$value" != "$previous" ]; then
                points="$points $((20 * cycle - 4))n ${levels[$previous]} $((20 * cycle - 4)).1n ${levels[$value]}"
            fi
            previous=$value
        done
        echo "vd$bit d[$bit] 0 pwl($points 80n ${levels[$previous]})"
    done
}

# Prints a load of LOAD fF on every exit rail
exit_loads() {
    local load=$1 bit
    echo "* Exit loads"
    for bit in $(seq 0 15); do
        echo "cy$bit y[$bit] 0 ${load}f"
        echo "cyn$bit y_n[$bit] 0 ${load}f"
    done
}

# Writes and runs the deck of one data set and load in its own folder, and leaves the status of
# the run in the folder
run_one() {
    local set=$1 load=$2
    local folder=$SIGNOFF_DIR/${set}_${load}f
    rm -rf "$folder"
    mkdir -p "$folder"
    kit_folder "$folder"
    {
        echo "* ed_pipe16 phase-to-phase skew at $SIGNOFF_CORNER, data $set, exit load $load fF"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        sed -e '1d' -e '/^\.param vdd=/d' -e "s#\$ROOT/build/blocks/ed_pipe16#$block#g" -e '/^\.end$/d' "$body"
        data_sources "$set"
        exit_loads "$load"
        echo ".end"
    } > "$folder/deck.sp"
    run_deck "$folder" "pipe16_skew $set ${load}f" "$failure"
    echo $? > "$folder/status"
}

# Check the inputs
for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$body" "$block/ed_pipe16.rc.spice" "$block/pipe16_taps.inc"; do
    [ -f "$file" ] || fail "$file is missing"
done
[ -d "$SIGNOFF_DIR" ] || fail "$SIGNOFF_DIR is missing"
[[ "$jobs" =~ ^[1-9][0-9]*$ ]] || fail "PIPE16_JOBS is not a count: $jobs"

# Run every data set at every load, PIPE16_JOBS at a time
folders=()
running=0
for set in "${data_sets[@]}"; do
    for load in "${loads[@]}"; do
        if [ "$running" -ge "$jobs" ]; then
            wait -n
            running=$((running - 1))
        fi
        echo "pipe16_skew: running data $set with $load fF on each exit rail at $SIGNOFF_CORNER"
        run_one "$set" "$load" &
        running=$((running + 1))
        folders+=("$SIGNOFF_DIR/${set}_${load}f")
    done
done
wait

# Stop on the first failed run, with its first failed line
for folder in "${folders[@]}"; do
    if [ "$(cat "$folder/status" 2>/dev/null)" != 0 ]; then
        fail "ngspice failed at $SIGNOFF_CORNER: $(grep -Eim1 "$failure" "$folder/run.out" | cut -c1-200), see $folder/run.out"
    fi
done

# Print the worst over the runs, and the line figures of the balanced run at 2 fF
"$root/benches/pipe16_worst.sh" "${folders[@]}" > "$SIGNOFF_DIR/figures.txt" || { cat "$SIGNOFF_DIR/figures.txt"; exit 1; }
cat "$SIGNOFF_DIR/figures.txt"
