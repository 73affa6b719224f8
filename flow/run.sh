#!/usr/bin/env bash
# Stock ORFS flow for pll_logic: flow/run.sh WORK_FOLDER [TARGET], TARGET finish unless given (synth, say)
set -euo pipefail

design=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER [TARGET]}")
target="${2:-finish}"
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

# ORFS leaves a few files in its working directory, so it runs from the work folder.
mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" "$target"
