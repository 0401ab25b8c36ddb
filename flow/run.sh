#!/bin/bash
# Self-test block through the stock ORFS flow, then timed at each corner alone
set -euo pipefail

fail() {
  echo "flow: $1" >&2
  [ -z "${2:-}" ] || tail -20 "$2" >&2
  exit 1
}

: "${FLOW_HOME:?needs FLOW_HOME, the stock ORFS flow folder}"
: "${PDK_ROOT:?needs PDK_ROOT with sky130A}"
command -v openroad > /dev/null || fail "no openroad"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${FLOW_CORES:-2}
results=$work/results/sky130hd/selftest/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane

# Stock flow, always from scratch
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" finish > flow.log 2>&1 || fail "the flow stopped" flow.log

# Slow with maximum RC, fast with minimum RC
for corner in slow fast; do
  if [ "$corner" = slow ]; then
    lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib
    rc=$rules/rules.openrcx.sky130A.max.calibre
  else
    lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
    rc=$rules/rules.openrcx.sky130A.min.calibre
  fi
  FLOW_CORNER=$corner FLOW_LIB=$lib FLOW_RC_RULES=$rc FLOW_RESULTS=$results \
    FLOW_SDC=$root/flow/constraint.sdc FLOW_REPORT=$work/sta_$corner.txt \
    openroad -exit -no_init -threads "$cores" "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 \
    || fail "timing at $corner stopped" "sta_$corner.log"
done

cd "$root"
python3 -m meas.flow --drc "$work/reports/sky130hd/selftest/base/5_route_drc.rpt" \
  --route-log "$work/logs/sky130hd/selftest/base/5_2_route.log" \
  "$work/sta_slow.txt" "$work/sta_fast.txt"
