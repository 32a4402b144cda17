settle: offset settling after receive-enable, +20 and -20 mV input offset, gain codes 10, 2 and 0
.include ../stage/pga_stage.spice
.include ../stage/pga_ctrl_io.spice
.include pga_fixture.spice
* bw 15, wide_cnt 160
.param bw3=1 bw2=1 bw1=1 bw0=1
.param wc7=1 wc6=0 wc5=1 wc4=0 wc3=0 wc2=0 wc1=0 wc0=0
.include ctrl_sources.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* three receive periods of 12 us, 1 us apart; the gain is set while the receiver is off
vrx rx_en_s 0 pwl(0 0 0.5u 0 0.5002u {vdd} 12.5u {vdd} 12.5002u 0
+ 13.5u 0 13.5002u {vdd} 25.5u {vdd} 25.5002u 0 26.5u 0 26.5002u {vdd} 38.5u {vdd} 38.5002u 0)
* codes 10, 2, 0
vgain3 gain3_s 0 pwl(0 {vdd} 13u {vdd} 13.0002u 0)
vgain2 gain2_s 0 0
vgain1 gain1_s 0 pwl(0 {vdd} 26u {vdd} 26.0002u 0)
vgain0 gain0_s 0 0

* +20 mV and -20 mV of input offset
vspp spp cm 10m
vsnp snp cm -10m
vspn spn cm -10m
vsnn snn cm 10m
xdutp spp snp outpp outnp en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_tb
xdutn spn snn outpn outnn en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_tb

.control
set num_threads=1
save outpp outnp outpn outnn dc_wide rx_en
tran 5n 39u 0 5n
wrdata settle.txt v(outpp)-v(outnp) v(outpn)-v(outnn) v(dc_wide) v(rx_en)
.endc
.end
