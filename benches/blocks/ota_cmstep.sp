ota_cmstep: the OTA's common-mode loop, overshoot for a 10 uA step into pp and pn, 20 dB string load
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
vatt att 0 0
* pga_bias stand-ins: 10 uA into ib, vcm
iib 0 ib 10u
vvcm vcm 0 {vcm}
ven en 0 {vdd}
vip ip0 0 {vcm}
vin in0 0 {vcm}
rip ip0 inp 100
rin in0 inn 100
* stand-in for the stage at 20 dB: 31.7k rppd string to vcm and 1.1 pF per side
xl1 pp l1 vss rppd w=1e-6 l=60.69e-6 b=0 m=1
xl2 l1 vcm vss rppd w=1e-6 l=60.69e-6 b=0 m=1
xl3 pn l3 vss rppd w=1e-6 l=60.69e-6 b=0 m=1
xl4 l3 vcm vss rppd w=1e-6 l=60.69e-6 b=0 m=1
cl1 pp vss 1.1p
cl2 pn vss 1.1p
icm1 0 pp pulse(0 10u 0.2u 1n 1n 1 2)
icm2 0 pn pulse(0 10u 0.2u 1n 1n 1 2)
x1 inp inn pp pn fp fn att vcm ib en vdd vss pga_ota
.control
set num_threads=1
tran 1n 1u
let vc = (v(pp) + v(pn))/2
meas tran v0 find vc at = 0.19u
meas tran vpk max vc from = 0.2u to = 0.6u
meas tran v1 find vc at = 0.99u
let overshoot = (vpk - v1) / (v1 - v0)
print overshoot
.endc
.end
