#!/usr/bin/env bash
# Encoder flow bench
set -u -o pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${ENCODER_FLOW_WORK:-${SIGNOFF_DIR:-$root/build/flow/encoder}}"
cores="${ENCODER_FLOW_CORES:-2}"
python="${PYTHON:-python3}"

fail() {
    echo "encoder_flow: $*" >&2
    exit 1
}

# Check the tools and the flow
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    fail "FLOW_HOME does not hold the OpenROAD flow"
fi
for tool in make yosys openroad sta "$python"; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

# Start from an empty work folder
# The stock Makefile reuses any result newer than its inputs, and a stale one would be judged.
orfs="$work/orfs"
rm -rf "$orfs"
mkdir -p "$orfs" || fail "cannot create $orfs"
log="$work/flow.log"
: >"$log"

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/encoder/config.mk"
      WORK_HOME="$orfs" NUM_CORES="$cores")

# Run each stage up to the final report
run_flow() {
    local stage
    for stage in synth floorplan place cts route finish; do
        echo "encoder_flow: running $stage"
        if ! "${flow[@]}" "$stage" >>"$log" 2>&1; then
            tail -n 40 "$log" >&2
            echo "encoder_flow: $stage failed, see $log" >&2
            return 1
        fi
    done
}

TIMEFORMAT="encoder_flow: flow took %1R s of wall time, %1U s user and %1S s system"
time run_flow || exit 1

results="$orfs/results/ihp-sg13g2/encoder/base"
reports="$orfs/reports/ihp-sg13g2/encoder/base"
logs="$orfs/logs/ihp-sg13g2/encoder/base"
for file in "$results/6_final.v" "$results/6_final.spef" "$logs/5_2_route.json" \
            "$logs/6_report.json"; do
    [ -s "$file" ] || fail "missing $file"
done

# The DRC report is empty when routing is clean
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"

# Print the size of the routed block
"$python" - "$logs/6_report.json" <<'EOF' || fail "cannot read the final metrics"
import json, sys
metrics = json.load(open(sys.argv[1]))
cells = metrics["finish__design__instance__count__stdcell"]
area = metrics["finish__design__instance__area__stdcell"]
print(f"encoder_flow: {cells} cells of {area:.1f} um2 without fill")
EOF

# Time each corner on its own
# OpenSTA reads the routed netlist, the flow's SPEF and the committed SDC with one corner's
# Liberty at a time, as sign-off does, rather than the flow's two-corner session.
platform="$FLOW_HOME/platforms/ihp-sg13g2/lib"
declare -A liberty=(
    [slow]="$platform/sg13g2_stdcell_slow_1p08V_125C.lib"
    [fast]="$platform/sg13g2_stdcell_fast_1p32V_m40C.lib"
)
reports_sta=()
for corner in slow fast; do
    echo "encoder_flow: timing the $corner corner"
    report="$work/sta_$corner.rpt"
    if ! ENCODER_CORNER="$corner" ENCODER_LIBERTY="${liberty[$corner]}" \
         ENCODER_NETLIST="$results/6_final.v" ENCODER_SPEF="$results/6_final.spef" \
         ENCODER_SDC="$root/flow/encoder/constraint.sdc" \
         timeout 300 sta -no_init -no_splash -exit "$root/flow/encoder/sta.tcl" >"$report" 2>&1; then
        tail -n 20 "$report" >&2
        fail "OpenSTA failed at the $corner corner"
    fi
    if grep -q '^Error' "$report"; then
        grep '^Error' "$report" >&2
        fail "OpenSTA reported an error at the $corner corner, see $report"
    fi
    reports_sta+=("$report")
done

# Read the figures
"$python" "$root/scripts/encoder_flow_report.py" \
    --route-metrics "$logs/5_2_route.json" --drc "$reports/5_route_drc.rpt" \
    --sta "${reports_sta[@]}" || exit 1
