* pga_ctrl in the analog run: d_cosim with input and output bridges and kit-cell drivers
.subckt pga_ctrl_io clk rst_n rx_en gain3 gain2 gain1 gain0 bw3 bw2 bw1 bw0
+ wc7 wc6 wc5 wc4 wc3 wc2 wc1 wc0
+ en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd vss

* input pins of a register bank: threshold at half supply
aadc [clk rst_n rx_en gain3 gain2 gain1 gain0 bw3 bw2 bw1 bw0 wc7 wc6 wc5 wc4 wc3 wc2 wc1 wc0]
+ [d_clk d_rst_n d_rx_en d_gain3 d_gain2 d_gain1 d_gain0 d_bw3 d_bw2 d_bw1 d_bw0
+ d_wc7 d_wc6 d_wc5 d_wc4 d_wc3 d_wc2 d_wc1 d_wc0] pga_ctrl_adc
.model pga_ctrl_adc adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)

actrl [d_clk d_rst_n d_rx_en d_gain3 d_gain2 d_gain1 d_gain0 d_bw3 d_bw2 d_bw1 d_bw0
+ d_wc7 d_wc6 d_wc5 d_wc4 d_wc3 d_wc2 d_wc1 d_wc0]
+ [d_en d_dc_rst d_dc_wide d_att d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0
+ d_sec3 d_sec2 d_sec1 d_sec0 d_cc3 d_cc2 d_cc1 d_cc0 d_cpn3 d_cpn2 d_cpn1 d_cpn0] pga_ctrl_sim
.model pga_ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/pga_ctrl.vvp"]

* register clock-to-output delay, then the kit's buffers drive the lines
adac [d_en d_dc_rst d_dc_wide d_att d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0
+ d_sec3 d_sec2 d_sec1 d_sec0 d_cc3 d_cc2 d_cc1 d_cc0 d_cpn3 d_cpn2 d_cpn1 d_cpn0]
+ [a_en a_dc_rst a_dc_wide a_att a_tap5 a_tap4 a_tap3 a_tap2 a_tap1 a_tap0
+ a_sec3 a_sec2 a_sec1 a_sec0 a_cc3 a_cc2 a_cc1 a_cc0 a_cpn3 a_cpn2 a_cpn1 a_cpn0] pga_ctrl_dac
.model pga_ctrl_dac dac_bridge (out_low=0 out_high={vdd} t_rise=150p t_fall=150p input_load=1e-15)

xb_en      en      a_en      vdd vss sg13g2_buf_2
xb_dc_rst  dc_rst  a_dc_rst  vdd vss sg13g2_buf_2
xb_dc_wide dc_wide a_dc_wide vdd vss sg13g2_buf_2
xb_att att a_att vdd vss sg13g2_buf_2
xb_tap5 tap5 a_tap5 vdd vss sg13g2_buf_2
xb_tap4 tap4 a_tap4 vdd vss sg13g2_buf_2
xb_tap3 tap3 a_tap3 vdd vss sg13g2_buf_2
xb_tap2 tap2 a_tap2 vdd vss sg13g2_buf_2
xb_tap1 tap1 a_tap1 vdd vss sg13g2_buf_2
xb_tap0 tap0 a_tap0 vdd vss sg13g2_buf_2
xb_sec3 sec3 a_sec3 vdd vss sg13g2_buf_2
xb_sec2 sec2 a_sec2 vdd vss sg13g2_buf_2
xb_sec1 sec1 a_sec1 vdd vss sg13g2_buf_2
xb_sec0 sec0 a_sec0 vdd vss sg13g2_buf_2
xb_cc3 cc3 a_cc3 vdd vss sg13g2_buf_2
xb_cc2 cc2 a_cc2 vdd vss sg13g2_buf_2
xb_cc1 cc1 a_cc1 vdd vss sg13g2_buf_2
xb_cc0 cc0 a_cc0 vdd vss sg13g2_buf_2
xb_cpn3 cpn3 a_cpn3 vdd vss sg13g2_buf_2
xb_cpn2 cpn2 a_cpn2 vdd vss sg13g2_buf_2
xb_cpn1 cpn1 a_cpn1 vdd vss sg13g2_buf_2
xb_cpn0 cpn0 a_cpn0 vdd vss sg13g2_buf_2
.ends pga_ctrl_io
