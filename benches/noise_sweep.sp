noise_sweep: input-referred noise from 1 kHz to 100 MHz at codes 10, 5 and 0, full setting
.include ../stage/pga_stage.spice
.include pga_fixture.spice
.include ctrl_words.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ven en_s 0 {vdd}
ren en_s en 1k
vrst rst_s 0 0
rrst rst_s dc_rst 1k
vwide wide_s 0 0
rwide wide_s dc_wide 1k

* floating differential sources, common mode held through noiseless resistors
vin10 sp10 sn10 dc 0 ac 1
rcmp10 sp10 cm 1g noisy=0
rcmn10 sn10 cm 1g noisy=0
xw10 att_10 tap5_10 tap4_10 tap3_10 tap2_10 tap1_10 tap0_10 sec3_10 sec2_10 sec1_10 sec0_10
+ cc3_10 cc2_10 cc1_10 cc0_10 cpn3_10 cpn2_10 cpn1_10 cpn0_10 vdd 0 pga_words_g10_bw15
xdut10 sp10 sn10 outp10 outn10 en dc_rst dc_wide att_10 tap5_10 tap4_10 tap3_10 tap2_10 tap1_10 tap0_10
+ sec3_10 sec2_10 sec1_10 sec0_10 cc3_10 cc2_10 cc1_10 cc0_10 cpn3_10 cpn2_10 cpn1_10 cpn0_10 vdd 0 pga_tb

vin5 sp5 sn5 dc 0 ac 1
rcmp5 sp5 cm 1g noisy=0
rcmn5 sn5 cm 1g noisy=0
xw5 att_5 tap5_5 tap4_5 tap3_5 tap2_5 tap1_5 tap0_5 sec3_5 sec2_5 sec1_5 sec0_5
+ cc3_5 cc2_5 cc1_5 cc0_5 cpn3_5 cpn2_5 cpn1_5 cpn0_5 vdd 0 pga_words_g5_bw15
xdut5 sp5 sn5 outp5 outn5 en dc_rst dc_wide att_5 tap5_5 tap4_5 tap3_5 tap2_5 tap1_5 tap0_5
+ sec3_5 sec2_5 sec1_5 sec0_5 cc3_5 cc2_5 cc1_5 cc0_5 cpn3_5 cpn2_5 cpn1_5 cpn0_5 vdd 0 pga_tb

vin0 sp0 sn0 dc 0 ac 1
rcmp0 sp0 cm 1g noisy=0
rcmn0 sn0 cm 1g noisy=0
xw0 att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0
+ cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_words_g0_bw15
xdut0 sp0 sn0 outp0 outn0 en dc_rst dc_wide att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0
+ sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_tb

.control
set num_threads=1
op
* each noise run leaves its spectrum in noise1, noise3, noise5 and its integral in the plot after it
noise v(outp10,outn10) vin10 dec 10 1k 100meg
noise v(outp5,outn5) vin5 dec 10 1k 100meg
noise v(outp0,outn0) vin0 dec 10 1k 100meg
wrdata noise_sweep.txt noise1.inoise_spectrum noise1.onoise_spectrum noise3.inoise_spectrum noise3.onoise_spectrum noise5.inoise_spectrum noise5.onoise_spectrum
.endc
.end
