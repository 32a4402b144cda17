#!/usr/bin/env bash
# ctrl_flow: pga_ctrl through the kit's stock OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2)
# to a routed design; then OpenSTA on it at the slow and fast library corners, one at a time, with a
# 5% derate, and the kit's minimal KLayout deck on the final GDS (the flow's drc target). The routed
# netlist must also print in ctrl_tb and ctrl_reset what the RTL prints.
# Works in $SIGNOFF_DIR (build/ctrl_flow without it): the flow writes its objects, logs, reports and
# results under orfs/ there and nothing in the repo. Prints violations (the detailed router's DRC
# report, the antenna check after routing, and the KLayout items outside the chip-level density
# rules: flow/flow_figures.py), setup_slack_ns and hold_slack_ns.
# NUM_CORES sets the flow's threads (2 by default).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/ctrl_flow}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
export TMPDIR=/tmp
work=$out/orfs
results=$work/results/ihp-sg13g2/pga_ctrl/base
reports=$work/reports/ihp-sg13g2/pga_ctrl/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

# every run from the RTL: no earlier result is reused
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES="${NUM_CORES:-2}" finish drc > "$out/flow.log" 2>&1; then
  tail -40 "$out/flow.log"
  echo "ctrl_flow: the flow stopped (flow.log, logs in $work/logs)" >&2
  exit 1
fi
grep -E "^(Log|[0-9]_[0-9a-z_]+) " "$out/flow.log" | tail -30 || true

for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! LIB=$lib RESULTS=$results sta -no_splash -exit "$root/flow/final_sta.tcl" > "$out/sta_$corner.log" 2>&1; then
    tail -20 "$out/sta_$corner.log"
    echo "ctrl_flow: OpenSTA failed at the $corner corner (sta_$corner.log)" >&2
    exit 1
  fi
  grep "^worst slack" "$out/sta_$corner.log" | sed "s/^/$corner: /" || true
done

# the routed netlist (the platform's cell models, zero delay) against the RTL in the logic's benches,
# ctrl_tb with the stage's model (rtl/pga_model.sv) on its outputs: any difference in their output (a
# failed check, an unknown bit, a figure of the model) of one and not the other stops it
cells=$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v
model=$root/rtl/pga_model.sv
for bench in ctrl_tb ctrl_reset; do
  iverilog -g2012 -s "$bench" -o "$out/rtl_$bench.vvp" "$root/rtl/pga_ctrl_pkg.sv" "$root/rtl/pga_ctrl.sv" "$model" "$root/benches/ctrl/$bench.sv"
  # Icarus warns of every timing check and edge-sensitive ifnone path that it leaves out
  iverilog -g2012 -s "$bench" -o "$out/routed_$bench.vvp" "$cells" "$results/6_final.v" "$model" "$root/benches/ctrl/$bench.sv" \
    > "$out/routed_$bench.compile.log" 2>&1 || { tail -20 "$out/routed_$bench.compile.log"; exit 1; }
  for view in rtl routed; do
    (cd "$out" && vvp -n "${view}_$bench.vvp") > "$out/${view}_$bench.raw" 2>&1 || { tail -20 "$out/${view}_$bench.raw"; exit 1; }
    grep -v 'finish called at' "$out/${view}_$bench.raw" > "$out/${view}_$bench.log"
  done
  if ! cmp -s "$out/rtl_$bench.log" "$out/routed_$bench.log"; then
    diff "$out/rtl_$bench.log" "$out/routed_$bench.log" | head -20
    echo "ctrl_flow: the routed netlist and the RTL differ in $bench" >&2
    exit 1
  fi
  echo "routed netlist in $bench: as on the RTL ($(grep -E '^(checks|failures|unknown) = ' "$out/routed_$bench.log" | sed 's/ = / /' | paste -sd, | sed 's/,/, /g'))"
done

python3 "$root/flow/flow_figures.py" "$reports/5_route_drc.rpt" "$work/logs/ihp-sg13g2/pga_ctrl/base/5_2_route.log" \
  "$reports/6_drc.lyrdb" "$out/sta_slow.log" "$out/sta_fast.log"
