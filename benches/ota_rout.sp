ota_rout: output resistance of the boost OTA at P, per side, at 1 kHz
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
* the bias block's share: 10 uA into ib
iib 0 ib 10u
ven en 0 {vdd}
* inputs at vdd/2 through 100 ohm
vin in 0 {vdd/2}
rip in inp 100
rin in inn 100
* bias-point path to vcm through the 20 dB network; 1 MH opens it at 1 kHz
ll1 pp l1 1meg
ll2 pn l2 1meg
xl1 l1 vcm 0 rppd w=1e-6 l=121.4e-6 b=0 m=1
xl2 l2 vcm 0 rppd w=1e-6 l=121.4e-6 b=0 m=1
ipp 0 pp dc 0 ac 1
ipn 0 pn dc 0 ac -1
* fp, fn: the folding nodes, where the offset loop injects; att low: no attenuation
x1 inp inn pp pn fp fn 0 vcm ib en vdd 0 pga_ota
.control
set num_threads=1
op
ac lin 1 1k 1k
let r_p_mohm = real(1/real(1/v(pp)))/1e6
print r_p_mohm
.endc
.end
