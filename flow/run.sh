#!/usr/bin/env bash
# usage: flow/run.sh WORK_DIR [make targets]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd); shift
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
# the threads that signoff allots a bench (OMP_NUM_THREADS), else the machine's
cores=${OMP_NUM_THREADS:-$(nproc)}
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" CLOCKMULT_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES="$cores" "${@:-finish}"
