#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    Trim search through the stock OpenROAD flow
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

case "$work" in
  "$flow_home"|"$flow_home"/*) echo "error: the flow must not work inside $flow_home" >&2; exit 2;;
esac

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# Every run starts clean, so figures never come from an earlier run.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

status=0
make -C "$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    ALSIB_ROOT="$root" \
    WORK_HOME="$work" \
    FLOW_HOME="$flow_home" \
    finish >"$work/flow.log" 2>&1 || status=$?

if [ "$status" -ne 0 ]; then
  tail -n 40 "$work/flow.log" >&2
  echo "error: the flow stopped with status $status (log: $work/flow.log)" >&2
  exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

python3 "$root/flow/flow_figures.py" \
    --logs "$work/logs/sky130hd/alsib_trim_sar/base" \
    --reports "$work/reports/sky130hd/alsib_trim_sar/base"
