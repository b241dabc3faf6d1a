#!/usr/bin/env bash
# Sequencer through the kit's stock OpenROAD flow, fresh into build/flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

rm -rf "$work"
mkdir -p "$work"

# The flow's own make targets run from its folder, with every product under WORK_HOME. Its steps are not
# safe in parallel, so a -j of a calling make must not reach it: one job, and no inherited job server.
unset MAKEFLAGS MFLAGS MAKELEVEL
TIMEFORMAT="flow: wall %3R s, cpu %3U s user, %3S s system"
{ time make -j 1 -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    finish > "$work/flow.log" 2>&1; } 2> "$work/time.log" || {
  tail -30 "$work/flow.log" >&2
  echo "flow: make finish failed, see $work/flow.log" >&2
  exit 1
}
cat "$work/time.log"
