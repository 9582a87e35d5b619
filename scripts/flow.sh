#!/usr/bin/env bash
# Stock OpenROAD flow on the loop logic: scripts/flow.sh WORK_DIR [CONFIG [TARGET [NAME=VALUE ...]]]
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
config="$(realpath "${2:-$root/flow/config.mk}")"
target="${3:-finish}"
mkdir -p "$1"
work="$(realpath "$1")"

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow.sh: FLOW_HOME does not hold the OpenROAD flow scripts" >&2
  exit 1
fi
export TMPDIR=/tmp
cd "$work"

# Every core of the machine: signoff sets OMP_NUM_THREADS=1 for its spice runs, and nproc
# follows it.
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
  NUM_CORES="$(getconf _NPROCESSORS_ONLN)" "$target" "${@:4}"
