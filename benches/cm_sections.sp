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
.subckt single_section att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd vss s3=0 s2=0 s1=0 s0=0
ratt att vss 1k
rtap5 tap5 vdd 1k
rtap4 tap4 vss 1k
rtap3 tap3 vss 1k
rtap2 tap2 vss 1k
rtap1 tap1 vss 1k
rtap0 tap0 vss 1k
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

xw0 att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 single_section s0=1 s1=0 s2=0 s3=0
xdut0 cm cm outp0 outn0 en dc_rst dc_wide att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_tb
xw1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 single_section s0=0 s1=1 s2=0 s3=0
xdut1 cm cm outp1 outn1 en dc_rst dc_wide att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_tb
xw2 att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 single_section s0=0 s1=0 s2=1 s3=0
xdut2 cm cm outp2 outn2 en dc_rst dc_wide att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_tb
xw3 att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3 sec3_3 sec2_3 sec1_3 sec0_3 cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 single_section s0=0 s1=0 s2=0 s3=1
xdut3 cm cm outp3 outn3 en dc_rst dc_wide att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3 sec3_3 sec2_3 sec1_3 sec0_3 cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 pga_tb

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
