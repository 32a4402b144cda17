cm_sections: output common mode of the stage with each single FOA section on, 20 dB
.include ../stage/pga_stage.spice
.include pga_fixture.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ven en_s 0 {vdd}
ren en_s en 1k
rrst dc_rst 0 1k
rwide dc_wide 0 1k

* control lines through 1 kOhm: code 10, one section, the smallest Miller capacitance, cpn 8
.subckt single_section g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd vss s3=0 s2=0 s1=0 s0=0
rg10 g10 vdd 1k
rg9 g9 vss 1k
rg8 g8 vss 1k
rg7 g7 vss 1k
rg6 g6 vss 1k
rg5 g5 vss 1k
rg4 g4 vss 1k
rg3 g3 vss 1k
rg2 g2 vss 1k
rg1 g1 vss 1k
rg0 g0 vss 1k
vsec3 sec3_s vss {vdd*s3}
rsec3 sec3_s sec3 1k
vsec2 sec2_s vss {vdd*s2}
rsec2 sec2_s sec2 1k
vsec1 sec1_s vss {vdd*s1}
rsec1 sec1_s sec1 1k
vsec0 sec0_s vss {vdd*s0}
rsec0 sec0_s sec0 1k
rcc3 cc3 vss 1k
rcc2 cc2 vss 1k
rcc1 cc1 vss 1k
rcc0 cc0 vdd 1k
rcpn3 cpn3 vdd 1k
rcpn2 cpn2 vss 1k
rcpn1 cpn1 vss 1k
rcpn0 cpn0 vss 1k
.ends single_section

xw0 g10_0 g9_0 g8_0 g7_0 g6_0 g5_0 g4_0 g3_0 g2_0 g1_0 g0_0 sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 single_section s0=1 s1=0 s2=0 s3=0
xdut0 cm cm outp0 outn0 en dc_rst dc_wide g10_0 g9_0 g8_0 g7_0 g6_0 g5_0 g4_0 g3_0 g2_0 g1_0 g0_0 sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_tb
xw1 g10_1 g9_1 g8_1 g7_1 g6_1 g5_1 g4_1 g3_1 g2_1 g1_1 g0_1 sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 single_section s0=0 s1=1 s2=0 s3=0
xdut1 cm cm outp1 outn1 en dc_rst dc_wide g10_1 g9_1 g8_1 g7_1 g6_1 g5_1 g4_1 g3_1 g2_1 g1_1 g0_1 sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_tb
xw2 g10_2 g9_2 g8_2 g7_2 g6_2 g5_2 g4_2 g3_2 g2_2 g1_2 g0_2 sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 single_section s0=0 s1=0 s2=1 s3=0
xdut2 cm cm outp2 outn2 en dc_rst dc_wide g10_2 g9_2 g8_2 g7_2 g6_2 g5_2 g4_2 g3_2 g2_2 g1_2 g0_2 sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_tb
xw3 g10_3 g9_3 g8_3 g7_3 g6_3 g5_3 g4_3 g3_3 g2_3 g1_3 g0_3 sec3_3 sec2_3 sec1_3 sec0_3 cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 single_section s0=0 s1=0 s2=0 s3=1
xdut3 cm cm outp3 outn3 en dc_rst dc_wide g10_3 g9_3 g8_3 g7_3 g6_3 g5_3 g4_3 g3_3 g2_3 g1_3 g0_3 sec3_3 sec2_3 sec1_3 sec0_3 cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 pga_tb

.control
set num_threads=1
op
let cm0 = (v(outp0) + v(outn0))/2 - v(cm)
let cm1 = (v(outp1) + v(outn1))/2 - v(cm)
let cm2 = (v(outp2) + v(outn2))/2 - v(cm)
let cm3 = (v(outp3) + v(outn3))/2 - v(cm)
compose cms values $&cm0 $&cm1 $&cm2 $&cm3
let cm_err_mv = 1000*vecmax(abs(cms))
let cm_sec0_mv = 1000*cm0
let cm_sec3_mv = 1000*cm3
print cm_sec0_mv cm_sec3_mv cm_err_mv
.endc
.end
