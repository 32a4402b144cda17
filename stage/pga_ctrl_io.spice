* pga_ctrl in the analog run: d_cosim with input and output bridges and kit-cell drivers
.subckt pga_ctrl_io clk rst_n rx_en gain3 gain2 gain1 gain0 bw3 bw2 bw1 bw0
+ wc7 wc6 wc5 wc4 wc3 wc2 wc1 wc0
+ en dc_rst dc_wide g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd vss

* input pins of a register bank: threshold at half supply
aadc [clk rst_n rx_en gain3 gain2 gain1 gain0 bw3 bw2 bw1 bw0 wc7 wc6 wc5 wc4 wc3 wc2 wc1 wc0]
+ [d_clk d_rst_n d_rx_en d_gain3 d_gain2 d_gain1 d_gain0 d_bw3 d_bw2 d_bw1 d_bw0
+ d_wc7 d_wc6 d_wc5 d_wc4 d_wc3 d_wc2 d_wc1 d_wc0] pga_ctrl_adc
.model pga_ctrl_adc adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)

actrl [d_clk d_rst_n d_rx_en d_gain3 d_gain2 d_gain1 d_gain0 d_bw3 d_bw2 d_bw1 d_bw0
+ d_wc7 d_wc6 d_wc5 d_wc4 d_wc3 d_wc2 d_wc1 d_wc0]
+ [d_en d_dc_rst d_dc_wide d_g10 d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+ d_sec3 d_sec2 d_sec1 d_sec0 d_cc3 d_cc2 d_cc1 d_cc0 d_cpn3 d_cpn2 d_cpn1 d_cpn0] pga_ctrl_sim
.model pga_ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/pga_ctrl.vvp"]

* register clock-to-output delay, then the kit's buffers drive the lines
adac [d_en d_dc_rst d_dc_wide d_g10 d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+ d_sec3 d_sec2 d_sec1 d_sec0 d_cc3 d_cc2 d_cc1 d_cc0 d_cpn3 d_cpn2 d_cpn1 d_cpn0]
+ [a_en a_dc_rst a_dc_wide a_g10 a_g9 a_g8 a_g7 a_g6 a_g5 a_g4 a_g3 a_g2 a_g1 a_g0
+ a_sec3 a_sec2 a_sec1 a_sec0 a_cc3 a_cc2 a_cc1 a_cc0 a_cpn3 a_cpn2 a_cpn1 a_cpn0] pga_ctrl_dac
.model pga_ctrl_dac dac_bridge (out_low=0 out_high={vdd} t_rise=150p t_fall=150p input_load=1e-15)

xb_en      en      a_en      vdd vss sg13g2_buf_2
xb_dc_rst  dc_rst  a_dc_rst  vdd vss sg13g2_buf_2
xb_dc_wide dc_wide a_dc_wide vdd vss sg13g2_buf_2
xb_g10 g10 a_g10 vdd vss sg13g2_buf_2
xb_g9  g9  a_g9  vdd vss sg13g2_buf_2
xb_g8  g8  a_g8  vdd vss sg13g2_buf_2
xb_g7  g7  a_g7  vdd vss sg13g2_buf_2
xb_g6  g6  a_g6  vdd vss sg13g2_buf_2
xb_g5  g5  a_g5  vdd vss sg13g2_buf_2
xb_g4  g4  a_g4  vdd vss sg13g2_buf_2
xb_g3  g3  a_g3  vdd vss sg13g2_buf_2
xb_g2  g2  a_g2  vdd vss sg13g2_buf_2
xb_g1  g1  a_g1  vdd vss sg13g2_buf_2
xb_g0  g0  a_g0  vdd vss sg13g2_buf_2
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
