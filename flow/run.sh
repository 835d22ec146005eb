#!/usr/bin/env bash
# Kaurel logic through the stock OpenROAD flow and its power in lock: flow/run.sh [BUILD_FOLDER]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold the OpenROAD-flow-scripts Makefile" >&2
  exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]; then
  echo "flow: PDK_ROOT does not hold sky130A's sky130_fd_sc_hd Liberty" >&2
  exit 1
fi
for tool in openroad yosys; do
  command -v "$tool" >/dev/null 2>&1 || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

export TMPDIR=/tmp

# The flow's make lvs fails as installed, so we stop at the final reports and leave LVS
# to Magic and Netgen.
make -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  OPENROAD_EXE="$(command -v openroad)" \
  YOSYS_EXE="$(command -v yosys)" \
  finish

# power at the typical corner with the switching activity of the RTL in lock
cd "$root"
"${PYTHON:-python3}" -m kaurel.flowpower "$work"
