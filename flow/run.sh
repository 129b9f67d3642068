#!/usr/bin/env bash
# The stock ORFS flow of devtick_trim into build/flow/, clean (make flow), or ORFS targets on the last run's files
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

fail() {
  echo "flow: $*" >&2
  exit 1
}

: "${FLOW_HOME:?is not set: the stock OpenROAD flow (ORFS) comes with the machine}"
: "${PDK_ROOT:?is not set: the sky130A kit comes with the machine}"
export FLOW_HOME PDK_ROOT
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under FLOW_HOME=$FLOW_HOME"
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT=$PDK_ROOT"
for tool in openroad yosys; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on the PATH"
done

work="$root/build/flow"
mkdir -p "$work"
cd "$work"   # ORFS leaves a few files in its working folder: keep them out of $FLOW_HOME

if [ $# -eq 0 ]; then
  # a clean run: ORFS' make doesn't see changes in the flow's own Tcl hooks
  for dir in logs objects reports results; do
    rm -rf "$work/$dir/sky130hd/devtick_trim"
  done
  set -- finish
fi

started=$(date +%s)
status=0
make --no-print-directory -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 \
  "$@" || status=$?
echo "flow: $(( $(date +%s) - started )) s"
[ "$status" -eq 0 ] || fail "ORFS failed (make exit $status); logs in build/flow/logs/sky130hd/devtick_trim/base"
