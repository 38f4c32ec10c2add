#!/usr/bin/env bash
# fe_seq through the stock OpenROAD flow on sky130_fd_sc_hd, with the flow bench's three figures
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
platform_dir=$FLOW_HOME/platforms/sky130hd

# Corners
# The slow corner is cold as in the specification, which at 1.6 V is also the slower library. The fast
# one takes the cold library too, since it gives the least hold slack.
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
fast_lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib

rm -rf "$work"
mkdir -p "$work"
log=$work/flow.log

# KLayout's DRC on one thread
# The stock deck asks for four threads, so we run a copy of it with one.
sed 's/^threads([0-9]*)/threads(1)/' "$platform_dir/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -q '^threads(1)' "$work/sky130hd.lydrc"

# Flow
flow_args=(
  DESIGN_CONFIG="$root/flow/config.mk"
  WORK_HOME="$work"
  NUM_CORES=2
  KLAYOUT_DRC_FILE="$work/sky130hd.lydrc"
  CORNERS="slow fast"
  SLOW_LIB_FILES="$slow_lib"
  FAST_LIB_FILES="$fast_lib"
)
if ! make -C "$FLOW_HOME" "${flow_args[@]}" finish drc > "$log" 2>&1; then
  tail -30 "$log" >&2
  echo "flow failed, see $log" >&2
  exit 1
fi

results=$work/results/sky130hd/fe_seq/base
reports=$work/reports/sky130hd/fe_seq/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$reports/6_drc.lyrdb"; do
  [[ -s $file ]] || { echo "missing $file" >&2; exit 1; }
done

# Slack and antennas
RESULTS_DIR=$results FLOW_SDC=$root/flow/fe_seq.sdc \
  SLOW_LIB_FILE=$slow_lib FAST_LIB_FILE=$fast_lib \
  openroad -no_init -no_splash -exit -threads 2 "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
  || { tail -20 "$work/report.log" >&2; echo "timing report failed" >&2; exit 1; }
# An SDC object that matches nothing or an unconstrained endpoint voids the figures
if grep -q '^\[ERROR\|^Warning\|^\[WARNING' "$work/report.log"; then
  grep '^\[ERROR\|^Warning\|^\[WARNING' "$work/report.log" >&2
  exit 1
fi

figure() {
  local value
  value=$(awk -v name="$1" '$1 == "figure" && $2 == name { print $3 }' "$work/report.log")
  [[ $value =~ ^-?[0-9.]+(e-?[0-9]+)?$ ]] || { echo "no figure $1 in $work/report.log" >&2; exit 1; }
  echo "$value"
}
setup=$(figure setup_slack_ns)
hold=$(figure hold_slack_ns)
antennas=$(figure antenna_nets)

# Routing and KLayout DRC
route_drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$work/logs/sky130hd/fe_seq/base/5_2_route.json")
[[ $route_drc =~ ^[0-9]+$ ]] || { echo "no routing DRC count" >&2; exit 1; }
layout_drc=$(grep -c '<item>' "$reports/6_drc.lyrdb" || true)

echo "route DRC $route_drc, layout DRC $layout_drc, antenna nets $antennas" >&2
echo "violations = $((route_drc + layout_drc + antennas))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
