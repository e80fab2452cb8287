#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
# one thread gives the same layout for less cpu, since the idle threads of the placer and the global router spin
cores=${FLOW_CORES:-1}

for name in FLOW_HOME PDK_ROOT; do
  eval value=\${$name:-}
  if [ -z "$value" ]; then
    echo "flow: $name is not set" >&2
    exit 1
  fi
done
for tool in openroad yosys make; do
  if ! command -v $tool >/dev/null; then
    echo "flow: $tool is not on PATH" >&2
    exit 1
  fi
done

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# yosys-abc can hang under a long TMPDIR
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="$cores" \
  OPENROAD_EXE="$(command -v openroad)" \
  YOSYS_EXE="$(command -v yosys)" \
  finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow: failed, see $work/flow.log" >&2
    exit 1
  }
