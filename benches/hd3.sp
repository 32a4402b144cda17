hd3: third harmonic at 0.8 Vpp differential output, 1 MHz, with the offset loop on and held, and at 0 dB with the smallest setting
.include ../stage/pga_stage.spice
.include pga_fixture.spice
.include ctrl_words.spice
.param amp_a=0.02 amp_b=0.02 amp_d=0.02
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ven en_s 0 {vdd}
vrst rst_s 0 0
vhold hold_s 0 {vdd}
vwide wide_s 0 0
* each stage takes its control lines through its own 1 kOhm from the sources, so that their operating points
* are not coupled through a shared resistor (gmin stepping converges sooner: benches/gain.sp)
ren_a en_s en_a 1k
rwide_a wide_s dc_wide_a 1k
ren_b en_s en_b 1k
rwide_b wide_s dc_wide_b 1k
ren_d en_s en_d 1k
rwide_d wide_s dc_wide_d 1k

* 20 dB, full setting, loop on
vsp_a sp_a cm dc 0 ac 0.5 sin(0 {amp_a} 1meg)
vsn_a sn_a cm dc 0 ac -0.5 sin(0 {-amp_a} 1meg)
rrst_a rst_s dc_rst_a 1k
xw_a att_a tap5_a tap4_a tap3_a tap2_a tap1_a tap0_a sec3_a sec2_a sec1_a sec0_a
+ cc3_a cc2_a cc1_a cc0_a cpn3_a cpn2_a cpn1_a cpn0_a vdd 0 pga_words_g10_bw15
xdut_a sp_a sn_a outp_a outn_a en_a dc_rst_a dc_wide_a att_a tap5_a tap4_a tap3_a tap2_a tap1_a tap0_a sec3_a sec2_a sec1_a sec0_a
+ cc3_a cc2_a cc1_a cc0_a cpn3_a cpn2_a cpn1_a cpn0_a vdd 0 pga_tb

* 20 dB, full setting, integrator held in reset
vsp_b sp_b cm dc 0 ac 0.5 sin(0 {amp_b} 1meg)
vsn_b sn_b cm dc 0 ac -0.5 sin(0 {-amp_b} 1meg)
rrst_b hold_s dc_rst_b 1k
xw_b att_b tap5_b tap4_b tap3_b tap2_b tap1_b tap0_b sec3_b sec2_b sec1_b sec0_b
+ cc3_b cc2_b cc1_b cc0_b cpn3_b cpn2_b cpn1_b cpn0_b vdd 0 pga_words_g10_bw15
xdut_b sp_b sn_b outp_b outn_b en_b dc_rst_b dc_wide_b att_b tap5_b tap4_b tap3_b tap2_b tap1_b tap0_b sec3_b sec2_b sec1_b sec0_b
+ cc3_b cc2_b cc1_b cc0_b cpn3_b cpn2_b cpn1_b cpn0_b vdd 0 pga_tb

* 0 dB, smallest requested setting
vsp_d sp_d cm dc 0 ac 0.5 sin(0 {amp_d} 1meg)
vsn_d sn_d cm dc 0 ac -0.5 sin(0 {-amp_d} 1meg)
rrst_d rst_s dc_rst_d 1k
xw_d att_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d sec3_d sec2_d sec1_d sec0_d
+ cc3_d cc2_d cc1_d cc0_d cpn3_d cpn2_d cpn1_d cpn0_d vdd 0 pga_words_g0_bw1
xdut_d sp_d sn_d outp_d outn_d en_d dc_rst_d dc_wide_d att_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d sec3_d sec2_d sec1_d sec0_d
+ cc3_d cc2_d cc1_d cc0_d cpn3_d cpn2_d cpn1_d cpn0_d vdd 0 pga_tb

.control
set num_threads=1
* the input for 0.8 Vpp differential out from the 1 MHz small-signal gain; a trim by a first 3 us transient
* moved the output by at most 0.65% (0.7948 Vpp, run d, ss_cold, CI run of 783b027), inside the post's 2% check
ac lin 1 1meg 1meg
let amp_a = 0.2/mag(v(outp_a) - v(outn_a))
let neg_a = -amp_a
alter @vsp_a[sin] = [ 0 $&amp_a 1meg ]
alter @vsn_a[sin] = [ 0 $&neg_a 1meg ]
let amp_b = 0.2/mag(v(outp_b) - v(outn_b))
let neg_b = -amp_b
alter @vsp_b[sin] = [ 0 $&amp_b 1meg ]
alter @vsn_b[sin] = [ 0 $&neg_b 1meg ]
let amp_d = 0.2/mag(v(outp_d) - v(outn_d))
let neg_d = -amp_d
alter @vsp_d[sin] = [ 0 $&amp_d 1meg ]
alter @vsn_d[sin] = [ 0 $&neg_d 1meg ]
tran 4n 5.5u 2.4u 4n
wrdata hd3.txt v(outp_a)-v(outn_a) v(outp_b)-v(outn_b) v(outp_d)-v(outn_d)
.endc
.end
