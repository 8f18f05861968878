#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh                   Wickfin logic through the stock flow and timing
# ------------------------------------------------------------------------------
set -euo pipefail

FLOW="$(cd "$(dirname "$0")" && pwd)"
OUT="$(mkdir -p "${1:?usage: run.sh OUTPUT_DIR [route|timing|tree]}" && cd "$1" && pwd)"
STEP="${2:-all}"
: "${FLOW_HOME:?FLOW_HOME names the stock flow}"
case "$STEP" in
    all|route|timing|tree) ;;
    *) echo "usage: run.sh OUTPUT_DIR [route|timing|tree]" >&2; exit 2 ;;
esac
# The sign-off runner sets OMP_NUM_THREADS=1, which nproc obeys, and the router
# then takes three times as long, so every processor is counted instead.
CORES="${NUM_CORES:-$(nproc --all)}"
export OMP_NUM_THREADS="$CORES"
ORFS=(make -C "$FLOW_HOME" DESIGN_CONFIG="$FLOW/config.mk" WORK_HOME="$OUT/orfs" NUM_CORES="$CORES")
REPORTS="$OUT/orfs/reports/asap7/wickfin_logic/base"

# Clock tree alone, timed at the fast corner on estimated wires
if [[ $STEP == tree ]]; then
    rm -rf "$OUT/orfs" "$OUT"/timing_*
    "${ORFS[@]}" cts > "$OUT/flow.log" 2>&1
    TIMING_STAGE=cts TIMING_CORNER=fast TIMING_REPORT="$OUT/timing_tree_fast.rpt" \
        "${ORFS[@]}" run RUN_SCRIPT="$FLOW/timing.tcl" RUN_LOG_NAME_STEM=timing_tree_fast \
        > "$OUT/timing_tree_fast.log" 2>&1
    exit 0
fi

# Place and route
if [[ $STEP != timing ]]; then
    rm -rf "$OUT/orfs" "$OUT"/timing_* "$OUT/layout_logic.png"
    "${ORFS[@]}" finish > "$OUT/flow.log" 2>&1
fi
if [[ $STEP == route ]]; then
    exit 0
fi

# One session for each corner
rm -f "$OUT"/timing_* "$OUT/layout_logic.png"
for corner in slow fast; do
    TIMING_STAGE=route TIMING_CORNER=$corner TIMING_REPORT="$OUT/timing_$corner.rpt" \
        "${ORFS[@]}" run RUN_SCRIPT="$FLOW/timing.tcl" RUN_LOG_NAME_STEM="timing_$corner" \
        > "$OUT/timing_$corner.log" 2>&1
done

# Picture for the datasheet, from the flow's own routing image (a PNG despite its name)
python3 "$FLOW/layout_png.py" "$REPORTS/final_routing.webp.png" "$OUT/layout_logic.png"
