settle: offset settling after receive-enable with 20 mV of input offset, each case from a cold power-down
.include ../stage/pga_stage.spice
.include ../stage/pga_ctrl_io.spice
.include pga_fixture.spice
.include ctrl_words.spice
* bw 15, wide_cnt 160
.param bw3=1 bw2=1 bw1=1 bw0=1
.param wc7=1 wc6=0 wc5=1 wc4=0 wc3=0 wc2=0 wc1=0 wc0=0
.include ctrl_sources.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vrx rx_en_s 0 pwl(0 0 0.5u 0 0.5002u {vdd})
vhi hi 0 {vdd}

* code 10 with +20 mV, code 5 with -20 mV, code 2 with -20 mV, code 0 with +20 mV, each stage powered down
* at the start; pga_ctrl sequences all four (one Icarus run serves a deck) and sets code 10's lines, and the
* other stages take the static lines that pga_ctrl gives for their codes (benches/ctrl_words.spice)
vpos_p pos_p cm 10m
vpos_n pos_n cm -10m
vneg_p neg_p cm -10m
vneg_n neg_n cm 10m

xs_a clk rst_n rx_en bw3 bw2 bw1 bw0 wc7 wc6 wc5 wc4 wc3 wc2 wc1 wc0 hi 0 hi 0
+ en dc_rst dc_wide att_a tap5_a tap4_a tap3_a tap2_a tap1_a tap0_a
+ sec3_a sec2_a sec1_a sec0_a cc3_a cc2_a cc1_a cc0_a cpn3_a cpn2_a cpn1_a cpn0_a vdd 0 pga_sequencer
xdut_a pos_p pos_n outp_a outn_a en dc_rst dc_wide att_a tap5_a tap4_a tap3_a tap2_a tap1_a tap0_a
+ sec3_a sec2_a sec1_a sec0_a cc3_a cc2_a cc1_a cc0_a cpn3_a cpn2_a cpn1_a cpn0_a vdd 0 pga_tb

xw_b att_b tap5_b tap4_b tap3_b tap2_b tap1_b tap0_b sec3_b sec2_b sec1_b sec0_b
+ cc3_b cc2_b cc1_b cc0_b cpn3_b cpn2_b cpn1_b cpn0_b vdd 0 pga_words_g5_bw15
xdut_b neg_p neg_n outp_b outn_b en dc_rst dc_wide att_b tap5_b tap4_b tap3_b tap2_b tap1_b tap0_b
+ sec3_b sec2_b sec1_b sec0_b cc3_b cc2_b cc1_b cc0_b cpn3_b cpn2_b cpn1_b cpn0_b vdd 0 pga_tb

xw_c att_c tap5_c tap4_c tap3_c tap2_c tap1_c tap0_c sec3_c sec2_c sec1_c sec0_c
+ cc3_c cc2_c cc1_c cc0_c cpn3_c cpn2_c cpn1_c cpn0_c vdd 0 pga_words_g2_bw15
xdut_c neg_p neg_n outp_c outn_c en dc_rst dc_wide att_c tap5_c tap4_c tap3_c tap2_c tap1_c tap0_c
+ sec3_c sec2_c sec1_c sec0_c cc3_c cc2_c cc1_c cc0_c cpn3_c cpn2_c cpn1_c cpn0_c vdd 0 pga_tb

xw_d att_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d sec3_d sec2_d sec1_d sec0_d
+ cc3_d cc2_d cc1_d cc0_d cpn3_d cpn2_d cpn1_d cpn0_d vdd 0 pga_words_g0_bw15
xdut_d pos_p pos_n outp_d outn_d en dc_rst dc_wide att_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d
+ sec3_d sec2_d sec1_d sec0_d cc3_d cc2_d cc1_d cc0_d cpn3_d cpn2_d cpn1_d cpn0_d vdd 0 pga_tb

.control
set num_threads=1
save outp_a outn_a outp_b outn_b outp_c outn_c outp_d outn_d dc_wide rx_en
tran 5n 14u 0 5n
wrdata settle.txt v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(outp_c) v(outn_c) v(outp_d) v(outn_d) v(dc_wide) v(rx_en)
.endc
.end
