gain: gain at 200 kHz of every code, full setting
.include ../stage/pga_stage.spice
.include pga_fixture.spice
.include ctrl_words.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
ven en_s 0 {vdd}
ren en_s en 1k
vrst rst_s 0 0
rrst rst_s dc_rst 1k
vwide wide_s 0 0
rwide wide_s dc_wide 1k

* code 0
xw0 g10_0 g9_0 g8_0 g7_0 g6_0 g5_0 g4_0 g3_0 g2_0 g1_0 g0_0 sec3_0 sec2_0 sec1_0 sec0_0
+ cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_words_g0_bw15
xdut0 sp sn outp0 outn0 en dc_rst dc_wide g10_0 g9_0 g8_0 g7_0 g6_0 g5_0 g4_0 g3_0 g2_0 g1_0 g0_0
+ sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_tb
* code 1
xw1 g10_1 g9_1 g8_1 g7_1 g6_1 g5_1 g4_1 g3_1 g2_1 g1_1 g0_1 sec3_1 sec2_1 sec1_1 sec0_1
+ cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_words_g1_bw15
xdut1 sp sn outp1 outn1 en dc_rst dc_wide g10_1 g9_1 g8_1 g7_1 g6_1 g5_1 g4_1 g3_1 g2_1 g1_1 g0_1
+ sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_tb
* code 2
xw2 g10_2 g9_2 g8_2 g7_2 g6_2 g5_2 g4_2 g3_2 g2_2 g1_2 g0_2 sec3_2 sec2_2 sec1_2 sec0_2
+ cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_words_g2_bw15
xdut2 sp sn outp2 outn2 en dc_rst dc_wide g10_2 g9_2 g8_2 g7_2 g6_2 g5_2 g4_2 g3_2 g2_2 g1_2 g0_2
+ sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_tb
* code 3
xw3 g10_3 g9_3 g8_3 g7_3 g6_3 g5_3 g4_3 g3_3 g2_3 g1_3 g0_3 sec3_3 sec2_3 sec1_3 sec0_3
+ cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 pga_words_g3_bw15
xdut3 sp sn outp3 outn3 en dc_rst dc_wide g10_3 g9_3 g8_3 g7_3 g6_3 g5_3 g4_3 g3_3 g2_3 g1_3 g0_3
+ sec3_3 sec2_3 sec1_3 sec0_3 cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 pga_tb
* code 4
xw4 g10_4 g9_4 g8_4 g7_4 g6_4 g5_4 g4_4 g3_4 g2_4 g1_4 g0_4 sec3_4 sec2_4 sec1_4 sec0_4
+ cc3_4 cc2_4 cc1_4 cc0_4 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd 0 pga_words_g4_bw15
xdut4 sp sn outp4 outn4 en dc_rst dc_wide g10_4 g9_4 g8_4 g7_4 g6_4 g5_4 g4_4 g3_4 g2_4 g1_4 g0_4
+ sec3_4 sec2_4 sec1_4 sec0_4 cc3_4 cc2_4 cc1_4 cc0_4 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd 0 pga_tb
* code 5
xw5 g10_5 g9_5 g8_5 g7_5 g6_5 g5_5 g4_5 g3_5 g2_5 g1_5 g0_5 sec3_5 sec2_5 sec1_5 sec0_5
+ cc3_5 cc2_5 cc1_5 cc0_5 cpn3_5 cpn2_5 cpn1_5 cpn0_5 vdd 0 pga_words_g5_bw15
xdut5 sp sn outp5 outn5 en dc_rst dc_wide g10_5 g9_5 g8_5 g7_5 g6_5 g5_5 g4_5 g3_5 g2_5 g1_5 g0_5
+ sec3_5 sec2_5 sec1_5 sec0_5 cc3_5 cc2_5 cc1_5 cc0_5 cpn3_5 cpn2_5 cpn1_5 cpn0_5 vdd 0 pga_tb
* code 6
xw6 g10_6 g9_6 g8_6 g7_6 g6_6 g5_6 g4_6 g3_6 g2_6 g1_6 g0_6 sec3_6 sec2_6 sec1_6 sec0_6
+ cc3_6 cc2_6 cc1_6 cc0_6 cpn3_6 cpn2_6 cpn1_6 cpn0_6 vdd 0 pga_words_g6_bw15
xdut6 sp sn outp6 outn6 en dc_rst dc_wide g10_6 g9_6 g8_6 g7_6 g6_6 g5_6 g4_6 g3_6 g2_6 g1_6 g0_6
+ sec3_6 sec2_6 sec1_6 sec0_6 cc3_6 cc2_6 cc1_6 cc0_6 cpn3_6 cpn2_6 cpn1_6 cpn0_6 vdd 0 pga_tb
* code 7
xw7 g10_7 g9_7 g8_7 g7_7 g6_7 g5_7 g4_7 g3_7 g2_7 g1_7 g0_7 sec3_7 sec2_7 sec1_7 sec0_7
+ cc3_7 cc2_7 cc1_7 cc0_7 cpn3_7 cpn2_7 cpn1_7 cpn0_7 vdd 0 pga_words_g7_bw15
xdut7 sp sn outp7 outn7 en dc_rst dc_wide g10_7 g9_7 g8_7 g7_7 g6_7 g5_7 g4_7 g3_7 g2_7 g1_7 g0_7
+ sec3_7 sec2_7 sec1_7 sec0_7 cc3_7 cc2_7 cc1_7 cc0_7 cpn3_7 cpn2_7 cpn1_7 cpn0_7 vdd 0 pga_tb
* code 8
xw8 g10_8 g9_8 g8_8 g7_8 g6_8 g5_8 g4_8 g3_8 g2_8 g1_8 g0_8 sec3_8 sec2_8 sec1_8 sec0_8
+ cc3_8 cc2_8 cc1_8 cc0_8 cpn3_8 cpn2_8 cpn1_8 cpn0_8 vdd 0 pga_words_g8_bw15
xdut8 sp sn outp8 outn8 en dc_rst dc_wide g10_8 g9_8 g8_8 g7_8 g6_8 g5_8 g4_8 g3_8 g2_8 g1_8 g0_8
+ sec3_8 sec2_8 sec1_8 sec0_8 cc3_8 cc2_8 cc1_8 cc0_8 cpn3_8 cpn2_8 cpn1_8 cpn0_8 vdd 0 pga_tb
* code 9
xw9 g10_9 g9_9 g8_9 g7_9 g6_9 g5_9 g4_9 g3_9 g2_9 g1_9 g0_9 sec3_9 sec2_9 sec1_9 sec0_9
+ cc3_9 cc2_9 cc1_9 cc0_9 cpn3_9 cpn2_9 cpn1_9 cpn0_9 vdd 0 pga_words_g9_bw15
xdut9 sp sn outp9 outn9 en dc_rst dc_wide g10_9 g9_9 g8_9 g7_9 g6_9 g5_9 g4_9 g3_9 g2_9 g1_9 g0_9
+ sec3_9 sec2_9 sec1_9 sec0_9 cc3_9 cc2_9 cc1_9 cc0_9 cpn3_9 cpn2_9 cpn1_9 cpn0_9 vdd 0 pga_tb
* code 10
xw10 g10_10 g9_10 g8_10 g7_10 g6_10 g5_10 g4_10 g3_10 g2_10 g1_10 g0_10 sec3_10 sec2_10 sec1_10 sec0_10
+ cc3_10 cc2_10 cc1_10 cc0_10 cpn3_10 cpn2_10 cpn1_10 cpn0_10 vdd 0 pga_words_g10_bw15
xdut10 sp sn outp10 outn10 en dc_rst dc_wide g10_10 g9_10 g8_10 g7_10 g6_10 g5_10 g4_10 g3_10 g2_10 g1_10 g0_10
+ sec3_10 sec2_10 sec1_10 sec0_10 cc3_10 cc2_10 cc1_10 cc0_10 cpn3_10 cpn2_10 cpn1_10 cpn0_10 vdd 0 pga_tb
.control
set num_threads=1
op
ac lin 1 200k 200k
wrdata gain.txt mag(v(outp0)-v(outn0)) mag(v(outp1)-v(outn1)) mag(v(outp2)-v(outn2)) mag(v(outp3)-v(outn3)) mag(v(outp4)-v(outn4)) mag(v(outp5)-v(outn5)) mag(v(outp6)-v(outn6)) mag(v(outp7)-v(outn7)) mag(v(outp8)-v(outn8)) mag(v(outp9)-v(outn9)) mag(v(outp10)-v(outn10))
.endc
.end
