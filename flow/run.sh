#!/usr/bin/env bash
# ============================================================================
# run.sh : stock OpenROAD flow of the March C- controller
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
cores=${NUM_CORES:-2}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD-flow-scripts under FLOW_HOME" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "flow: no sky130A kit under PDK_ROOT" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"

# Make runs from the work folder, because some steps drop files in their
# current folder, which must not be FLOW_HOME.
orfs() {
  (cd "$work" && make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
     DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" BIST_ROOT="$root" NUM_CORES="$cores" "$@")
}

# ----------------------------------------------------------------------------
# Synthesis to routed layout, then the kit's DRC deck on the GDS
# ----------------------------------------------------------------------------

start=$(date +%s)
orfs finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; echo "flow: ORFS stopped" >&2; exit 1; }
orfs drc > "$work/drc.log" 2>&1 || { tail -40 "$work/drc.log" >&2; echo "flow: KLayout DRC stopped" >&2; exit 1; }
echo "flow: ORFS and DRC took $(( $(date +%s) - start )) s" >&2

# ----------------------------------------------------------------------------
# Slack at both corners and violations of the routed block
# ----------------------------------------------------------------------------

results="$work/results/sky130hd/bist_march/base"
reports="$work/reports/sky130hd/bist_march/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$reports/6_drc_count.rpt"; do
  [ -f "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

BIST_ROOT="$root" RESULTS="$results" REPORTS="$reports" \
  openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
  || { tail -40 "$work/report.log" >&2; echo "flow: timing report stopped" >&2; exit 1; }

grep -E '^(setup|hold)_slack_(slow|fast)_ns = ' "$work/report.log" >&2 || true
python3 -m resumeram.bist_flow "$work/report.log" "$reports/5_route_drc.rpt" "$reports/6_drc_count.rpt"
