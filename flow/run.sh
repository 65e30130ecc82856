#!/usr/bin/env bash
# ============================================================================
# run.sh  OpenROAD flow of savor_ctrl and its routed figures
# ============================================================================

set -euo pipefail

root=$(pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
pdk_root=${PDK_ROOT:?PDK_ROOT is not set}
mkdir -p "$out"

work=$out/orfs
results=$work/results/sky130hd/savor_ctrl/savor
lib_dir=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx_dir=$pdk_root/sky130A/libs.tech/openlane
threads=2

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

# Every folder the flow writes lies under WORK_HOME, inside the run folder.
rm -rf "$work"
export SAVOR_ROOT=$root
SECONDS=0
if ! make -C "$flow_home" \
       DESIGN_CONFIG="$root/flow/config.mk" \
       WORK_HOME="$work" \
       FLOW_VARIANT=savor \
       NUM_CORES=$threads \
       finish > "$out/orfs.log" 2>&1; then
  tail -n 40 "$out/orfs.log" >&2
  echo "run.sh: the flow failed, see $out/orfs.log" >&2
  exit 1
fi
[[ -f $results/6_final.odb ]] || { echo "run.sh: no 6_final.odb" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Routed checks
# ----------------------------------------------------------------------------

SAVOR_ODB=$results/6_final.odb \
SAVOR_DRC_REPORT=$out/final_drc.rpt \
  openroad -exit -no_init -threads $threads "$root/flow/final_checks.tcl" \
  > "$out/checks.log" 2>&1

# ----------------------------------------------------------------------------
# Timing, one corner at a time
# ----------------------------------------------------------------------------

time_corner() {
  local corner=$1 lib=$2 rc=$3
  SAVOR_ODB=$results/6_final.odb \
  SAVOR_LIB=$lib_dir/$lib \
  SAVOR_RCX=$rcx_dir/rules.openrcx.sky130A.$rc.calibre \
  SAVOR_SDC=$root/flow/constraint.sdc \
  SAVOR_CORNER=$corner \
  SAVOR_SPEF=$out/$corner.spef \
    openroad -exit -no_init -threads $threads "$root/flow/corner_timing.tcl" \
    > "$out/$corner.log" 2>&1
}

time_corner slow sky130_fd_sc_hd__ss_100C_1v60.lib max
time_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib min

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

times > "$out/times.txt"
cpu=$(tail -n 1 "$out/times.txt")
echo "flow wall time: ${SECONDS} s, CPU time of the tools (user system): $cpu"
python3 "$root/flow/figures.py" "$out/checks.log" "$out/slow.log" "$out/fast.log"
