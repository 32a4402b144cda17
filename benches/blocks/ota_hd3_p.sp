ota_hd3_p: the OTA at 20 dB with P swinging, hd3 of the differential current into 12.3k stand-ins for Ra, 1 MHz
.param vcm={vdd/2}
* amp: peak per side (0.02 spec, 0.03 margin)
.param amp=0.02
vdd vdd 0 {vdd}
vss vss 0 0
vatt att 0 0
* pga_bias stand-ins: 10 uA into ib, vcm
iib 0 ib 10u
vvcm vcm 0 {vcm}
ven en 0 {vdd}
vip ip0 0 sin({vcm} {amp} 1meg)
vin in0 0 sin({vcm} {-amp} 1meg)
rip ip0 inp 100
rin in0 inn 100
* stand-in for ra + entry switch at 20 dB: 12.3k rppd to x (a source at vcm), 1.1 pF per side
xl1 pp l1 vss rppd w=1e-6 l=47.03e-6 b=0 m=1
xl2 pn l2 vss rppd w=1e-6 l=47.03e-6 b=0 m=1
vxp l1 vcm 0
vxn l2 vcm 0
cl1 pp vss 1.1p
cl2 pn vss 1.1p
x1 inp inn pp pn fp fn att vcm ib en vdd vss pga_ota
.control
set num_threads=1
tran 1n 6u 0 1n
let id = i(vxp) - i(vxn)
let w = 2 * pi * 1meg
let s1 = id * sin(w * time)
let c1 = id * cos(w * time)
let s3 = id * sin(3 * w * time)
let c3 = id * cos(3 * w * time)
meas tran a1 integ s1 from = 5u to = 6u
meas tran b1 integ c1 from = 5u to = 6u
meas tran a3 integ s3 from = 5u to = 6u
meas tran b3 integ c3 from = 5u to = 6u
let ipk = 2 * sqrt(a1^2 + b1^2) / 1u
let hd3 = 10 * log10((a3^2 + b3^2) / (a1^2 + b1^2))
meas tran vp_max max v(pp) from = 5u to = 6u
meas tran vp_min min v(pp) from = 5u to = 6u
print ipk hd3
.endc
.end
