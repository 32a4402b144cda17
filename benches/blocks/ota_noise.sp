ota_noise: the OTA's input-referred noise at 1 MHz with the 20 dB string load, and its main contributors
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
vatt att 0 0
* pga_bias stand-ins: 10 uA into ib, vcm
iib 0 ib 10u
vvcm vcm 0 {vcm}
ven en 0 {vdd}
vip ip0 0 dc {vcm} ac 1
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
noise v(pp,pn) vip lin 1 1meg 1meg 1
setplot noise1
let g = onoise_spectrum / inoise_spectrum
let vn_in = inoise_spectrum
let vn_tops = sqrt(2 * (onoise_n.x1.xmps1.nsg13_lv_pmos^2 + onoise_n.x1.xmps1b.nsg13_lv_pmos^2)) / g
let vn_sinks = sqrt(2) * onoise_n.x1.xmns1.nsg13_lv_nmos / g
let vn_tails = sqrt(2) * onoise_n.x1.xmt1.nsg13_lv_nmos / g
let vn_rs = onoise_n.x1.xrs.nr1 / g
let vn_pair = sqrt(2) * onoise_n.x1.xm1.nsg13_lv_nmos / g
let vn_casc = sqrt(2 * (onoise_n.x1.xmnc1.nsg13_lv_nmos^2 + onoise_n.x1.xmpc1.nsg13_lv_pmos^2)) / g
print vn_in vn_tops vn_sinks vn_tails vn_rs vn_pair vn_casc
.endc
.end
