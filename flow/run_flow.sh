#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run_flow.sh WORK_DIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "$1")
mkdir -p "$work"
cd "$work"

# abc in Yosys can hang on a long TMPDIR
export TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  PAMSD_ROOT="$root" \
  WORK_HOME="$work" \
  finish
