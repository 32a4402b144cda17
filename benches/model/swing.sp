model_swing: the stage's differential output against a differential dc input, 20 dB, full setting, offset loop held in reset: the swing the output reaches
.include ../../stage/pga_stage.spice
.include ../pga_fixture.spice
.include ../ctrl_words.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vd d 0 0
* the input's halves from the one swept source: sp = cm + d/2, sn = cm - d/2 (bench sources, no part of the IP)
esp sp cm d 0 0.5
esn sn cm d 0 -0.5
ven en_s 0 {vdd}
ren en_s en 1k
vrst rst_s 0 {vdd}
rrst rst_s dc_rst 1k
vwide wide_s 0 0
rwide wide_s dc_wide 1k
xw att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0
+ vdd 0 pga_words_g10_bw15
xdut sp sn outp outn en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_tb
.control
set num_threads=1
dc vd -0.4 0.4 0.01
let vod = v(outp) - v(outn)
wrdata model_swing.txt vod
.endc
.end
