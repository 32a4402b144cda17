hd3: third harmonic at 0.8 Vpp differential output, 1 MHz
.include ../stage/pga_stage.spice
.include pga_fixture.spice
.include ctrl_words.spice
.param amp_a=0.02 amp_b=0.02 amp_c=0.2 amp_d=0.2
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ven en_s 0 {vdd}
ren en_s en 1k
vrst rst_s 0 0
vhold hold_s 0 {vdd}
vwide wide_s 0 0
rwide wide_s dc_wide 1k

* 20 dB, full setting, loop on
vspa spa cm dc 0 ac 0.5 sin(0 {amp_a} 1meg)
vsna sna cm dc 0 ac -0.5 sin(0 {-amp_a} 1meg)
rrsta rst_s dc_rst_a 1k
xwa att_a tap5_a tap4_a tap3_a tap2_a tap1_a tap0_a sec3_a sec2_a sec1_a sec0_a
+ cc3_a cc2_a cc1_a cc0_a cpn3_a cpn2_a cpn1_a cpn0_a vdd 0 pga_words_g10_bw15
xduta spa sna outpa outna en dc_rst_a dc_wide att_a tap5_a tap4_a tap3_a tap2_a tap1_a tap0_a
+ sec3_a sec2_a sec1_a sec0_a cc3_a cc2_a cc1_a cc0_a cpn3_a cpn2_a cpn1_a cpn0_a vdd 0 pga_tb

* 20 dB, full setting, integrator held in reset
vspb spb cm dc 0 ac 0.5 sin(0 {amp_b} 1meg)
vsnb snb cm dc 0 ac -0.5 sin(0 {-amp_b} 1meg)
rrstb hold_s dc_rst_b 1k
xwb att_b tap5_b tap4_b tap3_b tap2_b tap1_b tap0_b sec3_b sec2_b sec1_b sec0_b
+ cc3_b cc2_b cc1_b cc0_b cpn3_b cpn2_b cpn1_b cpn0_b vdd 0 pga_words_g10_bw15
xdutb spb snb outpb outnb en dc_rst_b dc_wide att_b tap5_b tap4_b tap3_b tap2_b tap1_b tap0_b
+ sec3_b sec2_b sec1_b sec0_b cc3_b cc2_b cc1_b cc0_b cpn3_b cpn2_b cpn1_b cpn0_b vdd 0 pga_tb

* 0 dB, full setting
vspc spc cm dc 0 ac 0.5 sin(0 {amp_c} 1meg)
vsnc snc cm dc 0 ac -0.5 sin(0 {-amp_c} 1meg)
rrstc rst_s dc_rst_c 1k
xwc att_c tap5_c tap4_c tap3_c tap2_c tap1_c tap0_c sec3_c sec2_c sec1_c sec0_c
+ cc3_c cc2_c cc1_c cc0_c cpn3_c cpn2_c cpn1_c cpn0_c vdd 0 pga_words_g0_bw15
xdutc spc snc outpc outnc en dc_rst_c dc_wide att_c tap5_c tap4_c tap3_c tap2_c tap1_c tap0_c
+ sec3_c sec2_c sec1_c sec0_c cc3_c cc2_c cc1_c cc0_c cpn3_c cpn2_c cpn1_c cpn0_c vdd 0 pga_tb

* 0 dB, smallest requested setting
vspd spd cm dc 0 ac 0.5 sin(0 {amp_d} 1meg)
vsnd snd cm dc 0 ac -0.5 sin(0 {-amp_d} 1meg)
rrstd rst_s dc_rst_d 1k
xwd att_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d sec3_d sec2_d sec1_d sec0_d
+ cc3_d cc2_d cc1_d cc0_d cpn3_d cpn2_d cpn1_d cpn0_d vdd 0 pga_words_g0_bw1
xdutd spd snd outpd outnd en dc_rst_d dc_wide att_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d
+ sec3_d sec2_d sec1_d sec0_d cc3_d cc2_d cc1_d cc0_d cpn3_d cpn2_d cpn1_d cpn0_d vdd 0 pga_tb

.control
set num_threads=1
op
ac lin 1 1meg 1meg
let gain_a = mag(v(outpa) - v(outna))
let gain_b = mag(v(outpb) - v(outnb))
let gain_c = mag(v(outpc) - v(outnc))
let gain_d = mag(v(outpd) - v(outnd))
let set_a = 0.2/gain_a
alterparam amp_a = $&set_a
let set_b = 0.2/gain_b
alterparam amp_b = $&set_b
let set_c = 0.2/gain_c
alterparam amp_c = $&set_c
let set_d = 0.2/gain_d
alterparam amp_d = $&set_d
reset
tran 1n 7u 2u 1n
wrdata hd3.txt v(outpa)-v(outna) v(outpb)-v(outnb) v(outpc)-v(outnc) v(outpd)-v(outnd)
.endc
.end
