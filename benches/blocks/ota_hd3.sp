pga_ota at 0 dB: hd3 of v(pp)-v(pn) for 0.8 Vpp differential at 1 MHz, code-0 load, and the lowest tail drain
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
vip ip0 0 sin({vcm} 0.2 1meg)
vin in0 0 sin({vcm} -0.2 1meg)
rip ip0 inp 100
rin in0 inn 100
* stand-in for the stage at code 0: 3.17k rppd to vcm and 1.1 pF per side
xl1 pp vcm vss rppd w=1e-6 l=11.92e-6 b=0 m=1
xl2 pn vcm vss rppd w=1e-6 l=11.92e-6 b=0 m=1
cl1 pp vss 1.1p
cl2 pn vss 1.1p
x1 inp inn pp pn vcm ib en vdd vss pga_ota
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 2n 5u 0 2n
let od = v(pp) - v(pn)
let w = 2 * pi * 1meg
let s1 = od * sin(w * time)
let c1 = od * cos(w * time)
let s3 = od * sin(3 * w * time)
let c3 = od * cos(3 * w * time)
meas tran a1 integ s1 from = 4u to = 5u
meas tran b1 integ c1 from = 4u to = 5u
meas tran a3 integ s3 from = 4u to = 5u
meas tran b3 integ c3 from = 4u to = 5u
let hd3 = 10 * log10((a3^2 + b3^2) / (a1^2 + b1^2))
print hd3
meas tran tail_min min v(x1.sa) from = 3u to = 5u
.endc
.end
