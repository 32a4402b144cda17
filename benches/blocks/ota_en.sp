ota_en: the OTA's supply current with en = 0 and ib off
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
vatt att 0 0
* pga_bias stand-ins with en = 0: ib off, vcm pulled to vss
iib 0 ib 0
vvcm vcm 0 0
ven en 0 0
* inputs stay at vdd/2 from the previous stage
vip inp 0 {vdd/2}
vin inn 0 {vdd/2}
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
let idd_off = -i(vdd)
print idd_off
.endc
.end
