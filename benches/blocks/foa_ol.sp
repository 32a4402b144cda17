foa_ol: pga_foa open-loop gain in the stage, out over x with the loop closed, code 10 with each single section and full
.include ../../stage/pga_stage.spice
.include ../pga_fixture.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ven en_s 0 {vdd}
rrst dc_rst 0 1k
rwide dc_wide 0 1k
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5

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

* the output hangs on x alone, so out/x is the gain with the real load at the real operating point
xw0 att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 cm_word k=5 s=1 c=0 p=13
xdut0 sp sn outp0 outn0 en_s dc_rst dc_wide att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_tb
xw1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 cm_word k=5 s=2 c=1 p=5
xdut1 sp sn outp1 outn1 en_s dc_rst dc_wide att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_tb
xw2 att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 cm_word k=5 s=4 c=3 p=2
xdut2 sp sn outp2 outn2 en_s dc_rst dc_wide att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_tb
xw3 att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3 sec3_3 sec2_3 sec1_3 sec0_3 cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 cm_word k=5 s=8 c=7 p=0
xdut3 sp sn outp3 outn3 en_s dc_rst dc_wide att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3 sec3_3 sec2_3 sec1_3 sec0_3 cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 pga_tb
xw4 att_4 tap5_4 tap4_4 tap3_4 tap2_4 tap1_4 tap0_4 sec3_4 sec2_4 sec1_4 sec0_4 cc3_4 cc2_4 cc1_4 cc0_4 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd 0 cm_word k=5 s=15 c=14 p=0
xdut4 sp sn outp4 outn4 en_s dc_rst dc_wide att_4 tap5_4 tap4_4 tap3_4 tap2_4 tap1_4 tap0_4 sec3_4 sec2_4 sec1_4 sec0_4 cc3_4 cc2_4 cc1_4 cc0_4 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd 0 pga_tb

.control
set num_threads=1
op
* the drawn core runs extracted, with its devices renumbered: no probe of a device inside pga_foa here
ac dec 20 100 2g
let h = (v(outn0) - v(outp0))/(v(xdut0.xstage.xsp) - v(xdut0.xstage.xsn))
let hdb = db(h)
let hph = 180/pi*cph(h)
meas ac a0_s0001 find hdb at=100
meas ac gbw_s0001 when hdb=0
meas ac phu_s0001 find hph when hdb=0
meas ac p2_s0001 when hph=-135
let pm_s0001 = 180 + phu_s0001
let gbw_mhz_s0001 = gbw_s0001/1e6
let p2_mhz_s0001 = p2_s0001/1e6
echo "a0_db_s0001 = $&a0_s0001"
echo "gbw_mhz_s0001 = $&gbw_mhz_s0001"
echo "p2_mhz_s0001 = $&p2_mhz_s0001"
echo "pm_deg_s0001 = $&pm_s0001"
let h = (v(outn1) - v(outp1))/(v(xdut1.xstage.xsp) - v(xdut1.xstage.xsn))
let hdb = db(h)
let hph = 180/pi*cph(h)
meas ac a0_s0010 find hdb at=100
meas ac gbw_s0010 when hdb=0
meas ac phu_s0010 find hph when hdb=0
meas ac p2_s0010 when hph=-135
let pm_s0010 = 180 + phu_s0010
let gbw_mhz_s0010 = gbw_s0010/1e6
let p2_mhz_s0010 = p2_s0010/1e6
echo "a0_db_s0010 = $&a0_s0010"
echo "gbw_mhz_s0010 = $&gbw_mhz_s0010"
echo "p2_mhz_s0010 = $&p2_mhz_s0010"
echo "pm_deg_s0010 = $&pm_s0010"
let h = (v(outn2) - v(outp2))/(v(xdut2.xstage.xsp) - v(xdut2.xstage.xsn))
let hdb = db(h)
let hph = 180/pi*cph(h)
meas ac a0_s0100 find hdb at=100
meas ac gbw_s0100 when hdb=0
meas ac phu_s0100 find hph when hdb=0
meas ac p2_s0100 when hph=-135
let pm_s0100 = 180 + phu_s0100
let gbw_mhz_s0100 = gbw_s0100/1e6
let p2_mhz_s0100 = p2_s0100/1e6
echo "a0_db_s0100 = $&a0_s0100"
echo "gbw_mhz_s0100 = $&gbw_mhz_s0100"
echo "p2_mhz_s0100 = $&p2_mhz_s0100"
echo "pm_deg_s0100 = $&pm_s0100"
let h = (v(outn3) - v(outp3))/(v(xdut3.xstage.xsp) - v(xdut3.xstage.xsn))
let hdb = db(h)
let hph = 180/pi*cph(h)
meas ac a0_s1000 find hdb at=100
meas ac gbw_s1000 when hdb=0
meas ac phu_s1000 find hph when hdb=0
meas ac p2_s1000 when hph=-135
let pm_s1000 = 180 + phu_s1000
let gbw_mhz_s1000 = gbw_s1000/1e6
let p2_mhz_s1000 = p2_s1000/1e6
echo "a0_db_s1000 = $&a0_s1000"
echo "gbw_mhz_s1000 = $&gbw_mhz_s1000"
echo "p2_mhz_s1000 = $&p2_mhz_s1000"
echo "pm_deg_s1000 = $&pm_s1000"
let h = (v(outn4) - v(outp4))/(v(xdut4.xstage.xsp) - v(xdut4.xstage.xsn))
let hdb = db(h)
let hph = 180/pi*cph(h)
meas ac a0_s1111 find hdb at=100
meas ac gbw_s1111 when hdb=0
meas ac phu_s1111 find hph when hdb=0
meas ac p2_s1111 when hph=-135
let pm_s1111 = 180 + phu_s1111
let gbw_mhz_s1111 = gbw_s1111/1e6
let p2_mhz_s1111 = p2_s1111/1e6
echo "a0_db_s1111 = $&a0_s1111"
echo "gbw_mhz_s1111 = $&gbw_mhz_s1111"
echo "p2_mhz_s1111 = $&p2_mhz_s1111"
echo "pm_deg_s1111 = $&pm_s1111"
.endc
.end
