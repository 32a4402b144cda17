startup: supply current and output common mode after enable, from power-down, codes 0 and 10, bw 1 and 15
.include ../stage/pga_stage.spice
.include pga_fixture.spice
.include ctrl_words.spice
vdd_w vdd_w 0 {vdd}
vcm cm 0 {vdd/2}

* en from the power-down operating point, a 5 ns edge at 0.2 us
ven en_s 0 pwl(0 0 0.2u 0 0.205u {vdd})
* +20 mV of input offset
vsp sp cm 10m
vsn sn cm -10m

* one stage per word, each on its own supply; integrators held in reset, as in pga_ctrl's power-up count
vdd0 vdd0 0 {vdd}
ren0 en_s en0 1k
rrst0 vdd_w rst0 1k
rwide0 wide0 0 1k
xw0 att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0
+ cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd_w 0 pga_words_g0_bw1
xdut0 sp sn outp0 outn0 en0 rst0 wide0 att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0
+ sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd0 0 pga_tb

vdd1 vdd1 0 {vdd}
ren1 en_s en1 1k
rrst1 vdd_w rst1 1k
rwide1 wide1 0 1k
xw1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1
+ cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd_w 0 pga_words_g0_bw15
xdut1 sp sn outp1 outn1 en1 rst1 wide1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1
+ sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd1 0 pga_tb

vdd2 vdd2 0 {vdd}
ren2 en_s en2 1k
rrst2 vdd_w rst2 1k
rwide2 wide2 0 1k
xw2 att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2
+ cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd_w 0 pga_words_g10_bw1
xdut2 sp sn outp2 outn2 en2 rst2 wide2 att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2
+ sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd2 0 pga_tb

vdd3 vdd3 0 {vdd}
ren3 en_s en3 1k
rrst3 vdd_w rst3 1k
rwide3 wide3 0 1k
xw3 att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3 sec3_3 sec2_3 sec1_3 sec0_3
+ cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd_w 0 pga_words_g10_bw15
xdut3 sp sn outp3 outn3 en3 rst3 wide3 att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3
+ sec3_3 sec2_3 sec1_3 sec0_3 cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd3 0 pga_tb

.control
set num_threads=1
save en_s cm outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 vdd0#branch vdd1#branch vdd2#branch vdd3#branch
tran 2n 8u 0 10n
let idd0 = 0 - vdd0#branch
let idd1 = 0 - vdd1#branch
let idd2 = 0 - vdd2#branch
let idd3 = 0 - vdd3#branch
let cm0 = (v(outp0) + v(outn0))/2 - v(cm)
let cm1 = (v(outp1) + v(outn1))/2 - v(cm)
let cm2 = (v(outp2) + v(outn2))/2 - v(cm)
let cm3 = (v(outp3) + v(outn3))/2 - v(cm)
wrdata startup.txt v(en_s) idd0 cm0 idd1 cm1 idd2 cm2 idd3 cm3
.endc
.end
