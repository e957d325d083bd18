#!/usr/bin/env bash
# Block flow runner
# Places and routes one block with flow/block.tcl in its own run folder, then has flow/judge.sh
# judge the lines that the flow printed. Usage: flow/run.sh BLOCK_FOLDER RUN_FOLDER
# ED_LEF_DIR, ED_GDS_DIR, ED_LIB and ED_FLOW_DIR may point at other views or a copy of the flow.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
export ED_ROOT=$root
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export ED_FLOW_DIR=$(cd "${ED_FLOW_DIR:-$root/flow}" && pwd)
export ED_LEF_DIR=${ED_LEF_DIR:-$root/build/lef}
export ED_LIB=${ED_LIB:-$root/build/lib/ed_typ_1p20V_25C.lib}
export ED_GDS_DIR=${ED_GDS_DIR:-$root/build/gds}
threads=${JOBS:-$(nproc)}

fail() {
    echo "block: FAIL: $*"
    exit 1
}

# Check the inputs before any run
[ $# -eq 2 ] || fail "usage: flow/run.sh BLOCK_FOLDER RUN_FOLDER"
block=$(cd "$1" 2>/dev/null && pwd) || fail "$1 is missing"
runs=$2
name=$(basename "$block")
for file in "$block/config.tcl" "$block/$name.v" "$block/$name.sdc" "$ED_LIB" "$ED_LEF_DIR/ed_site.lef" \
    "$ED_FLOW_DIR/block.tcl" "$ED_FLOW_DIR/judge.sh"; do
    [ -f "$file" ] || fail "$file is missing"
done
command -v openroad > /dev/null || fail "openroad is not on PATH"
export ED_BLOCK=$block

# Run the flow in a fresh folder
rm -rf "$runs"
mkdir -p "$runs"
runs=$(cd "$runs" && pwd)
echo "block: $name in $runs"
start=$SECONDS
(cd "$runs" && openroad -no_init -exit -threads "$threads" "$ED_FLOW_DIR/block.tcl" > flow.log 2>&1)
status=$?
echo "block: $name took $((SECONDS - start)) s"
grep -E "^(step|check|keep-out band|clock nets|flow: FAIL):|^#stdCell(GenAp|ValidPlanarAp|ValidViaAp|PinNoAp|PinCnt) |DRT-0199" \
    "$runs/flow.log" | sed 's/^\[INFO DRT-0199\] */detailed_route: /; s/^/block: /'
if [ $status -ne 0 ]; then
    grep -E "^\[ERROR|^Error" "$runs/flow.log" | head -5 | sed 's/^/block: /'
    fail "openroad stopped with exit $status, see $runs/flow.log"
fi

# Stream the routed block to GDS with the flow scripts' KLayout merge, from the kit's and the ed
# cells' GDS
platform=$FLOW_HOME/platforms/ihp-sg13g2
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
command -v klayout > /dev/null || fail "klayout is not on PATH"
gds_files="$kit/gds/sg13g2_stdcell.gds $(ls "$ED_GDS_DIR"/ed_*.gds 2>/dev/null | tr '\n' ' ')"
(cd "$runs" && "${PYTHON_EXE:-python3}" "$FLOW_HOME/util/generate_klayout_tech.py" --template "$platform/sg13g2.lyt" \
    --output klayout.lyt --lef-files "$kit/lef/sg13g2_tech.lef" "$kit/lef/sg13g2_stdcell.lef" "$ED_LEF_DIR"/ed_*.lef \
    --reference-dir . --map-files "$platform/sg13g2.map" && \
  klayout -zz -rd design_name="$name" -rd in_def="$name.def" -rd in_files="$gds_files" -rd seal_file= \
    -rd out_file="$name.gds" -rd tech_file=klayout.lyt -rd layer_map="$platform/sg13g2.map" \
    -r "$FLOW_HOME/util/def2stream.py") > "$runs/stream.log" 2>&1 || \
  { grep "ERROR" "$runs/stream.log" | head -5 | sed 's/^/block: /'; fail "the GDS of $name was not written, see $runs/stream.log"; }
echo "block: wrote $runs/$name.gds"

# Extract the routed block with Magic, and lift its nets to the top level of the deck that
# includes it, so that a bench names them as the DEF does
command -v magic > /dev/null || fail "magic is not on PATH"
(cd "$runs" && ED_EXTRACT_DEF=$name.def ED_EXTRACT_GDS="$gds_files" ED_EXTRACT_TECH=$kit/lef/sg13g2_tech.lef \
  ED_EXTRACT_OUT=$name.flat.spice magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
  "$ED_FLOW_DIR/extract.tcl") > "$runs/extract.log" 2>&1
grep -q "^extract: wrote" "$runs/extract.log" && [ -s "$runs/$name.flat.spice" ] || \
  { grep "^extract: FAIL" "$runs/extract.log" | sed 's/^/block: /'; fail "the extraction of $name failed, see $runs/extract.log"; }
{
    echo "* $name as routed, extracted by flow/extract.tcl with resistance and capacitance"
    awk '/^\.subckt/ { header = 1; next } header && /^\+/ { next } { header = 0 } /^\.ends/ { next } { print }' "$runs/$name.flat.spice"
} > "$runs/$name.rc.spice"
devices=$(grep -c "^X" "$runs/$name.rc.spice")
[ "$devices" -gt 0 ] || fail "the extraction of $name holds no device"
echo "block: extracted $devices devices into $runs/$name.rc.spice"

"$ED_FLOW_DIR/judge.sh" "$runs/flow.log"
