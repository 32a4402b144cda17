* inputs of pga_ctrl for the sequenced benches, each line through 1 kOhm onto 2 fF of pin capacitance;
* the deck sets rx_en_s, the gain bit sources and the bw and wide_cnt parameters
* the 26 MHz reference is a sine, as a TCXO gives it, squared at the logic's input threshold: a pulse
* source would put four breakpoints a period into the whole analog run and cost four times the time
vclk clk_s 0 sin({vdd/2} {vdd/2} 26meg)
rclk clk_s clk 1k
cclk clk 0 2f
vrstn rst_n_s 0 pwl(0 0 0.1u 0 0.1002u {vdd})
rrstn rst_n_s rst_n 1k
crstn rst_n 0 2f
rrx rx_en_s rx_en 1k
crx rx_en 0 2f
rgain3 gain3_s gain3 1k
rgain2 gain2_s gain2 1k
rgain1 gain1_s gain1 1k
rgain0 gain0_s gain0 1k
vbw3 bw3_s 0 {vdd*bw3}
vbw2 bw2_s 0 {vdd*bw2}
vbw1 bw1_s 0 {vdd*bw1}
vbw0 bw0_s 0 {vdd*bw0}
rbw3 bw3_s bw3 1k
rbw2 bw2_s bw2 1k
rbw1 bw1_s bw1 1k
rbw0 bw0_s bw0 1k
vwc7 wc7_s 0 {vdd*wc7}
vwc6 wc6_s 0 {vdd*wc6}
vwc5 wc5_s 0 {vdd*wc5}
vwc4 wc4_s 0 {vdd*wc4}
vwc3 wc3_s 0 {vdd*wc3}
vwc2 wc2_s 0 {vdd*wc2}
vwc1 wc1_s 0 {vdd*wc1}
vwc0 wc0_s 0 {vdd*wc0}
rwc7 wc7_s wc7 1k
rwc6 wc6_s wc6 1k
rwc5 wc5_s wc5 1k
rwc4 wc4_s wc4 1k
rwc3 wc3_s wc3 1k
rwc2 wc2_s wc2 1k
rwc1 wc1_s wc1 1k
rwc0 wc0_s wc0 1k
xctrl clk rst_n rx_en gain3 gain2 gain1 gain0 bw3 bw2 bw1 bw0 wc7 wc6 wc5 wc4 wc3 wc2 wc1 wc0
+ en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_ctrl_io
