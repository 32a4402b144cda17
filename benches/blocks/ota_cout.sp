ota_cout: the OTA's output capacitance at P per side, differential, 1 MHz
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
vatt att 0 0
* pga_bias stand-ins: 10 uA into ib, vcm
iib 0 ib 10u
vvcm vcm 0 {vcm}
ven en 0 {vdd}
vip inp 0 {vcm}
vin inn 0 {vcm}
* bench load for the bias point only: 1 MH stands for an open at ac
ll1 pp l0 1meg
ll2 pn l2 1meg
xl1 l0 l1 vss rppd w=1e-6 l=60.69e-6 b=0 m=1
xl2 l1 vcm vss rppd w=1e-6 l=60.69e-6 b=0 m=1
xl3 l2 l3 vss rppd w=1e-6 l=60.69e-6 b=0 m=1
xl4 l3 vcm vss rppd w=1e-6 l=60.69e-6 b=0 m=1
ipp 0 pp dc 0 ac 1
ipn 0 pn dc 0 ac -1
x1 inp inn pp pn fp fn att vcm ib en vdd vss pga_ota
.control
set num_threads=1
ac lin 1 1meg 1meg
let c_p = imag(1 / v(pp)) / (2 * pi * 1meg)
print c_p
.endc
.end
