hd3_codes: third harmonic at 0.8 Vpp differential output, 1 MHz, every gain code, full setting, loop on
.include ../stage/pga_stage.spice
.include pga_fixture.spice
.include ctrl_words.spice
.param amp_0=0.02 amp_1=0.02 amp_2=0.02 amp_3=0.02 amp_4=0.02 amp_5=0.02 amp_6=0.02 amp_7=0.02 amp_8=0.02 amp_9=0.02 amp_10=0.02
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ven en_s 0 {vdd}
vrst rst_s 0 0
vhold hold_s 0 {vdd}
vwide wide_s 0 0
* each stage takes its control lines through its own 1 kOhm from the sources, so that their operating points
* are not coupled through a shared resistor (gmin stepping converges sooner: benches/gain.sp)
ren_0 en_s en_0 1k
rwide_0 wide_s dc_wide_0 1k
ren_1 en_s en_1 1k
rwide_1 wide_s dc_wide_1 1k
ren_2 en_s en_2 1k
rwide_2 wide_s dc_wide_2 1k
ren_3 en_s en_3 1k
rwide_3 wide_s dc_wide_3 1k
ren_4 en_s en_4 1k
rwide_4 wide_s dc_wide_4 1k
ren_5 en_s en_5 1k
rwide_5 wide_s dc_wide_5 1k
ren_6 en_s en_6 1k
rwide_6 wide_s dc_wide_6 1k
ren_7 en_s en_7 1k
rwide_7 wide_s dc_wide_7 1k
ren_8 en_s en_8 1k
rwide_8 wide_s dc_wide_8 1k
ren_9 en_s en_9 1k
rwide_9 wide_s dc_wide_9 1k
ren_10 en_s en_10 1k
rwide_10 wide_s dc_wide_10 1k

* code 0
vsp_0 sp_0 cm dc 0 ac 0.5 sin(0 {amp_0} 1meg)
vsn_0 sn_0 cm dc 0 ac -0.5 sin(0 {-amp_0} 1meg)
rrst_0 rst_s dc_rst_0 1k
xw_0 att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0
+ cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_words_g0_bw15
xdut_0 sp_0 sn_0 outp_0 outn_0 en_0 dc_rst_0 dc_wide_0 att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0
+ cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_tb

* code 1
vsp_1 sp_1 cm dc 0 ac 0.5 sin(0 {amp_1} 1meg)
vsn_1 sn_1 cm dc 0 ac -0.5 sin(0 {-amp_1} 1meg)
rrst_1 rst_s dc_rst_1 1k
xw_1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1
+ cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_words_g1_bw15
xdut_1 sp_1 sn_1 outp_1 outn_1 en_1 dc_rst_1 dc_wide_1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1
+ cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_tb

* code 2
vsp_2 sp_2 cm dc 0 ac 0.5 sin(0 {amp_2} 1meg)
vsn_2 sn_2 cm dc 0 ac -0.5 sin(0 {-amp_2} 1meg)
rrst_2 rst_s dc_rst_2 1k
xw_2 att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2
+ cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_words_g2_bw15
xdut_2 sp_2 sn_2 outp_2 outn_2 en_2 dc_rst_2 dc_wide_2 att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2
+ cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_tb

* code 3
vsp_3 sp_3 cm dc 0 ac 0.5 sin(0 {amp_3} 1meg)
vsn_3 sn_3 cm dc 0 ac -0.5 sin(0 {-amp_3} 1meg)
rrst_3 rst_s dc_rst_3 1k
xw_3 att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3 sec3_3 sec2_3 sec1_3 sec0_3
+ cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 pga_words_g3_bw15
xdut_3 sp_3 sn_3 outp_3 outn_3 en_3 dc_rst_3 dc_wide_3 att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3 sec3_3 sec2_3 sec1_3 sec0_3
+ cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 pga_tb

* code 4
vsp_4 sp_4 cm dc 0 ac 0.5 sin(0 {amp_4} 1meg)
vsn_4 sn_4 cm dc 0 ac -0.5 sin(0 {-amp_4} 1meg)
rrst_4 rst_s dc_rst_4 1k
xw_4 att_4 tap5_4 tap4_4 tap3_4 tap2_4 tap1_4 tap0_4 sec3_4 sec2_4 sec1_4 sec0_4
+ cc3_4 cc2_4 cc1_4 cc0_4 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd 0 pga_words_g4_bw15
xdut_4 sp_4 sn_4 outp_4 outn_4 en_4 dc_rst_4 dc_wide_4 att_4 tap5_4 tap4_4 tap3_4 tap2_4 tap1_4 tap0_4 sec3_4 sec2_4 sec1_4 sec0_4
+ cc3_4 cc2_4 cc1_4 cc0_4 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd 0 pga_tb

* code 5
vsp_5 sp_5 cm dc 0 ac 0.5 sin(0 {amp_5} 1meg)
vsn_5 sn_5 cm dc 0 ac -0.5 sin(0 {-amp_5} 1meg)
rrst_5 rst_s dc_rst_5 1k
xw_5 att_5 tap5_5 tap4_5 tap3_5 tap2_5 tap1_5 tap0_5 sec3_5 sec2_5 sec1_5 sec0_5
+ cc3_5 cc2_5 cc1_5 cc0_5 cpn3_5 cpn2_5 cpn1_5 cpn0_5 vdd 0 pga_words_g5_bw15
xdut_5 sp_5 sn_5 outp_5 outn_5 en_5 dc_rst_5 dc_wide_5 att_5 tap5_5 tap4_5 tap3_5 tap2_5 tap1_5 tap0_5 sec3_5 sec2_5 sec1_5 sec0_5
+ cc3_5 cc2_5 cc1_5 cc0_5 cpn3_5 cpn2_5 cpn1_5 cpn0_5 vdd 0 pga_tb

* code 6
vsp_6 sp_6 cm dc 0 ac 0.5 sin(0 {amp_6} 1meg)
vsn_6 sn_6 cm dc 0 ac -0.5 sin(0 {-amp_6} 1meg)
rrst_6 rst_s dc_rst_6 1k
xw_6 att_6 tap5_6 tap4_6 tap3_6 tap2_6 tap1_6 tap0_6 sec3_6 sec2_6 sec1_6 sec0_6
+ cc3_6 cc2_6 cc1_6 cc0_6 cpn3_6 cpn2_6 cpn1_6 cpn0_6 vdd 0 pga_words_g6_bw15
xdut_6 sp_6 sn_6 outp_6 outn_6 en_6 dc_rst_6 dc_wide_6 att_6 tap5_6 tap4_6 tap3_6 tap2_6 tap1_6 tap0_6 sec3_6 sec2_6 sec1_6 sec0_6
+ cc3_6 cc2_6 cc1_6 cc0_6 cpn3_6 cpn2_6 cpn1_6 cpn0_6 vdd 0 pga_tb

* code 7
vsp_7 sp_7 cm dc 0 ac 0.5 sin(0 {amp_7} 1meg)
vsn_7 sn_7 cm dc 0 ac -0.5 sin(0 {-amp_7} 1meg)
rrst_7 rst_s dc_rst_7 1k
xw_7 att_7 tap5_7 tap4_7 tap3_7 tap2_7 tap1_7 tap0_7 sec3_7 sec2_7 sec1_7 sec0_7
+ cc3_7 cc2_7 cc1_7 cc0_7 cpn3_7 cpn2_7 cpn1_7 cpn0_7 vdd 0 pga_words_g7_bw15
xdut_7 sp_7 sn_7 outp_7 outn_7 en_7 dc_rst_7 dc_wide_7 att_7 tap5_7 tap4_7 tap3_7 tap2_7 tap1_7 tap0_7 sec3_7 sec2_7 sec1_7 sec0_7
+ cc3_7 cc2_7 cc1_7 cc0_7 cpn3_7 cpn2_7 cpn1_7 cpn0_7 vdd 0 pga_tb

* code 8
vsp_8 sp_8 cm dc 0 ac 0.5 sin(0 {amp_8} 1meg)
vsn_8 sn_8 cm dc 0 ac -0.5 sin(0 {-amp_8} 1meg)
rrst_8 rst_s dc_rst_8 1k
xw_8 att_8 tap5_8 tap4_8 tap3_8 tap2_8 tap1_8 tap0_8 sec3_8 sec2_8 sec1_8 sec0_8
+ cc3_8 cc2_8 cc1_8 cc0_8 cpn3_8 cpn2_8 cpn1_8 cpn0_8 vdd 0 pga_words_g8_bw15
xdut_8 sp_8 sn_8 outp_8 outn_8 en_8 dc_rst_8 dc_wide_8 att_8 tap5_8 tap4_8 tap3_8 tap2_8 tap1_8 tap0_8 sec3_8 sec2_8 sec1_8 sec0_8
+ cc3_8 cc2_8 cc1_8 cc0_8 cpn3_8 cpn2_8 cpn1_8 cpn0_8 vdd 0 pga_tb

* code 9
vsp_9 sp_9 cm dc 0 ac 0.5 sin(0 {amp_9} 1meg)
vsn_9 sn_9 cm dc 0 ac -0.5 sin(0 {-amp_9} 1meg)
rrst_9 rst_s dc_rst_9 1k
xw_9 att_9 tap5_9 tap4_9 tap3_9 tap2_9 tap1_9 tap0_9 sec3_9 sec2_9 sec1_9 sec0_9
+ cc3_9 cc2_9 cc1_9 cc0_9 cpn3_9 cpn2_9 cpn1_9 cpn0_9 vdd 0 pga_words_g9_bw15
xdut_9 sp_9 sn_9 outp_9 outn_9 en_9 dc_rst_9 dc_wide_9 att_9 tap5_9 tap4_9 tap3_9 tap2_9 tap1_9 tap0_9 sec3_9 sec2_9 sec1_9 sec0_9
+ cc3_9 cc2_9 cc1_9 cc0_9 cpn3_9 cpn2_9 cpn1_9 cpn0_9 vdd 0 pga_tb

* code 10
vsp_10 sp_10 cm dc 0 ac 0.5 sin(0 {amp_10} 1meg)
vsn_10 sn_10 cm dc 0 ac -0.5 sin(0 {-amp_10} 1meg)
rrst_10 rst_s dc_rst_10 1k
xw_10 att_10 tap5_10 tap4_10 tap3_10 tap2_10 tap1_10 tap0_10 sec3_10 sec2_10 sec1_10 sec0_10
+ cc3_10 cc2_10 cc1_10 cc0_10 cpn3_10 cpn2_10 cpn1_10 cpn0_10 vdd 0 pga_words_g10_bw15
xdut_10 sp_10 sn_10 outp_10 outn_10 en_10 dc_rst_10 dc_wide_10 att_10 tap5_10 tap4_10 tap3_10 tap2_10 tap1_10 tap0_10 sec3_10 sec2_10 sec1_10 sec0_10
+ cc3_10 cc2_10 cc1_10 cc0_10 cpn3_10 cpn2_10 cpn1_10 cpn0_10 vdd 0 pga_tb

.control
set num_threads=1
* eleven stages: each operating point takes gmin stepping, so the deck makes two (the AC's and the transient's);
* with source stepping alone the transient's fell back to a transient one at ff_cold (a scratch run)
* the input for 0.8 Vpp differential out from the 1 MHz small-signal gain; a trim by a first 3 us transient
* moved the output by at most 1.1% (0.7914 Vpp, code 5, ss_cold, CI run of 783b027), inside the post's 2% check
ac lin 1 1meg 1meg
let amp_0 = 0.2/mag(v(outp_0) - v(outn_0))
let neg_0 = -amp_0
alter @vsp_0[sin] = [ 0 $&amp_0 1meg ]
alter @vsn_0[sin] = [ 0 $&neg_0 1meg ]
let amp_1 = 0.2/mag(v(outp_1) - v(outn_1))
let neg_1 = -amp_1
alter @vsp_1[sin] = [ 0 $&amp_1 1meg ]
alter @vsn_1[sin] = [ 0 $&neg_1 1meg ]
let amp_2 = 0.2/mag(v(outp_2) - v(outn_2))
let neg_2 = -amp_2
alter @vsp_2[sin] = [ 0 $&amp_2 1meg ]
alter @vsn_2[sin] = [ 0 $&neg_2 1meg ]
let amp_3 = 0.2/mag(v(outp_3) - v(outn_3))
let neg_3 = -amp_3
alter @vsp_3[sin] = [ 0 $&amp_3 1meg ]
alter @vsn_3[sin] = [ 0 $&neg_3 1meg ]
let amp_4 = 0.2/mag(v(outp_4) - v(outn_4))
let neg_4 = -amp_4
alter @vsp_4[sin] = [ 0 $&amp_4 1meg ]
alter @vsn_4[sin] = [ 0 $&neg_4 1meg ]
let amp_5 = 0.2/mag(v(outp_5) - v(outn_5))
let neg_5 = -amp_5
alter @vsp_5[sin] = [ 0 $&amp_5 1meg ]
alter @vsn_5[sin] = [ 0 $&neg_5 1meg ]
let amp_6 = 0.2/mag(v(outp_6) - v(outn_6))
let neg_6 = -amp_6
alter @vsp_6[sin] = [ 0 $&amp_6 1meg ]
alter @vsn_6[sin] = [ 0 $&neg_6 1meg ]
let amp_7 = 0.2/mag(v(outp_7) - v(outn_7))
let neg_7 = -amp_7
alter @vsp_7[sin] = [ 0 $&amp_7 1meg ]
alter @vsn_7[sin] = [ 0 $&neg_7 1meg ]
let amp_8 = 0.2/mag(v(outp_8) - v(outn_8))
let neg_8 = -amp_8
alter @vsp_8[sin] = [ 0 $&amp_8 1meg ]
alter @vsn_8[sin] = [ 0 $&neg_8 1meg ]
let amp_9 = 0.2/mag(v(outp_9) - v(outn_9))
let neg_9 = -amp_9
alter @vsp_9[sin] = [ 0 $&amp_9 1meg ]
alter @vsn_9[sin] = [ 0 $&neg_9 1meg ]
let amp_10 = 0.2/mag(v(outp_10) - v(outn_10))
let neg_10 = -amp_10
alter @vsp_10[sin] = [ 0 $&amp_10 1meg ]
alter @vsn_10[sin] = [ 0 $&neg_10 1meg ]
tran 4n 5.5u 2.4u 4n
wrdata hd3_codes.txt v(outp_0)-v(outn_0) v(outp_1)-v(outn_1) v(outp_2)-v(outn_2) v(outp_3)-v(outn_3) v(outp_4)-v(outn_4) v(outp_5)-v(outn_5) v(outp_6)-v(outn_6) v(outp_7)-v(outn_7) v(outp_8)-v(outn_8) v(outp_9)-v(outn_9) v(outp_10)-v(outn_10)
.endc
.end
