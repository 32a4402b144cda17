ota_hd3: the OTA at 0 dB, attenuator in, 0.8 Vpp differential at the source, 1 MHz: hd3 of the current into Ra, and the lowest tail drain
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
vatt att 0 {vdd}
iib 0 ib 10u
vvcm vcm 0 {vcm}
ven en 0 {vdd}
vip ip0 0 sin({vcm} 0.2 1meg)
vin in0 0 sin({vcm} -0.2 1meg)
rip ip0 inp 100
rin in0 inn 100

* stand-in for Ra of tap 1 and its entry switch, 5.4k to X (a source at vcm), 1.1 pF per side
xl1 pp l1 vss rppd w=1e-6 l=20.75e-6 b=0 m=1
xl2 pn l2 vss rppd w=1e-6 l=20.75e-6 b=0 m=1
vxp l1 vcm 0
vxn l2 vcm 0
cl1 pp vss 1.1p
cl2 pn vss 1.1p
x1 inp inn pp pn fp fn att vcm ib en vdd vss pga_ota

.control
set num_threads=1
tran 2n 6u 0 2n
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
let ipk_ua = 2 * sqrt(a1^2 + b1^2) / 1u * 1e6
let hd3_dbc = 10 * log10((a3^2 + b3^2) / (a1^2 + b1^2))
meas tran tail_min min v(x1.sa) from = 5u to = 6u
print ipk_ua hd3_dbc tail_min
.endc
.end
