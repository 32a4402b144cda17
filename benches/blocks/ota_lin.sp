ota_lin: the OTA's linear range, differential input where the incremental Gm has moved 1%, outputs at vcm
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
vatt att 0 0
* pga_bias stand-ins: 10 uA into ib, vcm
iib 0 ib 10u
vvcm vcm 0 {vcm}
ven en 0 {vdd}
vid id 0 0
eip ip0 0 vol='v(vcm) + v(id)/2'
ein in0 0 vol='v(vcm) - v(id)/2'
rip ip0 inp 100
rin in0 inn 100
vpp pp vcm 0
vpn pn vcm 0
x1 inp inn pp pn fp fn att vcm ib en vdd vss pga_ota
.control
set num_threads=1
dc vid -0.3 0.3 0.002
let gn = deriv(i(vpp) - i(vpn)) / deriv(i(vpp) - i(vpn))[150]
let dev = abs(gn - 1)
meas dc vin_lin when dev = 0.01 cross = last
.endc
.end
