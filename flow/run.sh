#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

case "$work/" in
    "$(realpath -m "$FLOW_HOME")"/*) echo "run.sh: the work folder must lie outside FLOW_HOME" >&2; exit 2 ;;
esac
mkdir -p "$work"

# Routed to the end, then the KLayout DRC of the final GDS
# Two threads, because the machine's cores are shared with other runs.
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish drc 2>&1 | tee "$work/flow.log"
