ac_min: bandwidth at 20 dB with the unit section alone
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
xw att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0
+ vdd 0 pga_words_g10_bw1
xdut sp sn outp outn en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_tb
.control
set num_threads=1
op
ac dec 40 20k 200meg
let vout = v(outp) - v(outn)
wrdata ac_min.txt mag(vout)
.endc
.end
