pga_foa input capacitance cx per side at 20 MHz, all sections on, outputs ac-grounded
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
* outputs held at ac ground, so cb counts as a plain capacitor
cop outp 0 1
con outn 0 1
* copy of cb (same cap_cmim) to subtract it
vcb cbt 0 dc 0 ac 1
xcb cbt 0 cap_cmim w=5.39e-6 l=5.39e-6 m=1

xdut xsp xsn outp outn vcm vcm sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vcm ib en vdd vss pga_foa

.control
set num_threads=1
alter vsec3 dc=1.2
alter vsec2 dc=1.2
alter vsec1 dc=1.2
alter vsec0 dc=1.2
alter vcc3 dc=1.2
alter vcc2 dc=1.2
alter vcc1 dc=1.2
ac lin 1 20e6 20e6
let cin = -imag(i(vip)) / (2 * pi * 20e6 * 0.5) * 1e15
let cb = -imag(i(vcb)) / (2 * pi * 20e6) * 1e15
let cx = cin - cb
echo "cx_ff = $&cx"
echo "cb_ff = $&cb"
.endc
.end
