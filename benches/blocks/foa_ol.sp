pga_foa open-loop gain and phase, 31.7k + 1p per output, chosen cc code per section setting
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/pga_foa.spice
.param vsup=1.2
.temp 27
.option method=gear rshunt=1e12

vdd vdd 0 {vsup}
vss vss 0 0
vcm vcm 0 {vsup/2}
* pga_bias current into ib
iib vdd ib 10u
ven en 0 {vsup}
vsec3 sec3 0 0
vsec2 sec2 0 0
vsec1 sec1 0 0
vsec0 sec0 0 0
vcc3 cc3 0 0
vcc2 cc2 0 0
vcc1 cc1 0 0
vcc0 cc0 0 0
vcpn3 cpn3 0 0
vcpn2 cpn2 0 0
vcpn1 cpn1 0 0
vcpn0 cpn0 0 0

* loop broken: dc-only differential feedback (1e6 s low pass), input cm at vcm
ef f1 0 outp outn 1
rlp f1 f 1e6
clp f 0 1
ep ip vcm f 0 0.5
en in vcm f 0 -0.5
vip xsp ip dc 0 ac 0.5
vin xsn in dc 0 ac 0.5 180

* feedback string at 20 dB (rb + ra = 31.7k) and next-stage load
xrp outp vcm vss rppd w=1e-6 l=122.4e-6 b=0 m=1
xrn outn vcm vss rppd w=1e-6 l=122.4e-6 b=0 m=1
cop outp 0 1p
con outn 0 1p

xdut xsp xsn outp outn vcm vcm sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vcm ib en vdd vss pga_foa

.control
set num_threads=1
* sec 0001, cc 0001
alter vsec3 dc=0
alter vsec2 dc=0
alter vsec1 dc=0
alter vsec0 dc=1.2
alter vcc3 dc=0
alter vcc2 dc=0
alter vcc1 dc=0
alter vcc0 dc=1.2
ac dec 40 100 3e9
let h = (v(outn) - v(outp)) / (v(xsp) - v(xsn))
let hdb = db(h)
let hph = 180 / pi * cph(h)
meas ac a0_s0001 find hdb at=1e3
meas ac gbw_s0001 when hdb=0
meas ac phu_s0001 find hph when hdb=0
meas ac p2_s0001 when hph=-135
let pm_s0001 = 180 + phu_s0001
echo "a0_db_s0001_cc0001 = $&a0_s0001"
echo "gbw_hz_s0001_cc0001 = $&gbw_s0001"
echo "pm_deg_s0001_cc0001 = $&pm_s0001"
echo "p2_hz_s0001_cc0001 = $&p2_s0001"
* sec 0010, cc 0001
alter vsec3 dc=0
alter vsec2 dc=0
alter vsec1 dc=1.2
alter vsec0 dc=0
alter vcc3 dc=0
alter vcc2 dc=0
alter vcc1 dc=0
alter vcc0 dc=1.2
ac dec 40 100 3e9
let h = (v(outn) - v(outp)) / (v(xsp) - v(xsn))
let hdb = db(h)
let hph = 180 / pi * cph(h)
meas ac a0_s0010 find hdb at=1e3
meas ac gbw_s0010 when hdb=0
meas ac phu_s0010 find hph when hdb=0
meas ac p2_s0010 when hph=-135
let pm_s0010 = 180 + phu_s0010
echo "a0_db_s0010_cc0001 = $&a0_s0010"
echo "gbw_hz_s0010_cc0001 = $&gbw_s0010"
echo "pm_deg_s0010_cc0001 = $&pm_s0010"
echo "p2_hz_s0010_cc0001 = $&p2_s0010"
* sec 0100, cc 0011
alter vsec3 dc=0
alter vsec2 dc=1.2
alter vsec1 dc=0
alter vsec0 dc=0
alter vcc3 dc=0
alter vcc2 dc=0
alter vcc1 dc=1.2
alter vcc0 dc=1.2
ac dec 40 100 3e9
let h = (v(outn) - v(outp)) / (v(xsp) - v(xsn))
let hdb = db(h)
let hph = 180 / pi * cph(h)
meas ac a0_s0100 find hdb at=1e3
meas ac gbw_s0100 when hdb=0
meas ac phu_s0100 find hph when hdb=0
meas ac p2_s0100 when hph=-135
let pm_s0100 = 180 + phu_s0100
echo "a0_db_s0100_cc0011 = $&a0_s0100"
echo "gbw_hz_s0100_cc0011 = $&gbw_s0100"
echo "pm_deg_s0100_cc0011 = $&pm_s0100"
echo "p2_hz_s0100_cc0011 = $&p2_s0100"
* sec 1000, cc 0111
alter vsec3 dc=1.2
alter vsec2 dc=0
alter vsec1 dc=0
alter vsec0 dc=0
alter vcc3 dc=0
alter vcc2 dc=1.2
alter vcc1 dc=1.2
alter vcc0 dc=1.2
ac dec 40 100 3e9
let h = (v(outn) - v(outp)) / (v(xsp) - v(xsn))
let hdb = db(h)
let hph = 180 / pi * cph(h)
meas ac a0_s1000 find hdb at=1e3
meas ac gbw_s1000 when hdb=0
meas ac phu_s1000 find hph when hdb=0
meas ac p2_s1000 when hph=-135
let pm_s1000 = 180 + phu_s1000
echo "a0_db_s1000_cc0111 = $&a0_s1000"
echo "gbw_hz_s1000_cc0111 = $&gbw_s1000"
echo "pm_deg_s1000_cc0111 = $&pm_s1000"
echo "p2_hz_s1000_cc0111 = $&p2_s1000"
* sec 1111, cc 1110
alter vsec3 dc=1.2
alter vsec2 dc=1.2
alter vsec1 dc=1.2
alter vsec0 dc=1.2
alter vcc3 dc=1.2
alter vcc2 dc=1.2
alter vcc1 dc=1.2
alter vcc0 dc=0
ac dec 40 100 3e9
let h = (v(outn) - v(outp)) / (v(xsp) - v(xsn))
let hdb = db(h)
let hph = 180 / pi * cph(h)
meas ac a0_s1111 find hdb at=1e3
meas ac gbw_s1111 when hdb=0
meas ac phu_s1111 find hph when hdb=0
meas ac p2_s1111 when hph=-135
let pm_s1111 = 180 + phu_s1111
echo "a0_db_s1111_cc1110 = $&a0_s1111"
echo "gbw_hz_s1111_cc1110 = $&gbw_s1111"
echo "pm_deg_s1111_cc1110 = $&pm_s1111"
echo "p2_hz_s1111_cc1110 = $&p2_s1111"
.endc
.end
