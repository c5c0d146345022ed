#!/usr/bin/env bash
# Stock ORFS flow on the test sequencer

set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_DIR" >&2
  exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold the ORFS flow" >&2
  exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
export TMPDIR=/tmp

# Start from empty result folders
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
: > "$work/make.log"

# Run each stage, with make's output in make.log
start=$SECONDS
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage ($((SECONDS - start)) s)"
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=1 "$stage" \
      >> "$work/make.log" 2>&1; then
    tail -n 30 "$work/make.log" >&2
    echo "flow: $stage failed, see $work/make.log" >&2
    exit 1
  fi
done
echo "flow: done in $((SECONDS - start)) s"
