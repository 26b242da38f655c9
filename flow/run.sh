#!/bin/sh
# The logic through the stock OpenROAD flow into FOLDER, then its timing at each corner
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow="make -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk LAITRO_ROOT=$root WORK_HOME=$work NUM_CORES=1"

if ! $flow finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "the flow stopped; see $work/flow.log" >&2
  exit 1
fi

# One session a corner, each with that corner's Liberty alone
for corner in slow fast; do
  rm -f "$work/report_$corner.txt"
  $flow run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM="report_$corner" \
    LAITRO_CORNER=$corner LAITRO_REPORT="$work/report_$corner.txt" >"$work/report_$corner.log" 2>&1
  if ! grep -q '^end$' "$work/report_$corner.txt" 2>/dev/null; then
    tail -n 30 "$work/report_$corner.log"
    echo "the $corner report did not finish; see $work/report_$corner.log" >&2
    exit 1
  fi
done
