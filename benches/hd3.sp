hd3: third harmonic at 0.8 Vpp differential output, 1 MHz, with the offset loop on and held, and at 0 dB with the smallest setting
.include ../stage/pga_stage.spice
.include pga_fixture.spice
.include ctrl_words.spice
.param amp_a=0.02 amp_b=0.02 amp_d=0.02
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ven en_s 0 {vdd}
ren en_s en 1k
vrst rst_s 0 0
vhold hold_s 0 {vdd}
vwide wide_s 0 0
rwide wide_s dc_wide 1k

* 20 dB, full setting, loop on
vsp_a sp_a cm dc 0 ac 0.5 sin(0 {amp_a} 1meg)
vsn_a sn_a cm dc 0 ac -0.5 sin(0 {-amp_a} 1meg)
rrst_a rst_s dc_rst_a 1k
xw_a att_a tap5_a tap4_a tap3_a tap2_a tap1_a tap0_a sec3_a sec2_a sec1_a sec0_a
+ cc3_a cc2_a cc1_a cc0_a cpn3_a cpn2_a cpn1_a cpn0_a vdd 0 pga_words_g10_bw15
xdut_a sp_a sn_a outp_a outn_a en dc_rst_a dc_wide att_a tap5_a tap4_a tap3_a tap2_a tap1_a tap0_a sec3_a sec2_a sec1_a sec0_a
+ cc3_a cc2_a cc1_a cc0_a cpn3_a cpn2_a cpn1_a cpn0_a vdd 0 pga_tb

* 20 dB, full setting, integrator held in reset
vsp_b sp_b cm dc 0 ac 0.5 sin(0 {amp_b} 1meg)
vsn_b sn_b cm dc 0 ac -0.5 sin(0 {-amp_b} 1meg)
rrst_b hold_s dc_rst_b 1k
xw_b att_b tap5_b tap4_b tap3_b tap2_b tap1_b tap0_b sec3_b sec2_b sec1_b sec0_b
+ cc3_b cc2_b cc1_b cc0_b cpn3_b cpn2_b cpn1_b cpn0_b vdd 0 pga_words_g10_bw15
xdut_b sp_b sn_b outp_b outn_b en dc_rst_b dc_wide att_b tap5_b tap4_b tap3_b tap2_b tap1_b tap0_b sec3_b sec2_b sec1_b sec0_b
+ cc3_b cc2_b cc1_b cc0_b cpn3_b cpn2_b cpn1_b cpn0_b vdd 0 pga_tb

* 0 dB, smallest requested setting
vsp_d sp_d cm dc 0 ac 0.5 sin(0 {amp_d} 1meg)
vsn_d sn_d cm dc 0 ac -0.5 sin(0 {-amp_d} 1meg)
rrst_d rst_s dc_rst_d 1k
xw_d att_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d sec3_d sec2_d sec1_d sec0_d
+ cc3_d cc2_d cc1_d cc0_d cpn3_d cpn2_d cpn1_d cpn0_d vdd 0 pga_words_g0_bw1
xdut_d sp_d sn_d outp_d outn_d en dc_rst_d dc_wide att_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d sec3_d sec2_d sec1_d sec0_d
+ cc3_d cc2_d cc1_d cc0_d cpn3_d cpn2_d cpn1_d cpn0_d vdd 0 pga_tb

.control
set num_threads=1
op
echo "operating point converged"
* the amplitude from the 1 MHz gain, then from the output of a short run: 0.8 Vpp differential out
ac lin 1 1meg 1meg
let gain_a = mag(v(outp_a) - v(outn_a))
let first_a = 0.2/gain_a
set amp1_a = "$&first_a"
alterparam amp_a = $&first_a
let gain_b = mag(v(outp_b) - v(outn_b))
let first_b = 0.2/gain_b
set amp1_b = "$&first_b"
alterparam amp_b = $&first_b
let gain_d = mag(v(outp_d) - v(outn_d))
let first_d = 0.2/gain_d
set amp1_d = "$&first_d"
alterparam amp_d = $&first_d
reset
tran 4n 3u 2u 4n
let vod_a = v(outp_a) - v(outn_a)
meas tran vpp1_a pp vod_a from=2u to=3u
let second_a = $amp1_a*0.8/vpp1_a
alterparam amp_a = $&second_a
let vod_b = v(outp_b) - v(outn_b)
meas tran vpp1_b pp vod_b from=2u to=3u
let second_b = $amp1_b*0.8/vpp1_b
alterparam amp_b = $&second_b
let vod_d = v(outp_d) - v(outn_d)
meas tran vpp1_d pp vod_d from=2u to=3u
let second_d = $amp1_d*0.8/vpp1_d
alterparam amp_d = $&second_d
reset
tran 4n 5.5u 2.4u 4n
wrdata hd3.txt v(outp_a)-v(outn_a) v(outp_b)-v(outn_b) v(outp_d)-v(outn_d)
.endc
.end
