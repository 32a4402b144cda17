ota_idd: the OTA's supply current with the 20 dB string load, inputs at vcm
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
vatt att 0 0
* pga_bias stand-ins: 10 uA into ib, vcm
iib 0 ib 10u
vvcm vcm 0 {vcm}
ven en 0 {vdd}
* inputs at vcm through 100 ohm each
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
x1 inp inn pp pn fp fn att vcm ib en vdd vss pga_ota
.control
set num_threads=1
op
let idd = -i(vdd)
print idd
.endc
.end
