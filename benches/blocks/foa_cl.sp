pga_foa closed loop: inverting amplifier per side, ra 11.7k, rb 20k, 1p load, all sections on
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

* driving source at vcm, opposite ac per side
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac 0.5 180
* ra = 11.7k, rb = 20k (rppd, w=1u)
xrap sp xsp vss rppd w=1e-6 l=45.0e-6 b=0 m=1
xran sn xsn vss rppd w=1e-6 l=45.0e-6 b=0 m=1
xrbp xsp outp vss rppd w=1e-6 l=77.11e-6 b=0 m=1
xrbn xsn outn vss rppd w=1e-6 l=77.11e-6 b=0 m=1
* next-stage load
cop outp 0 1p
con outn 0 1p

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
ac dec 40 1e3 1e9
let g = (v(outn) - v(outp)) / (v(sp) - v(sn))
let gdb = db(g)
meas ac g0 find gdb at=1e5
let g3 = g0 - 3
meas ac bw when gdb=g3
meas ac gpk max gdb
let g0lin = 10^(g0 / 20)
let peak = gpk - g0
echo "gain = $&g0lin"
echo "bw_hz = $&bw"
echo "peaking_db = $&peak"
.endc
.end
