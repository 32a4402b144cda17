pga_ctrl wiring through d_cosim, bridges and kit buffers
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../stage/pga_ctrl_io.spice
.param vdd=1.2
vdd vdd 0 {vdd}

* 26 MHz clock, rx_en at 0.2 us, gain 12 (clamps to 10), then 7 from 3.5 us (after the first wide phase, which ends near 3.1 us), bw 0, wide_cnt 10
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 19.03n 38.46n)
vrst rst_n 0 pwl(0 0 0.05u 0 0.0502u {vdd})
vrx rx_en 0 pwl(0 0 0.2u 0 0.2002u {vdd})
vg3 gain3 0 pwl(0 {vdd} 3.5u {vdd} 3.5002u 0)
vg2 gain2 0 {vdd}
vg1 gain1 0 pwl(0 0 3.5u 0 3.5002u {vdd})
vg0 gain0 0 pwl(0 0 3.5u 0 3.5002u {vdd})
vb3 bw3 0 0
vb2 bw2 0 0
vb1 bw1 0 0
vb0 bw0 0 0
vw7 wc7 0 0
vw6 wc6 0 0
vw5 wc5 0 0
vw4 wc4 0 0
vw3 wc3 0 {vdd}
vw2 wc2 0 0
vw1 wc1 0 {vdd}
vw0 wc0 0 0
xctrl clk rst_n rx_en gain3 gain2 gain1 gain0 bw3 bw2 bw1 bw0 wc7 wc6 wc5 wc4 wc3 wc2 wc1 wc0
+ en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_ctrl_io

.control
set num_threads=1
tran 1n 5u
meas tran t_en when v(en)=0.6 rise=1
meas tran rst_w trig v(dc_rst) val=0.6 rise=1 targ v(dc_rst) val=0.6 fall=1
meas tran wide_w trig v(dc_wide) val=0.6 rise=1 targ v(dc_wide) val=0.6 fall=1
meas tran wide2_w trig v(dc_wide) val=0.6 rise=2 targ v(dc_wide) val=0.6 fall=2
meas tran tap5_at2 find v(tap5) at=2u
meas tran tap4_at2 find v(tap4) at=2u
meas tran tap2_at4 find v(tap2) at=4u
meas tran tap5_at4 find v(tap5) at=4u
meas tran att_at4 find v(att) at=4u
meas tran sec0_at4 find v(sec0) at=4u
meas tran sec1_at4 find v(sec1) at=4u
let rst_clocks = rst_w/38.46n
let wide_clocks = wide_w/38.46n
let wide2_clocks = wide2_w/38.46n
print t_en rst_clocks wide_clocks wide2_clocks tap5_at2 tap4_at2 tap2_at4 tap5_at4 att_at4 sec0_at4 sec1_at4
.endc
.end
