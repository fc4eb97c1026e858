#!/usr/bin/env bash
# Place and route tafxc_sync
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
export TAFXC_ROOT="$root"

# run the stock flow to the final report
echo "flow: tafxc_sync at 2.2 GHz into $work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "flow: the stock flow stopped, see $work/flow.log"
  exit 1
fi

# print the figures from the flow's own reports
echo "flow: reading the reports"
python3 "$root/flow/figures.py" "$work/logs/ihp-sg13g2/tafxc_sync/base"
