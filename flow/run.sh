#!/usr/bin/env bash
# The stock OpenROAD flow (ORFS in $FLOW_HOME, platform sky130hd) on mdll_ctrl, RTL to routed GDS.
# Usage: flow/run.sh [WORK]     WORK: the run folder (default build/flow); it is emptied first.
# The RTL is the list RTL of the project's Makefile; the design settings are flow/config.mk, the constraints
# flow/constraint.sdc. Nothing of ORFS is copied: its Makefile runs from WORK, where every result, report and
# log goes (WORK/{results,reports,logs,objects}/sky130hd/mdll_ctrl/base). docs/flow.md describes the run.
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=${1:-$ROOT/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the process kit folder}"
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
rm -rf "$WORK"/{results,reports,logs,objects}

rtl=""
for f in $(make -s -C "$ROOT" --no-print-directory print-rtl); do rtl="$rtl $ROOT/$f"; done
[ -n "$rtl" ] || { echo "run.sh: the Makefile gave no RTL" >&2; exit 1; }

export MDLL_RTL="${rtl# }" MDLL_FLOW="$ROOT/flow"
cd "$WORK"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$WORK" \
     DESIGN_CONFIG="$ROOT/flow/config.mk" NUM_CORES=2 finish
echo "run.sh: flow finished in $(( $(date +%s) - start )) s"
