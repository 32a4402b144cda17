gain: gain at 200 kHz of every code, full setting
.include ../stage/pga_stage.spice
.include pga_fixture.spice
.include ctrl_words.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
ven en_s 0 {vdd}
vrst rst_s 0 0
vwide wide_s 0 0
* each stage takes its control lines through its own 1 kOhm from the sources: through one shared resistor the
* stages' operating points were coupled, and ngspice's gmin stepping for eleven of them failed at ff_cold (the
* operating point took 95 s at ff_cold and 109 s at tt with a resistor each, against about 6 and 3 minutes)
ren_0 en_s en_0 1k
rrst_0 rst_s dc_rst_0 1k
rwide_0 wide_s dc_wide_0 1k
ren_1 en_s en_1 1k
rrst_1 rst_s dc_rst_1 1k
rwide_1 wide_s dc_wide_1 1k
ren_2 en_s en_2 1k
rrst_2 rst_s dc_rst_2 1k
rwide_2 wide_s dc_wide_2 1k
ren_3 en_s en_3 1k
rrst_3 rst_s dc_rst_3 1k
rwide_3 wide_s dc_wide_3 1k
ren_4 en_s en_4 1k
rrst_4 rst_s dc_rst_4 1k
rwide_4 wide_s dc_wide_4 1k
ren_5 en_s en_5 1k
rrst_5 rst_s dc_rst_5 1k
rwide_5 wide_s dc_wide_5 1k
ren_6 en_s en_6 1k
rrst_6 rst_s dc_rst_6 1k
rwide_6 wide_s dc_wide_6 1k
ren_7 en_s en_7 1k
rrst_7 rst_s dc_rst_7 1k
rwide_7 wide_s dc_wide_7 1k
ren_8 en_s en_8 1k
rrst_8 rst_s dc_rst_8 1k
rwide_8 wide_s dc_wide_8 1k
ren_9 en_s en_9 1k
rrst_9 rst_s dc_rst_9 1k
rwide_9 wide_s dc_wide_9 1k
ren_10 en_s en_10 1k
rrst_10 rst_s dc_rst_10 1k
rwide_10 wide_s dc_wide_10 1k

* code 0
xw0 att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0
+ cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_words_g0_bw15
xdut0 sp sn outp0 outn0 en_0 dc_rst_0 dc_wide_0 att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0
+ sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_tb
* code 1
xw1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1
+ cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_words_g1_bw15
xdut1 sp sn outp1 outn1 en_1 dc_rst_1 dc_wide_1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1
+ sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_tb
* code 2
xw2 att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2
+ cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_words_g2_bw15
xdut2 sp sn outp2 outn2 en_2 dc_rst_2 dc_wide_2 att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2
+ sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_tb
* code 3
xw3 att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3 sec3_3 sec2_3 sec1_3 sec0_3
+ cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 pga_words_g3_bw15
xdut3 sp sn outp3 outn3 en_3 dc_rst_3 dc_wide_3 att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3
+ sec3_3 sec2_3 sec1_3 sec0_3 cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 pga_tb
* code 4
xw4 att_4 tap5_4 tap4_4 tap3_4 tap2_4 tap1_4 tap0_4 sec3_4 sec2_4 sec1_4 sec0_4
+ cc3_4 cc2_4 cc1_4 cc0_4 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd 0 pga_words_g4_bw15
xdut4 sp sn outp4 outn4 en_4 dc_rst_4 dc_wide_4 att_4 tap5_4 tap4_4 tap3_4 tap2_4 tap1_4 tap0_4
+ sec3_4 sec2_4 sec1_4 sec0_4 cc3_4 cc2_4 cc1_4 cc0_4 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd 0 pga_tb
* code 5
xw5 att_5 tap5_5 tap4_5 tap3_5 tap2_5 tap1_5 tap0_5 sec3_5 sec2_5 sec1_5 sec0_5
+ cc3_5 cc2_5 cc1_5 cc0_5 cpn3_5 cpn2_5 cpn1_5 cpn0_5 vdd 0 pga_words_g5_bw15
xdut5 sp sn outp5 outn5 en_5 dc_rst_5 dc_wide_5 att_5 tap5_5 tap4_5 tap3_5 tap2_5 tap1_5 tap0_5
+ sec3_5 sec2_5 sec1_5 sec0_5 cc3_5 cc2_5 cc1_5 cc0_5 cpn3_5 cpn2_5 cpn1_5 cpn0_5 vdd 0 pga_tb
* code 6
xw6 att_6 tap5_6 tap4_6 tap3_6 tap2_6 tap1_6 tap0_6 sec3_6 sec2_6 sec1_6 sec0_6
+ cc3_6 cc2_6 cc1_6 cc0_6 cpn3_6 cpn2_6 cpn1_6 cpn0_6 vdd 0 pga_words_g6_bw15
xdut6 sp sn outp6 outn6 en_6 dc_rst_6 dc_wide_6 att_6 tap5_6 tap4_6 tap3_6 tap2_6 tap1_6 tap0_6
+ sec3_6 sec2_6 sec1_6 sec0_6 cc3_6 cc2_6 cc1_6 cc0_6 cpn3_6 cpn2_6 cpn1_6 cpn0_6 vdd 0 pga_tb
* code 7
xw7 att_7 tap5_7 tap4_7 tap3_7 tap2_7 tap1_7 tap0_7 sec3_7 sec2_7 sec1_7 sec0_7
+ cc3_7 cc2_7 cc1_7 cc0_7 cpn3_7 cpn2_7 cpn1_7 cpn0_7 vdd 0 pga_words_g7_bw15
xdut7 sp sn outp7 outn7 en_7 dc_rst_7 dc_wide_7 att_7 tap5_7 tap4_7 tap3_7 tap2_7 tap1_7 tap0_7
+ sec3_7 sec2_7 sec1_7 sec0_7 cc3_7 cc2_7 cc1_7 cc0_7 cpn3_7 cpn2_7 cpn1_7 cpn0_7 vdd 0 pga_tb
* code 8
xw8 att_8 tap5_8 tap4_8 tap3_8 tap2_8 tap1_8 tap0_8 sec3_8 sec2_8 sec1_8 sec0_8
+ cc3_8 cc2_8 cc1_8 cc0_8 cpn3_8 cpn2_8 cpn1_8 cpn0_8 vdd 0 pga_words_g8_bw15
xdut8 sp sn outp8 outn8 en_8 dc_rst_8 dc_wide_8 att_8 tap5_8 tap4_8 tap3_8 tap2_8 tap1_8 tap0_8
+ sec3_8 sec2_8 sec1_8 sec0_8 cc3_8 cc2_8 cc1_8 cc0_8 cpn3_8 cpn2_8 cpn1_8 cpn0_8 vdd 0 pga_tb
* code 9
xw9 att_9 tap5_9 tap4_9 tap3_9 tap2_9 tap1_9 tap0_9 sec3_9 sec2_9 sec1_9 sec0_9
+ cc3_9 cc2_9 cc1_9 cc0_9 cpn3_9 cpn2_9 cpn1_9 cpn0_9 vdd 0 pga_words_g9_bw15
xdut9 sp sn outp9 outn9 en_9 dc_rst_9 dc_wide_9 att_9 tap5_9 tap4_9 tap3_9 tap2_9 tap1_9 tap0_9
+ sec3_9 sec2_9 sec1_9 sec0_9 cc3_9 cc2_9 cc1_9 cc0_9 cpn3_9 cpn2_9 cpn1_9 cpn0_9 vdd 0 pga_tb
* code 10
xw10 att_10 tap5_10 tap4_10 tap3_10 tap2_10 tap1_10 tap0_10 sec3_10 sec2_10 sec1_10 sec0_10
+ cc3_10 cc2_10 cc1_10 cc0_10 cpn3_10 cpn2_10 cpn1_10 cpn0_10 vdd 0 pga_words_g10_bw15
xdut10 sp sn outp10 outn10 en_10 dc_rst_10 dc_wide_10 att_10 tap5_10 tap4_10 tap3_10 tap2_10 tap1_10 tap0_10
+ sec3_10 sec2_10 sec1_10 sec0_10 cc3_10 cc2_10 cc1_10 cc0_10 cpn3_10 cpn2_10 cpn1_10 cpn0_10 vdd 0 pga_tb
.control
set num_threads=1
* the AC analysis makes its own operating point: eleven stages take ngspice's gmin stepping about 3 minutes
ac lin 1 200k 200k
wrdata gain.txt mag(v(outp0)-v(outn0)) mag(v(outp1)-v(outn1)) mag(v(outp2)-v(outn2)) mag(v(outp3)-v(outn3)) mag(v(outp4)-v(outn4)) mag(v(outp5)-v(outn5)) mag(v(outp6)-v(outn6)) mag(v(outp7)-v(outn7)) mag(v(outp8)-v(outn8)) mag(v(outp9)-v(outn9)) mag(v(outp10)-v(outn10))
.endc
.end
