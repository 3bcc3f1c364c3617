#!/usr/bin/env bash
# Stock OpenROAD flow of the column logic

set -euo pipefail

LIMIT_SECONDS=600

# Rerun under a hard time limit
# timeout signals the whole process group, so make, Yosys and OpenROAD stop with the script.
if [[ -z ${FLOW_UNDER_LIMIT:-} ]]; then
  status=0
  FLOW_UNDER_LIMIT=1 timeout --kill-after=20 "$LIMIT_SECONDS" "$0" "$@" || status=$?
  if (( status == 124 || status == 137 )); then
    echo "flow: stopped at the limit of $LIMIT_SECONDS s" >&2
  fi
  exit "$status"
fi

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build}/flow}")
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/column_logic/base
logs=$work/logs/sky130hd/column_logic/base

# Keep every output out of the kit
case $work/ in
  "$(realpath "$FLOW_HOME")"/*) echo "flow: $work lies inside FLOW_HOME" >&2; exit 1 ;;
esac
rm -rf "$work"
mkdir -p "$work"

# Place and route the netlist that make synthesizes
netlist=$root/build/synth/column_logic.v
[[ -s $netlist ]] || { echo "flow: $netlist is missing, run make synth first" >&2; exit 1; }
echo "flow: ORFS from $FLOW_HOME, sky130hd, in $work"
start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" NUM_CORES=1 finish) > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: routed in $((SECONDS - start)) s"

# Time the routed logic at the slow and the fast corner
for corner in ss_n40C_1v60 ff_n40C_1v95; do
  echo "flow: timing at $corner"
  TIMING_RESULTS=$results TIMING_LIBERTY=$liberty/sky130_fd_sc_hd__$corner.lib \
    TIMING_SDC=$root/flow/column_logic.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" > "$work/timing_$corner.rpt" 2>&1 \
    || { tail -n 20 "$work/timing_$corner.rpt" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done

# Figures
python3 "$root/scripts/flow_figures.py" --setup "$work/timing_ss_n40C_1v60.rpt" \
  --hold "$work/timing_ff_n40C_1v95.rpt" --route "$logs/5_2_route.log"
echo "flow: done in $((SECONDS - start)) s"
