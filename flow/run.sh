#!/usr/bin/env bash
# Places and routes the test sequencer and prints its timing and routing figures.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
design=sky130hd/test_sequencer/base

: "${FLOW_HOME:?FLOW_HOME must point at the flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# yosys-abc writes its scratch files under TMPDIR.
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
# The transistor netlist (CDL) follows the routed design, for the power-down bench.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 \
    all "results/$design/6_final.cdl" > make.log 2>&1; then
  tail -n 30 make.log
  echo "flow failed, see $work/make.log"
  exit 1
fi
elapsed=$(( $(date +%s) - start ))

finish_report=reports/$design/6_finish.rpt
drc_report=reports/$design/5_route_drc.rpt
route_log=logs/$design/5_2_route.log
for file in "$finish_report" "$drc_report" "$route_log"; do
  [[ -f $file ]] || { echo "missing $work/$file"; exit 1; }
done

# SLACKS
# Both corners are loaded, so every figure below is the worse of slow and
# fast. Setup includes the recovery of test_en and hold includes its removal.
setup=$(awk '/^worst slack max / {print $4}' "$finish_report")
hold=$(awk '
  /report_checks -path_delay min/ {inside = 1; next}
  /report_checks -path_delay max/ {inside = 0}
  inside && /slack \((MET|VIOLATED)\)/ {
    if (worst == "" || $1 < worst) worst = $1
  }
  END {print worst}' "$finish_report")

# ROUTING
# An empty DRC report means no violations, so the count is checked against
# the router's own final figure.
violations=$(grep -c '^ *violation type:' "$drc_report" || true)
router_count=$(awk '/Number of violations =/ {count = $NF} END {sub(/\.$/, "", count); print count}' "$route_log")

number='^-?[0-9]+(\.[0-9]+)?$'
[[ $setup =~ $number ]] || { echo "cannot read setup slack from $finish_report"; exit 1; }
[[ $hold =~ $number ]] || { echo "cannot read hold slack from $finish_report"; exit 1; }
[[ $router_count =~ ^[0-9]+$ ]] || { echo "cannot read the violation count from $route_log"; exit 1; }
if [[ $violations -ne $router_count ]]; then
  echo "$drc_report lists $violations violations, the router reported $router_count"
  exit 1
fi

echo "flow time = ${elapsed} s"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
