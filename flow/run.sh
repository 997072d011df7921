#!/bin/sh
# krivt_byte through the stock ORFS flow into RUN_DIR: synthesis to detailed routing and the final reports.
# The flow's own "make lvs" fails as installed, so it is left out.
set -eu

if [ $# -ne 1 ]; then
  echo "usage: $0 RUN_DIR" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
run_dir=$(cd "$1" && pwd)

exec make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$run_dir" \
  FLOW_VARIANT=base \
  NUM_CORES=2 \
  finish
