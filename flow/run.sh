#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
folder=${1:?usage: flow/run.sh RUN_FOLDER [ORFS_TARGET]}
target=${2:-finish}

# TOOLS
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# RUN
# make runs inside the run folder because some steps write scratch files into the
# current directory, which must never be the kit's flow folder.
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
cd "$folder"
exec make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$folder" "$target"
