# pga_ctrl at the 26 MHz reference
set clk_period 38.462
create_clock -name clk -period $clk_period [get_ports clk]

# gain, bw, wide_cnt and rst_n come from the receiver's register bank and reset synchroniser on clk,
# launched by registers like these (a fifth of the period for their clock-to-output and wires);
# rx_en is asynchronous and meets only the synchroniser's first flip-flop
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [get_ports {rst_n gain[*] bw[*] wide_cnt[*]}]
set_input_delay $io_delay -clock clk [get_ports rx_en]
set_false_path -from [get_ports rx_en]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# the outputs are static control lines into the analog stage, each into an sg13g2_buf_2 (2.6 fF)
# and a run of wire; a fifth of the period is left to them as well
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]
