#!/usr/bin/env bash
# bist_flow: rtl/march_bist.sv through the kit's stock OpenROAD flow, then timing at the slow and the
# fast corner, each alone, with a 5% derate
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
case "$work/" in
  "$root/build/"*) ;;
  "$root/"*) echo "bist_flow: run folder $work is inside the source tree" >&2; exit 1 ;;
esac
: "${FLOW_HOME:?bist_flow: FLOW_HOME (OpenROAD-flow-scripts) is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "bist_flow: no Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || { echo "bist_flow: $tool is not on PATH" >&2; exit 1; }
done
mkdir -p "$work"
start=$(date +%s)

# the extraction writes into the current folder
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES="${FLOW_CORES:-2}" finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "bist_flow: the flow failed ($work/flow.log)" >&2
  exit 1
fi
results=$work/results/ihp-sg13g2/march_bist/base
logs=$work/logs/ihp-sg13g2/march_bist/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$file" ] || { echo "bist_flow: the flow left no $file" >&2; exit 1; }
done

# timing, one corner a session
platform=$FLOW_HOME/platforms/ihp-sg13g2/lib
setup=; hold=
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C; do
  name=${corner%%:*}
  log=$work/timing_$name.log
  TIMING_LIB=$platform/${corner#*:}.lib TIMING_ODB=$results/6_final.odb \
  TIMING_SDC=$root/flow/constraint.sdc TIMING_SPEF=$results/6_final.spef \
    openroad -no_init -exit "$root/flow/timing.tcl" > "$log" 2>&1 \
    || { tail -20 "$log" >&2; echo "bist_flow: timing at the $name corner failed ($log)" >&2; exit 1; }
  s=$(sed -n 's/^setup_slack_ns = \(-\?[0-9.]*\)$/\1/p' "$log")
  h=$(sed -n 's/^hold_slack_ns = \(-\?[0-9.]*\)$/\1/p' "$log")
  [ -n "$s" ] && [ -n "$h" ] || { echo "bist_flow: no slack in $log" >&2; exit 1; }
  echo "$name: setup slack $s ns, hold slack $h ns"
  setup=$(printf '%s\n' $setup $s | sort -g | head -1)
  hold=$(printf '%s\n' $hold $h | sort -g | head -1)
done

# detailed routing's last count
violations=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$violations" ] || { echo "bist_flow: no violation count in $logs/5_2_route.log" >&2; exit 1; }

echo "flow wall time $(( $(date +%s) - start )) s"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
