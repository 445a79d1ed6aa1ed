#!/usr/bin/env bash
# the speed controller through the stock OpenROAD flow (sky130hd), then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# the flow writes into its working folder, so it runs from a fresh one under build/
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$SECONDS
if ! "${flow[@]}" > flow.log 2>&1; then
  tail -20 flow.log >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow took $((SECONDS - start)) s" >&2

if ! "${flow[@]}" run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=figures > figures.log 2>&1; then
  tail -20 figures.log >&2
  echo "figures failed, see $work/figures.log" >&2
  exit 1
fi

status=0
for name in violations setup_slack_ns hold_slack_ns idd_fast_ua idd_slow_ua; do
  if ! grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" figures.log; then
    echo "no figure $name in $work/figures.log" >&2
    status=1
  fi
done
exit $status
