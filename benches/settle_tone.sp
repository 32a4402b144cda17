settle_tone: output offset after receive-enable with a full-scale 1 MHz tone, gain code 10, four tone phases at the hand-over
.include ../stage/pga_stage.spice
.include ../stage/pga_ctrl_io.spice
.include pga_fixture.spice
* bw 15, wide_cnt 160
.param bw3=1 bw2=1 bw1=1 bw0=1
.param wc7=1 wc6=0 wc5=1 wc4=0 wc3=0 wc2=0 wc1=0 wc0=0
.include ctrl_sources.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

vrx rx_en_s 0 pwl(0 0 0.5u 0 0.5002u {vdd})
* code 10
vhi hi 0 {vdd}
xs clk rst_n rx_en bw3 bw2 bw1 bw0 wc7 wc6 wc5 wc4 wc3 wc2 wc1 wc0 hi 0 hi 0
+ en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_sequencer

* +20 mV of input offset and 40 mV peak differential at 1 MHz (0.8 Vpp out at 20 dB);
* the tone starts at 0, 90, 180 and 270 degrees, so that the hand-over meets it at four phases
.param amp=0.02
vo0 o0 cm 10m
vo1 o1 cm -10m
va0p a0p o0 sin(0 {amp} 1meg 0 0 0)
va0n a0n o1 sin(0 {-amp} 1meg 0 0 0)
va1p a1p o0 sin(0 {amp} 1meg 0 0 90)
va1n a1n o1 sin(0 {-amp} 1meg 0 0 90)
va2p a2p o0 sin(0 {amp} 1meg 0 0 180)
va2n a2n o1 sin(0 {-amp} 1meg 0 0 180)
va3p a3p o0 sin(0 {amp} 1meg 0 0 270)
va3n a3n o1 sin(0 {-amp} 1meg 0 0 270)
xd0 a0p a0n op0 on0 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_tb
xd1 a1p a1n op1 on1 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_tb
xd2 a2p a2n op2 on2 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_tb
xd3 a3p a3n op3 on3 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_tb

.control
set num_threads=1
save op0 on0 op1 on1 op2 on2 op3 on3 dc_wide rx_en xd0.xstage.xdcoc.wg
tran 10n 16u 0 10n
wrdata settle_tone.txt v(op0)-v(on0) v(op1)-v(on1) v(op2)-v(on2) v(op3)-v(on3) v(dc_wide) v(rx_en)
wrdata glide.txt v(xd0.xstage.xdcoc.wg)
.endc
.end
