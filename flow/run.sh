#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
test -n "$FLOW_HOME" || { echo "FLOW_HOME is not set" >&2; exit 1; }

mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=1 finish
