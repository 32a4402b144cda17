hd3_units: third harmonic at 0.8 Vpp differential output, 1 MHz, 20 dB, with pga_ctrl's words for bw = 1 to 4
.include ../stage/pga_stage.spice
.include pga_fixture.spice
.include ctrl_words.spice
.param amp_1=0.02 amp_2=0.02 amp_3=0.02 amp_4=0.02
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ven en_s 0 {vdd}
vrst rst_s 0 0
vwide wide_s 0 0

* code 10, bw 1, narrow loop
vsp_1 sp_1 cm dc 0 ac 0.5 sin(0 {amp_1} 1meg)
vsn_1 sn_1 cm dc 0 ac -0.5 sin(0 {-amp_1} 1meg)
ren_1 en_s en_1 1k
rrst_1 rst_s dc_rst_1 1k
rwide_1 wide_s dc_wide_1 1k
xw_1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1
+ cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_words_g10_bw1
xdut_1 sp_1 sn_1 outp_1 outn_1 en_1 dc_rst_1 dc_wide_1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1
+ sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_tb

* code 10, bw 2, narrow loop
vsp_2 sp_2 cm dc 0 ac 0.5 sin(0 {amp_2} 1meg)
vsn_2 sn_2 cm dc 0 ac -0.5 sin(0 {-amp_2} 1meg)
ren_2 en_s en_2 1k
rrst_2 rst_s dc_rst_2 1k
rwide_2 wide_s dc_wide_2 1k
xw_2 att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2
+ cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_words_g10_bw2
xdut_2 sp_2 sn_2 outp_2 outn_2 en_2 dc_rst_2 dc_wide_2 att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2
+ sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_tb

* code 10, bw 3, narrow loop
vsp_3 sp_3 cm dc 0 ac 0.5 sin(0 {amp_3} 1meg)
vsn_3 sn_3 cm dc 0 ac -0.5 sin(0 {-amp_3} 1meg)
ren_3 en_s en_3 1k
rrst_3 rst_s dc_rst_3 1k
rwide_3 wide_s dc_wide_3 1k
xw_3 att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3 sec3_3 sec2_3 sec1_3 sec0_3
+ cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 pga_words_g10_bw3
xdut_3 sp_3 sn_3 outp_3 outn_3 en_3 dc_rst_3 dc_wide_3 att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3
+ sec3_3 sec2_3 sec1_3 sec0_3 cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 pga_tb

* code 10, bw 4, narrow loop
vsp_4 sp_4 cm dc 0 ac 0.5 sin(0 {amp_4} 1meg)
vsn_4 sn_4 cm dc 0 ac -0.5 sin(0 {-amp_4} 1meg)
ren_4 en_s en_4 1k
rrst_4 rst_s dc_rst_4 1k
rwide_4 wide_s dc_wide_4 1k
xw_4 att_4 tap5_4 tap4_4 tap3_4 tap2_4 tap1_4 tap0_4 sec3_4 sec2_4 sec1_4 sec0_4
+ cc3_4 cc2_4 cc1_4 cc0_4 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd 0 pga_words_g10_bw4
xdut_4 sp_4 sn_4 outp_4 outn_4 en_4 dc_rst_4 dc_wide_4 att_4 tap5_4 tap4_4 tap3_4 tap2_4 tap1_4 tap0_4
+ sec3_4 sec2_4 sec1_4 sec0_4 cc3_4 cc2_4 cc1_4 cc0_4 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd 0 pga_tb

.control
set num_threads=1
* the input for 0.8 Vpp differential out from the 1 MHz small-signal gain
ac lin 1 1meg 1meg
let a_1 = 0.2/mag(v(outp_1) - v(outn_1))
set amp_1 = "$&a_1"
let a_2 = 0.2/mag(v(outp_2) - v(outn_2))
set amp_2 = "$&a_2"
let a_3 = 0.2/mag(v(outp_3) - v(outn_3))
set amp_3 = "$&a_3"
let a_4 = 0.2/mag(v(outp_4) - v(outn_4))
set amp_4 = "$&a_4"
alter @vsp_1[sin] = [ 0 $amp_1 1meg ]
alter @vsn_1[sin] = [ 0 -$amp_1 1meg ]
alter @vsp_2[sin] = [ 0 $amp_2 1meg ]
alter @vsn_2[sin] = [ 0 -$amp_2 1meg ]
alter @vsp_3[sin] = [ 0 $amp_3 1meg ]
alter @vsn_3[sin] = [ 0 -$amp_3 1meg ]
alter @vsp_4[sin] = [ 0 $amp_4 1meg ]
alter @vsn_4[sin] = [ 0 -$amp_4 1meg ]
tran 4n 5.5u 2.4u 4n
* a stage more than 1% short is driven once more, harder by its shortfall
let again = 0
let vod_1 = v(outp_1) - v(outn_1)
meas tran vpp_1 pp vod_1 from=2.5u to=5.5u
if vpp_1 < 0.792
  let a_1 = $amp_1*0.8/vpp_1
  set amp_1 = "$&a_1"
  let again = 1
end
let vod_2 = v(outp_2) - v(outn_2)
meas tran vpp_2 pp vod_2 from=2.5u to=5.5u
if vpp_2 < 0.792
  let a_2 = $amp_2*0.8/vpp_2
  set amp_2 = "$&a_2"
  let again = 1
end
let vod_3 = v(outp_3) - v(outn_3)
meas tran vpp_3 pp vod_3 from=2.5u to=5.5u
if vpp_3 < 0.792
  let a_3 = $amp_3*0.8/vpp_3
  set amp_3 = "$&a_3"
  let again = 1
end
let vod_4 = v(outp_4) - v(outn_4)
meas tran vpp_4 pp vod_4 from=2.5u to=5.5u
if vpp_4 < 0.792
  let a_4 = $amp_4*0.8/vpp_4
  set amp_4 = "$&a_4"
  let again = 1
end
if again > 0
  alter @vsp_1[sin] = [ 0 $amp_1 1meg ]
  alter @vsn_1[sin] = [ 0 -$amp_1 1meg ]
  alter @vsp_2[sin] = [ 0 $amp_2 1meg ]
  alter @vsn_2[sin] = [ 0 -$amp_2 1meg ]
  alter @vsp_3[sin] = [ 0 $amp_3 1meg ]
  alter @vsn_3[sin] = [ 0 -$amp_3 1meg ]
  alter @vsp_4[sin] = [ 0 $amp_4 1meg ]
  alter @vsn_4[sin] = [ 0 -$amp_4 1meg ]
  tran 4n 5.5u 2.4u 4n
end
wrdata hd3_units.txt v(outp_1)-v(outn_1) v(outp_2)-v(outn_2) v(outp_3)-v(outn_3) v(outp_4)-v(outn_4)
.endc
.end
