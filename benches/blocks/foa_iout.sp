pga_foa second-stage current per unit and side (sec = 0001), and per section at full setting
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
alter vsec3 dc=0
alter vsec2 dc=0
alter vsec1 dc=0
alter vsec0 dc=1.2
alter vcc3 dc=0
alter vcc2 dc=0
alter vcc1 dc=0
alter vcc0 dc=1.2
op
let iu = @n.xdut.xm30p.nsg13_lv_nmos[ids] * 1e6
echo "iout_ua_unit_sec0001 = $&iu"
alter vsec3 dc=1.2
alter vsec2 dc=1.2
alter vsec1 dc=1.2
alter vsec0 dc=1.2
alter vcc3 dc=1.2
alter vcc2 dc=1.2
alter vcc1 dc=1.2
alter vcc0 dc=0
op
let i0 = @n.xdut.xm30p.nsg13_lv_nmos[ids] * 1e6
let i3 = @n.xdut.xm33p.nsg13_lv_nmos[ids] * 1e6 / 8
echo "iout_ua_unit_sec0_full = $&i0"
echo "iout_ua_unit_sec3_full = $&i3"
.endc
.end
