#!/usr/bin/env bash
# the controller from rtl/itadel_ctrl.sv to a routed block in the stock flow for asap7
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
work="${1:?usage: flow/run.sh WORK_FOLDER [THREADS]}"
threads="${2:-1}"
: "${FLOW_HOME:?FLOW_HOME must name the folder of the stock flow}"

mkdir -p "$work"
work="$(cd "$work" && pwd)"

# yosys-abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp
export TERM="${TERM:-xterm}"
[ "$TERM" = dumb ] && export TERM=xterm

cd "$FLOW_HOME"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$threads"
