#!/usr/bin/env bash
# Controller through the kit's stock OpenROAD flow, then timed one corner at a time
# usage: bash flow/run.sh [WORK_DIR]   (default $SIGNOFF_DIR, else build/flow)
set -euo pipefail

work=${1:-${SIGNOFF_DIR:-build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$(dirname "$0")/.."

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
cores=2
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# A stale result would let make skip steps, so every run starts from an empty tree.
results=$work/results
reports=$work/reports
logs=$work/logs
rm -rf "$results" "$reports" "$logs" "$work/objects"

# stock flow to the routed layout
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$work" RESULTS_DIR="$results" LOG_DIR="$logs" REPORTS_DIR="$reports" \
    OBJECTS_DIR="$work/objects" NUM_CORES=$cores finish >"$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi
test -s "$results/6_final.odb" || { echo "no 6_final.odb in $results" >&2; exit 1; }
test -s "$results/6_final.spef" || { echo "no 6_final.spef in $results" >&2; exit 1; }

# one corner a session, the typical one for power
for corner in slow fast typ; do
  case $corner in
    slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ) lib=$liberty/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  if ! CORNER=$corner LIBERTY=$lib RESULTS=$results SDC=flow/controller.sdc \
      REPORT=$reports/corner_$corner.rpt \
      openroad -exit -no_init -threads $cores flow/corner.tcl >"$logs/corner_$corner.log" 2>&1; then
    tail -20 "$logs/corner_$corner.log"
    echo "timing at the $corner corner failed" >&2
    exit 1
  fi
done

python3 flow/reports.py --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --slow "$reports/corner_slow.rpt" --fast "$reports/corner_fast.rpt" --typ "$reports/corner_typ.rpt"
