#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

: "${FLOW_HOME:?FLOW_HOME must point to the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point to the PDK}"

case "$work/" in
    "$root"/build/*) ;;
    "$root"/*) echo "run.sh: $work lies in the source tree; give a folder under build/ or outside the repository" >&2; exit 1 ;;
esac

# Every run starts from the RTL, because a changed SDC or hook alone would not make the flow rebuild.
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish 2>&1 | tee "$work/flow.log"
