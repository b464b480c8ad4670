#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR must name an empty folder}
work=$(realpath "$work")
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/stim_sequencer/base
reports=$work/reports/ihp-sg13g2/stim_sequencer/base
logs=$work/logs/ihp-sg13g2/stim_sequencer/base

# FLOW
# The flow's own lvs target fails as installed, so the run stops after routing.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 route \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
test -s "$results/5_route.odb" || { echo "no routed database" >&2; exit 1; }

# ROUTING VIOLATIONS
# The router leaves an empty report when it ends clean, so the report and the metric must agree.
report=$reports/5_route_drc.rpt
metrics=$logs/5_2_route.json
test -f "$report" || { echo "no detailed routing report" >&2; exit 1; }
test -s "$metrics" || { echo "no detailed routing metrics" >&2; exit 1; }
listed=$(grep -cE '^ *violation type:' "$report" || true)
counted=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$metrics")
if [ "$listed" != "$counted" ]; then
  echo "routing report lists $listed violations, metrics count $counted" >&2
  exit 1
fi
echo "route_violations = $counted"

# TIMING, ONE CORNER AT A TIME
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$work/timing_$corner.log
  if ! ODB=$results/5_route.odb LIBERTY=$liberty SDC=$root/flow/constraint.sdc \
      RCX_RULES=$platform/rcx_patterns.rules SPEF=$work/5_route_$corner.spef CORNER=$corner \
      openroad -no_init -no_splash -exit -threads 1 "$root/flow/timing.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "timing failed at the $corner corner" >&2
    exit 1
  fi
  python3 - "$log" "$corner" <<'EOF'
import re
import sys

log, corner = sys.argv[1], sys.argv[2]
figures = {}
for line in open(log):
    match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
    if match:
        figures[match[1]] = float(match[2])
wanted = ["setup_slack_ns", "hold_slack_ns", "cell_count", "cell_area_um2", "core_area_um2", "die_area_um2"]
missing = [name for name in wanted if name not in figures]
if missing:
    sys.exit(f"{log}: no {', '.join(missing)}")
print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
print(f"slack_{corner}_ns = {min(figures['setup_slack_ns'], figures['hold_slack_ns']):.4f}")
if corner == "slow":
    print(f"cell_count = {figures['cell_count']:.0f}")
    for name in ["cell_area_um2", "core_area_um2", "die_area_um2"]:
        print(f"{name} = {figures[name]:.1f}")
EOF
done
