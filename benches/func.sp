func: the whole stage with its sequencer, a 1 MHz tone after receive-enable and a 20 to 14 dB step
.include ../stage/pga_stage.spice
.include ../stage/pga_ctrl_io.spice
.include pga_fixture.spice
.include ctrl_words.spice
* bw 15, wide_cnt 64 (2.5 us): the hand-over and the glide end before the 20 dB window at 8.8 us and, after the
* gain step at 11 us, before the 14 dB window at 18.5 us; the input tone is 40 mVpp differential
.param bw3=1 bw2=1 bw1=1 bw0=1
.param wc7=0 wc6=1 wc5=0 wc4=0 wc3=0 wc2=0 wc1=0 wc0=0
.param amp=0.01
.include ctrl_sources.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

vrx rx_en_s 0 pwl(0 0 0.5u 0 0.5002u {vdd})
* code 10 (1010), then code 7 (0111) from 11 us
vgain3 gain3_s 0 pwl(0 {vdd} 11u {vdd} 11.0002u 0)
vgain2 gain2_s 0 pwl(0 0 11u 0 11.0002u {vdd})
vgain1 gain1_s 0 {vdd}
vgain0 gain0_s 0 pwl(0 0 11u 0 11.0002u {vdd})

vsp sp cm dc 0 sin(0 {amp} 1meg)
vsn sn cm dc 0 sin(0 {-amp} 1meg)
xs clk rst_n rx_en bw3 bw2 bw1 bw0 wc7 wc6 wc5 wc4 wc3 wc2 wc1 wc0 gain3_s gain2_s gain1_s gain0_s
+ en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_sequencer
xdut sp sn outp outn en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_tb

* reference: the same tone into a stage held at code 10 from a warm start, with no sequencing
ven_ref en_ref_s 0 {vdd}
ren_ref en_ref_s en_ref 1k
rrst_ref dc_rst_ref 0 1k
rwide_ref dc_wide_ref 0 1k
xw_ref att_r tap5_r tap4_r tap3_r tap2_r tap1_r tap0_r sec3_r sec2_r sec1_r sec0_r
+ cc3_r cc2_r cc1_r cc0_r cpn3_r cpn2_r cpn1_r cpn0_r vdd 0 pga_words_g10_bw15
xref sp sn outp_ref outn_ref en_ref dc_rst_ref dc_wide_ref att_r tap5_r tap4_r tap3_r tap2_r tap1_r tap0_r
+ sec3_r sec2_r sec1_r sec0_r cc3_r cc2_r cc1_r cc0_r cpn3_r cpn2_r cpn1_r cpn0_r vdd 0 pga_tb

.control
set num_threads=1
save outp outn sp sn dc_wide outp_ref outn_ref
tran 2n 21u 0 2n
wrdata func.txt v(outp)-v(outn) v(sp)-v(sn) v(dc_wide) v(outp_ref)-v(outn_ref)
.endc
.end
