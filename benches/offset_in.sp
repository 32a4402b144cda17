offset_in: output offset with +20 mV and with -20 mV of input offset, 20 dB, narrow loop, from the operating point
.include ../stage/pga_stage.spice
.include pga_fixture.spice
.include ctrl_words.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vspp spp cm 10m
vsnp snp cm -10m
vspn spn cm -10m
vsnn snn cm 10m
ven en_s 0 {vdd}
ren en_s en 1k
rrst dc_rst 0 1k
rwide dc_wide 0 1k
xw att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0
+ vdd 0 pga_words_g10_bw15
xdutp spp snp outpp outnp en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_tb
xdutn spn snn outpn outnn en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_tb
.control
set num_threads=1
op
let vos_pos_mv = (v(outpp) - v(outnp))*1000
let vos_neg_mv = (v(outpn) - v(outnn))*1000
echo "operating point converged"
print vos_pos_mv vos_neg_mv
.endc
.end
