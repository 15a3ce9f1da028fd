#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root="$PWD"
work="$root/build/flow"

# tools
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "error: no ORFS Makefile in $FLOW_HOME"; exit 1; }
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "error: missing tool: $tool"; exit 1; }
done

# the whole flow from the RTL, on one core
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "error: the flow stopped, see $work/flow.log"
  exit 1
fi
echo "flow_seconds = $((SECONDS - start))"

python3 flow/flow_report.py "$work/logs/ihp-sg13g2/goda_logic/base"
