#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$root/build/flow
orfs=$work/orfs
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# WORK FOLDERS
# The whole flow is rerun every time, so a stale result can never pass.
rm -rf "$orfs" "$work/sta"
mkdir -p "$orfs" "$work/sta"

# The flow's image step starts Qt, which needs a private runtime folder.
export XDG_RUNTIME_DIR=$work/runtime
mkdir -p "$XDG_RUNTIME_DIR"
chmod 700 "$XDG_RUNTIME_DIR"

# FLOW
if ! make -C "$orfs" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 \
    finish > "$work/make.log" 2>&1; then
  tail -n 40 "$work/make.log" >&2
  echo "error: the flow failed, see $work/make.log" >&2
  exit 1
fi

results=$orfs/results/ihp-sg13g2/sequencer/base
reports=$orfs/reports/ihp-sg13g2/sequencer/base
logs=$orfs/logs/ihp-sg13g2/sequencer/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" "$reports/5_route_drc.rpt"; do
  [[ -f $file ]] || { echo "error: $file is missing" >&2; exit 1; }
done

# ROUTE VIOLATIONS
# The router's metric gives the count, and its report, empty when clean, must list as many.
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json") || { echo "error: no violation count in $logs/5_2_route.json" >&2; exit 1; }
listed=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
if [[ $listed -ne $violations ]] || { [[ $listed -eq 0 ]] && grep -q '[^[:space:]]' "$reports/5_route_drc.rpt"; }; then
  echo "error: $reports/5_route_drc.rpt does not match the router's count of $violations" >&2
  exit 1
fi
echo "route_violations = $violations"

# TIMING
# each library at both ends of the accepted clock duty; every slack printed is judged
for corner in slow fast; do
  case $corner in
    slow) liberty=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  for duty in 0.4 0.6; do
    log=$work/sta/${corner}_$duty.log
    if ! FLOW_LIBERTY=$FLOW_HOME/platforms/ihp-sg13g2/lib/$liberty \
        FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
        FLOW_SDC=$root/flow/sequencer.sdc CLOCK_DUTY=$duty \
        openroad -exit -no_init -threads 2 "$root/flow/sta.tcl" > "$log" 2>&1; then
      tail -n 20 "$log" >&2
      echo "error: timing at the $corner library, duty $duty, failed, see $log" >&2
      exit 1
    fi
    grep -E '^(setup|hold)_slack_ns = -?[0-9]' "$log" > "$work/sta/${corner}_$duty.figures" || true
    if [[ $(wc -l < "$work/sta/${corner}_$duty.figures") -ne 2 ]]; then
      echo "error: no setup and hold slack in $log" >&2
      exit 1
    fi
    cat "$work/sta/${corner}_$duty.figures"
  done
done
