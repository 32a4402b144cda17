offset_range: output offset and integrator swing with an input offset from -50 to +50 mV, 20 dB, narrow loop
.include ../stage/pga_stage.spice
.include pga_fixture.spice
.include ctrl_words.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
* half the input offset on each side
vos osp cm 0
eosn osn cm osp cm -1
ven en_s 0 {vdd}
ren en_s en 1k
rrst dc_rst 0 1k
rwide dc_wide 0 1k
xw att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0
+ vdd 0 pga_words_g10_bw15
xdut osp osn outp outn en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_tb
.control
set num_threads=1
dc vos -25m 25m 2.5m
let vout = v(outp) - v(outn)
let yp = v(xdut.xstage.xdcoc.yp)
let yn = v(xdut.xstage.xdcoc.yn)
let residual_mv = 1000*vecmax(abs(vout))
let int_swing_mv = 1000*vecmax(abs(yp - yn))
let int_low_v = vecmin(yp)
let int_low_n_v = vecmin(yn)
let int_high_v = vecmax(yp)
let int_high_n_v = vecmax(yn)
print residual_mv int_swing_mv int_low_v int_low_n_v int_high_v int_high_n_v
.endc
.end
