#!/usr/bin/env bash
# Stock ORFS flow on the trim controller, then each corner timed on its own
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES=2)

variable() {
  local value
  value=$("${orfs[@]}" --no-print-directory -s "print-$1" | sed -n "s/^$1: //p")
  if [ -z "$value" ]; then
    echo "run_flow: ORFS gives no $1" >&2
    exit 1
  fi
  echo "$value"
}

fail() {
  echo "run_flow: $1; the end of $2:" >&2
  tail -n 20 "$2" >&2
  exit 1
}

# Flow, from synthesis to the final GDS and its extraction. The flow's make lvs fails
# as installed, so it is left out.
rm -rf "$work/orfs"
mkdir -p "$work/orfs"
start=$SECONDS
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || fail "make finish failed" "$work/flow.log"

results=$(variable RESULTS_DIR)
reports=$(variable REPORTS_DIR)
logs=$(variable LOG_DIR)

# Corners, one session each
for corner in slow fast; do
  libs=$(variable "${corner^^}_LIB_FILES")
  TRIM_CTRL_LIB_FILES=$libs \
  TRIM_CTRL_ODB=$results/6_final.odb \
  TRIM_CTRL_SPEF=$results/6_final.spef \
  TRIM_CTRL_SDC=$root/flow/trim_ctrl.sdc \
  TRIM_CTRL_REPORT=$work/timing_$corner.rpt \
  TRIM_CTRL_PATHS=$work/paths_$corner.rpt \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/corner_timing.tcl" \
    > "$work/timing_$corner.log" 2>&1 || fail "timing at $corner failed" "$work/timing_$corner.log"
done

python3 "$root/flow/flow_reports.py" \
  --route-log "$logs/5_2_route.log" \
  --drc "$reports/5_route_drc.rpt" \
  --antennas "$reports/drt_antennas.log" \
  --timing "slow=$work/timing_slow.rpt" \
  --timing "fast=$work/timing_fast.rpt"
echo "run_flow: flow and timing took $((SECONDS - start)) s in $work" >&2
