#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh : PWDC8 logic through ORFS, timed at slow and fast
# ==============================================================================
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
threads=${FLOW_THREADS:-2}
platform=$FLOW_HOME/platforms/ihp-sg13g2

mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/pwdc_control/base
logs=$work/logs/ihp-sg13g2/pwdc_control/base
reports=$work/reports/ihp-sg13g2/pwdc_control/base

for tool in yosys openroad sta klayout; do
  command -v $tool >/dev/null || { echo "Error: $tool is not installed" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
# Every run starts clean, because make would keep results of an older RTL
# whose steps failed later.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/sta"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads" \
      OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" \
      YOSYS_EXE="$(command -v yosys)" \
      finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "Error: the ORFS flow failed, see $work/flow.log" >&2
  exit 1
fi
test -f "$results/6_final.odb" || { echo "Error: no 6_final.odb" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Corner timing
# ------------------------------------------------------------------------------
# The flow's rules give nominal RC. Slow takes 11 % more and fast 11 % less.
mkdir -p "$work/sta"
declare -A lib=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
declare -A rc=([slow]=1.11 [fast]=0.89)
for corner in slow fast; do
  if ! FLOW_RESULTS="$results" FLOW_CORNER=$corner FLOW_LIB="$platform/lib/${lib[$corner]}" \
       FLOW_SDC="$root/flow/constraint.sdc" FLOW_RCX_RULES="$platform/rcx_patterns.rules" \
       FLOW_RC_FACTOR=${rc[$corner]} FLOW_REPORT="$work/sta/$corner.rpt" \
       openroad -no_init -threads "$threads" -exit "$root/flow/sta_corner.tcl" \
       > "$work/sta/$corner.log" 2>&1; then
    tail -20 "$work/sta/$corner.log" >&2
    echo "Error: timing at $corner failed" >&2
    exit 1
  fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
python3 "$root/tools/flow_figures.py" \
  --route-metrics "$logs/5_2_route.json" --drc-report "$reports/5_route_drc.rpt" \
  --sta slow="$work/sta/slow.rpt" --sta fast="$work/sta/fast.rpt"
