#!/bin/sh
# krivt_byte through the stock ORFS flow, with every result, log and report under RUN_DIR
# The flow's own "make lvs" fails as installed, so it is left out.
set -eu

if [ $# -ne 1 ]; then
  echo "usage: $0 RUN_DIR" >&2
  exit 2
fi
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
if [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "no ORFS flow in $FLOW_HOME" >&2
  exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
run_dir=$(cd "$1" && pwd)

exec make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$run_dir" \
  FLOW_VARIANT=base \
  NUM_CORES=2 \
  finish
