#!/bin/bash
# ==============================================================================
# run.sh: stock OpenROAD flow on nw_seq
# ==============================================================================

set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"

# The flow runs from FLOW_HOME, so every path it gets is absolute and
# everything it writes goes under the work folder.
mkdir -p "$1"
work=$(cd "$1" && pwd)
root=$(cd "$(dirname "$0")/.." && pwd)

# The flow's make must not join a make that runs this script: with the job
# server and -j of `make test`'s own jobs in MAKEFLAGS it ran its steps out of
# order and stopped with no rule for 2_1_floorplan.sdc (the note "Sequencer
# flow stopped under a parallel make").
unset MAKEFLAGS MFLAGS MAKELEVEL

# The log stays in its file: its 'name = number' lines are no figures.
if ! make -C "$FLOW_HOME" --no-print-directory \
       DESIGN_CONFIG="$root/flow/config.mk" \
       NW_ROOT="$root"                      \
       WORK_HOME="$work"                    \
       FLOW_VARIANT=base                    \
       NUM_CORES=2                          \
       finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "error: the flow stopped, log in $work/flow.log"
  exit 1
fi
echo "flow finished, log in $work/flow.log"
