noise: input-referred noise at 1 MHz, 20 dB, full setting
.include ../stage/pga_stage.spice
.include pga_fixture.spice
.include ctrl_words.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
* floating differential source, common mode held through noiseless resistors
vin sp sn dc 0 ac 1
rcmp sp cm 1g noisy=0
rcmn sn cm 1g noisy=0
ven en_s 0 {vdd}
ren en_s en 1k
vrst rst_s 0 0
rrst rst_s dc_rst 1k
vwide wide_s 0 0
rwide wide_s dc_wide 1k
xw att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0
+ vdd 0 pga_words_g10_bw15
xdut sp sn outp outn en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_tb

* a lone 5.6 kOhm rppd: its open-circuit noise must be 4kTR
ilone 0 rl dc 1u ac 1
xrlone rl 0 0 rppd w=1e-6 l=21.4e-6 b=0 m=1

.control
set num_threads=1
op
let rlone_ohm = v(rl)/1u
* one summary point: every device's contribution lands in the noise1 plot
noise v(outp,outn) vin lin 1 1meg 1meg 1
setplot noise1
let vn_nv = inoise_spectrum*1e9
let vout_nv = onoise_spectrum*1e9
print vn_nv vout_nv
print all > noise_parts.txt
noise v(rl) ilone lin 1 1meg 1meg
setplot noise2
let rppd_nv = onoise_spectrum*1e9
let rlone_ohm = op1.rlone_ohm
print rppd_nv rlone_ohm > noise_lone.txt
.endc
.end
