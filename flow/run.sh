#!/usr/bin/env bash
# =====================================================================
# run.sh                 Stock OpenROAD flow on dhavo_seq
# =====================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

# Tools and work folder
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds ihp-sg13g2}"
for tool in yosys openroad sta klayout iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
rm -rf "$work"
mkdir -p "$work"

# ---------------------------------------------------------------------
# Flow through detailed route and the final report
# ---------------------------------------------------------------------
# make lvs is left out because it fails as installed.
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "# flow took $((SECONDS - start)) s" >&2

stage=ihp-sg13g2/dhavo_seq/base
results=$work/results/$stage
logs=$work/logs/$stage

# ---------------------------------------------------------------------
# OpenSTA, one corner at a time
# ---------------------------------------------------------------------
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
declare -A liberty=(
  [slow]=$lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  SEQ_CORNER=$corner SEQ_LIBERTY=${liberty[$corner]} \
  SEQ_NETLIST=$results/6_final.v SEQ_SPEF=$results/6_final.spef \
  SEQ_SDC=$root/flow/constraint.sdc SEQ_REPORT=$work/sta_$corner.rpt \
    sta -no_init -no_splash -exit flow/corner_sta.tcl > "$work/sta_$corner.log" 2>&1 || {
      tail -n 20 "$work/sta_$corner.log" >&2
      echo "error: OpenSTA failed at the $corner corner" >&2
      exit 1
    }
done

# ---------------------------------------------------------------------
# Routed netlist on the logic bench
# ---------------------------------------------------------------------
# The kit's cell models carry no delay, so the skew that could pulse
# rx_valid shows as two inputs of its gate changing in opposite
# directions in one time step, which the bench counts as a failure.
python3 flow/netlist_sim.py --netlist "$results/6_final.v" \
  --models "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog" --work "$work/netlist_sim"

# ---------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------
python3 -m dhavo.flowreport --slow "$work/sta_slow.rpt" --fast "$work/sta_fast.rpt" \
  --route-metrics "$logs/5_2_route.json" --flow-metrics "$logs/6_report.json"
