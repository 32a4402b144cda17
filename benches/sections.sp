sections: bandwidth and supply current against FOA section count at 20 dB, narrow loop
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

* one supply per stage, so that each stage's current (its bias input included) reads alone
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd4 vdd4 0 {vdd}
vdd8 vdd8 0 {vdd}
vdd15 vdd15 0 {vdd}

* bw 1
xw1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1
+ cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_words_g10_bw1
xdut1 sp sn outp1 outn1 en dc_rst dc_wide att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1
+ sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd1 0 pga_tb
* bw 2
xw2 att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2
+ cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_words_g10_bw2
xdut2 sp sn outp2 outn2 en dc_rst dc_wide att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2
+ sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd2 0 pga_tb
* bw 4
xw4 att_4 tap5_4 tap4_4 tap3_4 tap2_4 tap1_4 tap0_4 sec3_4 sec2_4 sec1_4 sec0_4
+ cc3_4 cc2_4 cc1_4 cc0_4 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd 0 pga_words_g10_bw4
xdut4 sp sn outp4 outn4 en dc_rst dc_wide att_4 tap5_4 tap4_4 tap3_4 tap2_4 tap1_4 tap0_4
+ sec3_4 sec2_4 sec1_4 sec0_4 cc3_4 cc2_4 cc1_4 cc0_4 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd4 0 pga_tb
* bw 8
xw8 att_8 tap5_8 tap4_8 tap3_8 tap2_8 tap1_8 tap0_8 sec3_8 sec2_8 sec1_8 sec0_8
+ cc3_8 cc2_8 cc1_8 cc0_8 cpn3_8 cpn2_8 cpn1_8 cpn0_8 vdd 0 pga_words_g10_bw8
xdut8 sp sn outp8 outn8 en dc_rst dc_wide att_8 tap5_8 tap4_8 tap3_8 tap2_8 tap1_8 tap0_8
+ sec3_8 sec2_8 sec1_8 sec0_8 cc3_8 cc2_8 cc1_8 cc0_8 cpn3_8 cpn2_8 cpn1_8 cpn0_8 vdd8 0 pga_tb
* bw 15
xw15 att_15 tap5_15 tap4_15 tap3_15 tap2_15 tap1_15 tap0_15 sec3_15 sec2_15 sec1_15 sec0_15
+ cc3_15 cc2_15 cc1_15 cc0_15 cpn3_15 cpn2_15 cpn1_15 cpn0_15 vdd 0 pga_words_g10_bw15
xdut15 sp sn outp15 outn15 en dc_rst dc_wide att_15 tap5_15 tap4_15 tap3_15 tap2_15 tap1_15 tap0_15
+ sec3_15 sec2_15 sec1_15 sec0_15 cc3_15 cc2_15 cc1_15 cc0_15 cpn3_15 cpn2_15 cpn1_15 cpn0_15 vdd15 0 pga_tb

.control
set num_threads=1
op
let idd_ma_1 = -i(vdd1)*1000
let idd_ma_2 = -i(vdd2)*1000
let idd_ma_4 = -i(vdd4)*1000
let idd_ma_8 = -i(vdd8)*1000
let idd_ma_15 = -i(vdd15)*1000
print idd_ma_1 idd_ma_2 idd_ma_4 idd_ma_8 idd_ma_15 > sections_idd.txt
ac dec 40 20k 200meg
wrdata sections.txt mag(v(outp1)-v(outn1)) mag(v(outp2)-v(outn2)) mag(v(outp4)-v(outn4)) mag(v(outp8)-v(outn8)) mag(v(outp15)-v(outn15))
.endc
.end
