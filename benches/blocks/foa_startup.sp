foa_startup: pga_foa's own start-up among running neighbours, outputs from ground, codes 0 and 10, bw 1 and 15; then a 1 MHz tone, integrator held
.include ../pga_fixture.spice
.include ../ctrl_words.spice

.include foa_nbr.spice

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
* neighbours on from the start; pga_foa off with its outputs held at ground in the operating point, en_foa rising in 5 ns
ren vdd en 1k
ven en_s 0 pwl(0 0 1n 0 6n {vdd})
rrst vdd dc_rst 1k
rwide dc_wide 0 1k
* 0.5 Vpp per side at 20 dB from 4 us
vsp sp cm sin(0 25m 1meg 4u)
vsn sn cm sin(0 -25m 1meg 4u)

* each case: the fixture's 100 ohm, 10 uA and 1 pF, its own word and its own supply for pga_foa
vf0 vf0 0 {vdd}
rsp0 sp inp0 100 noisy=0
rsn0 sn inn0 100 noisy=0
ibias0 vdd ibias0 10u
ren0 en_s enf0 1k
xw0 att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_words_g0_bw1
xs0 inp0 inn0 outp0 outn0 ibias0 en enf0 dc_rst dc_wide att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0
+ vdd vf0 0 foa_nbr
cloadp0 outp0 0 1p
cloadn0 outn0 0 1p
vf1 vf1 0 {vdd}
rsp1 sp inp1 100 noisy=0
rsn1 sn inn1 100 noisy=0
ibias1 vdd ibias1 10u
ren1 en_s enf1 1k
xw1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_words_g0_bw15
xs1 inp1 inn1 outp1 outn1 ibias1 en enf1 dc_rst dc_wide att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1
+ vdd vf1 0 foa_nbr
cloadp1 outp1 0 1p
cloadn1 outn1 0 1p
vf2 vf2 0 {vdd}
rsp2 sp inp2 100 noisy=0
rsn2 sn inn2 100 noisy=0
ibias2 vdd ibias2 10u
ren2 en_s enf2 1k
xw2 att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_words_g10_bw1
xs2 inp2 inn2 outp2 outn2 ibias2 en enf2 dc_rst dc_wide att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2
+ vdd vf2 0 foa_nbr
cloadp2 outp2 0 1p
cloadn2 outn2 0 1p
vf3 vf3 0 {vdd}
rsp3 sp inp3 100 noisy=0
rsn3 sn inn3 100 noisy=0
ibias3 vdd ibias3 10u
ren3 en_s enf3 1k
xw3 att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3 sec3_3 sec2_3 sec1_3 sec0_3 cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 pga_words_g10_bw15
xs3 inp3 inn3 outp3 outn3 ibias3 en enf3 dc_rst dc_wide att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3 sec3_3 sec2_3 sec1_3 sec0_3 cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3
+ vdd vf3 0 foa_nbr
cloadp3 outp3 0 1p
cloadn3 outn3 0 1p
.ic v(outp0)=0 v(outn0)=0 v(outp1)=0 v(outn1)=0 v(outp2)=0 v(outn2)=0 v(outp3)=0 v(outn3)=0

.control
set num_threads=1
save en_s cm outp0 outn0 vf0#branch xs0.xfoa.sd @n.xs0.xfoa.xmu4p.nsg13_lv_nmos[ids] @n.xs0.xfoa.xmu4n.nsg13_lv_nmos[ids] @n.xs0.xfoa.xmu1.nsg13_lv_nmos[ids] outp1 outn1 vf1#branch xs1.xfoa.sd @n.xs1.xfoa.xmu4p.nsg13_lv_nmos[ids] @n.xs1.xfoa.xmu4n.nsg13_lv_nmos[ids] @n.xs1.xfoa.xmu1.nsg13_lv_nmos[ids] outp2 outn2 vf2#branch xs2.xfoa.sd @n.xs2.xfoa.xmu4p.nsg13_lv_nmos[ids] @n.xs2.xfoa.xmu4n.nsg13_lv_nmos[ids] @n.xs2.xfoa.xmu1.nsg13_lv_nmos[ids] outp3 outn3 vf3#branch xs3.xfoa.sd @n.xs3.xfoa.xmu4p.nsg13_lv_nmos[ids] @n.xs3.xfoa.xmu4n.nsg13_lv_nmos[ids] @n.xs3.xfoa.xmu1.nsg13_lv_nmos[ids]
tran 2n 9u 0 2n
let idd0 = 0 - vf0#branch
let cm0 = (v(outp0) + v(outn0))/2 - v(cm)
let idd1 = 0 - vf1#branch
let cm1 = (v(outp1) + v(outn1))/2 - v(cm)
let idd2 = 0 - vf2#branch
let cm2 = (v(outp2) + v(outn2))/2 - v(cm)
let idd3 = 0 - vf3#branch
let cm3 = (v(outp3) + v(outn3))/2 - v(cm)
wrdata foa_startup.txt v(en_s) idd0 cm0 idd1 cm1 idd2 cm2 idd3 cm3
wrdata foa_tone.txt v(outp0)-v(outn0) v(outp1)-v(outn1) v(outp2)-v(outn2) v(outp3)-v(outn3)
meas tran sd_g0_bw1 max v(xs0.xfoa.sd) from=1.5u to=9u
meas tran ipd_g0_bw1 max @n.xs0.xfoa.xmu4p.nsg13_lv_nmos[ids] from=1.5u to=9u
meas tran ipdn_g0_bw1 max @n.xs0.xfoa.xmu4n.nsg13_lv_nmos[ids] from=1.5u to=9u
meas tran isense_g0_bw1 avg @n.xs0.xfoa.xmu1.nsg13_lv_nmos[ids] from=3u to=4u
let vod0 = v(outp0) - v(outn0)
meas tran vod_g0_bw1 pp vod0 from=5u to=9u
meas tran sd_g0_bw15 max v(xs1.xfoa.sd) from=1.5u to=9u
meas tran ipd_g0_bw15 max @n.xs1.xfoa.xmu4p.nsg13_lv_nmos[ids] from=1.5u to=9u
meas tran ipdn_g0_bw15 max @n.xs1.xfoa.xmu4n.nsg13_lv_nmos[ids] from=1.5u to=9u
meas tran isense_g0_bw15 avg @n.xs1.xfoa.xmu1.nsg13_lv_nmos[ids] from=3u to=4u
let vod1 = v(outp1) - v(outn1)
meas tran vod_g0_bw15 pp vod1 from=5u to=9u
meas tran sd_g10_bw1 max v(xs2.xfoa.sd) from=1.5u to=9u
meas tran ipd_g10_bw1 max @n.xs2.xfoa.xmu4p.nsg13_lv_nmos[ids] from=1.5u to=9u
meas tran ipdn_g10_bw1 max @n.xs2.xfoa.xmu4n.nsg13_lv_nmos[ids] from=1.5u to=9u
meas tran isense_g10_bw1 avg @n.xs2.xfoa.xmu1.nsg13_lv_nmos[ids] from=3u to=4u
let vod2 = v(outp2) - v(outn2)
meas tran vod_g10_bw1 pp vod2 from=5u to=9u
meas tran sd_g10_bw15 max v(xs3.xfoa.sd) from=1.5u to=9u
meas tran ipd_g10_bw15 max @n.xs3.xfoa.xmu4p.nsg13_lv_nmos[ids] from=1.5u to=9u
meas tran ipdn_g10_bw15 max @n.xs3.xfoa.xmu4n.nsg13_lv_nmos[ids] from=1.5u to=9u
meas tran isense_g10_bw15 avg @n.xs3.xfoa.xmu1.nsg13_lv_nmos[ids] from=3u to=4u
let vod3 = v(outp3) - v(outn3)
meas tran vod_g10_bw15 pp vod3 from=5u to=9u
.endc
.end
