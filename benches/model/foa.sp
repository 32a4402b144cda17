model_foa: pga_foa in its place in the stage, 20 dB: its gain out over X (A0, wu, p2) at the full setting and at one unit, and the current into its X and P pins (FOA input, Cpn array) at the full setting
* model.py places a 0 V source between each of the FOA's X and P pins and the stage's nets (vfx_p, vfx_n,
* vfp_p, vfp_n in pga_stage), which read the current into the FOA there; the loop stays closed
.include ../../stage/pga_stage.spice
.include ../pga_fixture.spice
.include ../ctrl_words.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ven en_s 0 {vdd}
rrst dc_rst 0 1k
rwide dc_wide 0 1k
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5


* 0: the full setting, code 10 and bw 15, as pga_ctrl gives it; 1: one unit, code 10 and bw 1
xw0 att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_words_g10_bw15
xdut0 sp sn outp0 outn0 en_s dc_rst dc_wide att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_tb
xw1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_words_g10_bw1
xdut1 sp sn outp1 outn1 en_s dc_rst dc_wide att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_tb

.control
set num_threads=1
op
ac dec 40 1k 1g
let x0 = v(xdut0.xstage.xsp) - v(xdut0.xstage.xsn)
let a0 = (v(outn0) - v(outp0)) / x0
let ix0 = (i(v.xdut0.xstage.vfx_p) - i(v.xdut0.xstage.vfx_n)) / 2
let x1 = v(xdut1.xstage.xsp) - v(xdut1.xstage.xsn)
let a1 = (v(outn1) - v(outp1)) / x1
let yp0 = i(v.xdut0.xstage.vfp_p) / v(xdut0.xstage.pp)
let yx0 = ix0 / (x0 / 2)
wrdata model_foa.txt real(a0) imag(a0) real(a1) imag(a1) real(yx0) imag(yx0) real(yp0) imag(yp0)
.endc
.end
