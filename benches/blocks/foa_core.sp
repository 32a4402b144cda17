pga_foa alone, open loop: dc gain and unity-gain frequency into the 0 dB load (3.2k + 1p per output), every section on, cc 1110
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
* pga_bias's current into ib
iib vdd ib 10u
ven en 0 {vdd}
vsec3 sec3 0 {vdd}
vsec2 sec2 0 {vdd}
vsec1 sec1 0 {vdd}
vsec0 sec0 0 {vdd}
vcc3 cc3 0 {vdd}
vcc2 cc2 0 {vdd}
vcc1 cc1 0 {vdd}
vcc0 cc0 0 0
vcpn3 cpn3 0 0
vcpn2 cpn2 0 0
vcpn1 cpn1 0 0
vcpn0 cpn0 0 0

* the loop is closed for dc only (1e6 s low pass), so the operating point is the stage's; X at vcm
ef f1 0 outp outn 1
rlp f1 f 1e6
clp f 0 1
ep ip vcm f 0 0.5
en in vcm f 0 -0.5
vip xsp ip dc 0 ac 0.5
vin xsn in dc 0 ac 0.5 180

* feedback string at 0 dB (3.2k) and the next stage's load
xrp outp vcm vss rppd w=1e-6 l=12.11e-6 b=0 m=1
xrn outn vcm vss rppd w=1e-6 l=12.11e-6 b=0 m=1
cop outp 0 1p
con outn 0 1p

xdut xsp xsn outp outn vcm vcm sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vcm ib en vdd vss pga_foa

.control
set num_threads=1
ac dec 40 100 3e9
let h = (v(outn) - v(outp)) / (v(xsp) - v(xsn))
let hdb = db(h)
let hph = 180 / pi * cph(h)
meas ac a0 find hdb at=1e3
meas ac gbw when hdb=0
meas ac phu find hph when hdb=0
let pm = 180 + phu
let gbw_mhz = gbw / 1e6
echo "a0_db = $&a0"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm"
.endc
.end
