#!/bin/sh
set -eu
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow (ORFS) folder}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
cores=${2:-4}
[ $# -gt 2 ] && shift 2 || set -- finish
mkdir -p "$work"
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
  WORK_HOME="$(cd "$work" && pwd -P)" NUM_CORES="$cores" "$@"
