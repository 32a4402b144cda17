pga_ota half-circuit gm at 100 kHz, outputs held at vcm
.include ../../cells/pga_ota.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2 vcm={vsup/2}
vdd vdd 0 {vsup}
vss vss 0 0
* pga_bias stand-ins: 10 uA into ib, vcm
iib 0 ib 10u
vvcm vcm 0 {vcm}
ven en 0 {vsup}
* differential ac input, 1 V peak to peak between inp and inn
vip ip0 0 dc {vcm} ac 0.5
vin in0 0 dc {vcm} ac -0.5
rip ip0 inp 100
rin in0 inn 100
* current into the ota at pp and pn read by sources at vcm
vpp pp vcm 0
vpn pn vcm 0
x1 inp inn pp pn vcm ib en vdd vss pga_ota
.control
set num_threads=1
ac lin 1 100k 100k
let gm = real(i(vpp)) / -0.5
print gm
.endc
.end
