#!/usr/bin/env bash
# Compiles pga_ctrl with one of the benches in benches/ctrl (Icarus, -g2012) and runs it in
# $SIGNOFF_DIR (build/ctrl without it). Exits non-zero when the compile or the run fails, or when
# a figure named after the bench is not printed.
#   benches/ctrl/run.sh BENCH FIGURE...     e.g. benches/ctrl/run.sh ctrl_tb checks failures
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bench=${1:?bench name}
shift
out=${SIGNOFF_DIR:-$root/build/ctrl}
mkdir -p "$out"

iverilog -g2012 -s "$bench" -o "$out/$bench.vvp" \
  "$root/rtl/pga_ctrl_pkg.sv" "$root/rtl/pga_ctrl.sv" "$root/rtl/pga_model.sv" "$root/benches/ctrl/$bench.sv"
status=0
(cd "$out" && vvp -n "$bench.vvp") > "$out/$bench.log" 2>&1 || status=$?
cat "$out/$bench.log"
if [ "$status" -ne 0 ]; then
  echo "$bench: vvp exited with $status" >&2
  exit 1
fi
for figure in "$@"; do
  if ! grep -Eq "^$figure = [0-9]+\$" "$out/$bench.log"; then
    echo "$bench: no figure $figure printed" >&2
    exit 1
  fi
done
