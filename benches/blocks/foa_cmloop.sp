foa_cmloop: pga_foa common-mode loop gain in the stage, Tian probe at the cmfb gate; code 10 with each single section and full, code 5 with its least setting
.include ../../stage/pga_stage.spice
.include ../pga_fixture.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ven en_s 0 {vdd}
rrst dc_rst 0 1k
rwide dc_wide 0 1k

* control lines through 1 kOhm: tap k, sections s, cc c and cpn p as pga_ctrl's table gives them
.subckt cm_word att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd vss k=5 s=1 c=0 p=13
ratt att vss 1k
vt5 t5 vss {vdd*(1-min(abs(k-5),1))}
rtap5 t5 tap5 1k
vt4 t4 vss {vdd*(1-min(abs(k-4),1))}
rtap4 t4 tap4 1k
vt3 t3 vss {vdd*(1-min(abs(k-3),1))}
rtap3 t3 tap3 1k
vt2 t2 vss {vdd*(1-min(abs(k-2),1))}
rtap2 t2 tap2 1k
vt1 t1 vss {vdd*(1-min(abs(k-1),1))}
rtap1 t1 tap1 1k
vt0 t0 vss {vdd*(1-min(abs(k-0),1))}
rtap0 t0 tap0 1k
vs3 s3 vss {vdd*floor(s/8)}
vs2 s2 vss {vdd*(floor(s/4)-2*floor(s/8))}
vs1 s1 vss {vdd*(floor(s/2)-2*floor(s/4))}
vs0 s0 vss {vdd*(s-2*floor(s/2))}
rsec3 s3 sec3 1k
rsec2 s2 sec2 1k
rsec1 s1 sec1 1k
rsec0 s0 sec0 1k
vc3 c3 vss {vdd*floor(c/8)}
vc2 c2 vss {vdd*(floor(c/4)-2*floor(c/8))}
vc1 c1 vss {vdd*(floor(c/2)-2*floor(c/4))}
vc0 c0 vss {vdd*(c-2*floor(c/2))}
rcc3 c3 cc3 1k
rcc2 c2 cc2 1k
rcc1 c1 cc1 1k
rcc0 c0 cc0 1k
vp3 p3 vss {vdd*floor(p/8)}
vp2 p2 vss {vdd*(floor(p/4)-2*floor(p/8))}
vp1 p1 vss {vdd*(floor(p/2)-2*floor(p/4))}
vp0 p0 vss {vdd*(p-2*floor(p/2))}
rcpn3 p3 cpn3 1k
rcpn2 p2 cpn2 1k
rcpn1 p1 cpn1 1k
rcpn0 p0 cpn0 1k
.ends cm_word

* probe: vz across the 5k between the sense midpoint (driver side) and the cmfb gate (loop input),
* iz into the gate side; both zero at dc, so the operating point is the stage's own
xw0 att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 cm_word k=5 s=1 c=0 p=13
xdut0 cm cm outp0 outn0 en_s dc_rst dc_wide att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_tb
vz0 xdut0.xstage.xfoa.vocmg xdut0.xstage.xfoa.vocm dc 0 ac 1
iz0 0 xdut0.xstage.xfoa.vocmg dc 0 ac 0
xw1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 cm_word k=5 s=2 c=1 p=5
xdut1 cm cm outp1 outn1 en_s dc_rst dc_wide att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_tb
vz1 xdut1.xstage.xfoa.vocmg xdut1.xstage.xfoa.vocm dc 0 ac 1
iz1 0 xdut1.xstage.xfoa.vocmg dc 0 ac 0
xw2 att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 cm_word k=5 s=4 c=3 p=2
xdut2 cm cm outp2 outn2 en_s dc_rst dc_wide att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_tb
vz2 xdut2.xstage.xfoa.vocmg xdut2.xstage.xfoa.vocm dc 0 ac 1
iz2 0 xdut2.xstage.xfoa.vocmg dc 0 ac 0
xw3 att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3 sec3_3 sec2_3 sec1_3 sec0_3 cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 cm_word k=5 s=8 c=7 p=0
xdut3 cm cm outp3 outn3 en_s dc_rst dc_wide att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3 sec3_3 sec2_3 sec1_3 sec0_3 cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 pga_tb
vz3 xdut3.xstage.xfoa.vocmg xdut3.xstage.xfoa.vocm dc 0 ac 1
iz3 0 xdut3.xstage.xfoa.vocmg dc 0 ac 0
xw4 att_4 tap5_4 tap4_4 tap3_4 tap2_4 tap1_4 tap0_4 sec3_4 sec2_4 sec1_4 sec0_4 cc3_4 cc2_4 cc1_4 cc0_4 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd 0 cm_word k=5 s=15 c=14 p=0
xdut4 cm cm outp4 outn4 en_s dc_rst dc_wide att_4 tap5_4 tap4_4 tap3_4 tap2_4 tap1_4 tap0_4 sec3_4 sec2_4 sec1_4 sec0_4 cc3_4 cc2_4 cc1_4 cc0_4 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd 0 pga_tb
vz4 xdut4.xstage.xfoa.vocmg xdut4.xstage.xfoa.vocm dc 0 ac 1
iz4 0 xdut4.xstage.xfoa.vocmg dc 0 ac 0
xw5 att_5 tap5_5 tap4_5 tap3_5 tap2_5 tap1_5 tap0_5 sec3_5 sec2_5 sec1_5 sec0_5 cc3_5 cc2_5 cc1_5 cc0_5 cpn3_5 cpn2_5 cpn1_5 cpn0_5 vdd 0 cm_word k=0 s=4 c=10 p=0
xdut5 cm cm outp5 outn5 en_s dc_rst dc_wide att_5 tap5_5 tap4_5 tap3_5 tap2_5 tap1_5 tap0_5 sec3_5 sec2_5 sec1_5 sec0_5 cc3_5 cc2_5 cc1_5 cc0_5 cpn3_5 cpn2_5 cpn1_5 cpn0_5 vdd 0 pga_tb
vz5 xdut5.xstage.xfoa.vocmg xdut5.xstage.xfoa.vocm dc 0 ac 1
iz5 0 xdut5.xstage.xfoa.vocmg dc 0 ac 0

.control
set num_threads=1
op
let dcm_mv = 1000*((v(outp0)+v(outn0))/2 - v(cm))
echo "dcm_mv_k5_s0001 = $&dcm_mv"
ac dec 20 1k 1g
let tv0 = -v(xdut0.xstage.xfoa.vocm)/v(xdut0.xstage.xfoa.vocmg)
let tv1 = -v(xdut1.xstage.xfoa.vocm)/v(xdut1.xstage.xfoa.vocmg)
let tv2 = -v(xdut2.xstage.xfoa.vocm)/v(xdut2.xstage.xfoa.vocmg)
let tv3 = -v(xdut3.xstage.xfoa.vocm)/v(xdut3.xstage.xfoa.vocmg)
let tv4 = -v(xdut4.xstage.xfoa.vocm)/v(xdut4.xstage.xfoa.vocmg)
let tv5 = -v(xdut5.xstage.xfoa.vocm)/v(xdut5.xstage.xfoa.vocmg)
alter vz0 acmag=0
alter iz0 acmag=1
alter vz1 acmag=0
alter iz1 acmag=1
alter vz2 acmag=0
alter iz2 acmag=1
alter vz3 acmag=0
alter iz3 acmag=1
alter vz4 acmag=0
alter iz4 acmag=1
alter vz5 acmag=0
alter iz5 acmag=1
ac dec 20 1k 1g
let ti = i(vz0)/(1 - i(vz0))
let t = (ac1.tv0*ti - 1)/(ac1.tv0 + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tvdb = db(ac1.tv0)
meas ac a0_k5_s0001 find tdb at=1k
meas ac a0v_k5_s0001 find tvdb at=1k
meas ac ugf_k5_s0001 when tdb=0
meas ac ph_k5_s0001 find tph when tdb=0
let pm_k5_s0001 = 180 + ph_k5_s0001
let ugf_mhz_k5_s0001 = ugf_k5_s0001/1e6
echo "cm_a0_db_k5_s0001 = $&a0_k5_s0001"
echo "cm_a0_vinj_db_k5_s0001 = $&a0v_k5_s0001"
echo "cm_ugf_mhz_k5_s0001 = $&ugf_mhz_k5_s0001"
echo "cm_pm_deg_k5_s0001 = $&pm_k5_s0001"
let ti = i(vz1)/(1 - i(vz1))
let t = (ac1.tv1*ti - 1)/(ac1.tv1 + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tvdb = db(ac1.tv1)
meas ac a0_k5_s0010 find tdb at=1k
meas ac a0v_k5_s0010 find tvdb at=1k
meas ac ugf_k5_s0010 when tdb=0
meas ac ph_k5_s0010 find tph when tdb=0
let pm_k5_s0010 = 180 + ph_k5_s0010
let ugf_mhz_k5_s0010 = ugf_k5_s0010/1e6
echo "cm_a0_db_k5_s0010 = $&a0_k5_s0010"
echo "cm_a0_vinj_db_k5_s0010 = $&a0v_k5_s0010"
echo "cm_ugf_mhz_k5_s0010 = $&ugf_mhz_k5_s0010"
echo "cm_pm_deg_k5_s0010 = $&pm_k5_s0010"
let ti = i(vz2)/(1 - i(vz2))
let t = (ac1.tv2*ti - 1)/(ac1.tv2 + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tvdb = db(ac1.tv2)
meas ac a0_k5_s0100 find tdb at=1k
meas ac a0v_k5_s0100 find tvdb at=1k
meas ac ugf_k5_s0100 when tdb=0
meas ac ph_k5_s0100 find tph when tdb=0
let pm_k5_s0100 = 180 + ph_k5_s0100
let ugf_mhz_k5_s0100 = ugf_k5_s0100/1e6
echo "cm_a0_db_k5_s0100 = $&a0_k5_s0100"
echo "cm_a0_vinj_db_k5_s0100 = $&a0v_k5_s0100"
echo "cm_ugf_mhz_k5_s0100 = $&ugf_mhz_k5_s0100"
echo "cm_pm_deg_k5_s0100 = $&pm_k5_s0100"
let ti = i(vz3)/(1 - i(vz3))
let t = (ac1.tv3*ti - 1)/(ac1.tv3 + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tvdb = db(ac1.tv3)
meas ac a0_k5_s1000 find tdb at=1k
meas ac a0v_k5_s1000 find tvdb at=1k
meas ac ugf_k5_s1000 when tdb=0
meas ac ph_k5_s1000 find tph when tdb=0
let pm_k5_s1000 = 180 + ph_k5_s1000
let ugf_mhz_k5_s1000 = ugf_k5_s1000/1e6
echo "cm_a0_db_k5_s1000 = $&a0_k5_s1000"
echo "cm_a0_vinj_db_k5_s1000 = $&a0v_k5_s1000"
echo "cm_ugf_mhz_k5_s1000 = $&ugf_mhz_k5_s1000"
echo "cm_pm_deg_k5_s1000 = $&pm_k5_s1000"
let ti = i(vz4)/(1 - i(vz4))
let t = (ac1.tv4*ti - 1)/(ac1.tv4 + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tvdb = db(ac1.tv4)
meas ac a0_k5_s1111 find tdb at=1k
meas ac a0v_k5_s1111 find tvdb at=1k
meas ac ugf_k5_s1111 when tdb=0
meas ac ph_k5_s1111 find tph when tdb=0
let pm_k5_s1111 = 180 + ph_k5_s1111
let ugf_mhz_k5_s1111 = ugf_k5_s1111/1e6
echo "cm_a0_db_k5_s1111 = $&a0_k5_s1111"
echo "cm_a0_vinj_db_k5_s1111 = $&a0v_k5_s1111"
echo "cm_ugf_mhz_k5_s1111 = $&ugf_mhz_k5_s1111"
echo "cm_pm_deg_k5_s1111 = $&pm_k5_s1111"
let ti = i(vz5)/(1 - i(vz5))
let t = (ac1.tv5*ti - 1)/(ac1.tv5 + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tvdb = db(ac1.tv5)
meas ac a0_k0_s0100 find tdb at=1k
meas ac a0v_k0_s0100 find tvdb at=1k
meas ac ugf_k0_s0100 when tdb=0
meas ac ph_k0_s0100 find tph when tdb=0
let pm_k0_s0100 = 180 + ph_k0_s0100
let ugf_mhz_k0_s0100 = ugf_k0_s0100/1e6
echo "cm_a0_db_k0_s0100 = $&a0_k0_s0100"
echo "cm_a0_vinj_db_k0_s0100 = $&a0v_k0_s0100"
echo "cm_ugf_mhz_k0_s0100 = $&ugf_mhz_k0_s0100"
echo "cm_pm_deg_k0_s0100 = $&pm_k0_s0100"
compose pms values $&pm_k5_s0001 $&pm_k5_s0010 $&pm_k5_s0100 $&pm_k5_s1000 $&pm_k5_s1111 $&pm_k0_s0100
let cm_pm_min_deg = vecmin(pms)
echo "cm_pm_min_deg = $&cm_pm_min_deg"
.endc
.end
