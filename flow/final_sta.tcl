# OpenSTA on the routed pga_ctrl at one library corner: the netlist, OpenRCX's parasitics and the
# SDC that the flow wrote after routing, the clock propagated through its tree, and a 5% derate
# (early 0.95, late 1.05) on cells and wires. Reads LIB, RESULTS (the flow's results folder).
read_liberty $::env(LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design pga_ctrl
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# a netlist without registers or a clock would time nothing
if { [llength [all_registers]] == 0 || [llength [all_clocks]] == 0 } {
  error "final_sta: no registers or no clock in the routed netlist"
}
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
