ota_sat: the OTA's bias point, smallest vds - vdss over the analog devices, inputs at vcm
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
let worst = 1
set wname = none
foreach d n.x1.xm1.nsg13_lv_nmos n.x1.xm2.nsg13_lv_nmos n.x1.xmci1.nsg13_lv_nmos n.x1.xmci2.nsg13_lv_nmos n.x1.xmt1.nsg13_lv_nmos n.x1.xmt2.nsg13_lv_nmos n.x1.xmnc1.nsg13_lv_nmos n.x1.xmnc2.nsg13_lv_nmos n.x1.xmns1.nsg13_lv_nmos n.x1.xmns2.nsg13_lv_nmos n.x1.xmnf1.nsg13_lv_nmos n.x1.xmnf2.nsg13_lv_nmos n.x1.xmnd.nsg13_lv_nmos n.x1.xmq1.nsg13_lv_nmos n.x1.xmq2.nsg13_lv_nmos n.x1.xmq3.nsg13_lv_nmos n.x1.xmq4.nsg13_lv_nmos n.x1.xmta.nsg13_lv_nmos n.x1.xmtb.nsg13_lv_nmos n.x1.xmb1.nsg13_lv_nmos n.x1.xmb2.nsg13_lv_nmos n.x1.xmb3.nsg13_lv_nmos n.x1.xmxl1.nsg13_lv_nmos n.x1.xmxl2.nsg13_lv_nmos n.x1.xmps1.nsg13_lv_pmos n.x1.xmps2.nsg13_lv_pmos n.x1.xmps1b.nsg13_lv_pmos n.x1.xmps2b.nsg13_lv_pmos n.x1.xmb5.nsg13_lv_nmos n.x1.xmpc1.nsg13_lv_pmos n.x1.xmpc2.nsg13_lv_pmos n.x1.xmxt1.nsg13_lv_pmos n.x1.xmxt2.nsg13_lv_pmos n.x1.xmxa1.nsg13_lv_pmos n.x1.xmxa2.nsg13_lv_pmos n.x1.xmxb1.nsg13_lv_pmos n.x1.xmxb2.nsg13_lv_pmos n.x1.xmcm.nsg13_lv_pmos
  let m = @{$d}[vds] - @{$d}[vdss]
  if m < worst
    let worst = m
    set wname = $d
  end
end
let sat_margin = worst
print sat_margin
echo worst_device = $wname
.endc
.end
