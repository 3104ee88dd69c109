#!/bin/sh
set -e
: "${FLOW_HOME:?the stock OpenROAD flow is not installed}"
work=$(realpath -m "${1:-build/flow}")
sources=$(dirname "$(realpath "$0")")
mkdir -p "$work"
cd "$work"
export TMPDIR=/tmp
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$sources/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish
