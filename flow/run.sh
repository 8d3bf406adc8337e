#!/bin/sh
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${1:-$ROOT/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point to ORFS flow/}"
: "${PDK_ROOT:?PDK_ROOT must be set}"

# OUT is emptied: only a folder under build/, an empty one, or an earlier run's
mkdir -p "$OUT"
OUT=$(cd "$OUT" && pwd -P)
case $OUT/ in
  "$ROOT"/build/?*) ;;
  *) [ -z "$(ls -A "$OUT")" ] || [ -f "$OUT/flow.log" ] || { echo "refusing to empty $OUT" >&2; exit 2; } ;;
esac
rm -rf "$OUT"
mkdir -p "$OUT/home"
# Tools may write dot files into HOME, which may be empty or unset
[ -n "${HOME:-}" ] && [ -d "$HOME" ] && [ -w "$HOME" ] || export HOME="$OUT/home"
# OpenROAD's image saving (Qt) wants a private runtime folder
mkdir -p -m 700 "$OUT/run"
export XDG_RUNTIME_DIR="$OUT/run"

make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$ROOT/flow/config.mk" FLOW_DIR="$ROOT/flow" \
  WORK_HOME="$OUT" NUM_CORES=3 \
  OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
  finish >"$OUT/flow.log" 2>&1 || { tail -n 40 "$OUT/flow.log"; echo "flow failed; log: $OUT/flow.log" >&2; exit 1; }
echo "flow done: $OUT"
