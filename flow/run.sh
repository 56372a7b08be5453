#!/usr/bin/env bash
# vioclk logic through the stock ORFS flow, into build/flow (or $1)
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"

: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in openroad yosys make; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# yosys-abc hangs on a long TMPDIR
export TMPDIR=/tmp

# every run starts from the sources
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  finish
