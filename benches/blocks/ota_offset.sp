pga_ota mismatch: input offset and tail, top source current mismatch over 40 monte carlo runs, outputs held at vcm
.include ../../cells/pga_ota.spice
.lib cornerMOSlv.lib mos_tt_mismatch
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
vip inp 0 {vcm}
vin inn 0 {vcm}
vpp pp vcm 0
vpn pn vcm 0
x1 inp inn pp pn vcm ib en vdd vss pga_ota
.control
set num_threads=1
let nrun = 40
let vos = vector(nrun)
let dt = vector(nrun)
let dl = vector(nrun)
let k = 0
while k < nrun
  let s = k + 1
  setseed $&s
  mc_source
  op
  let vos[k] = (i(vpp) - i(vpn)) / 0.5m
  let dt[k] = (@n.x1.xmt1.nsg13_lv_nmos[ids] - @n.x1.xmt2.nsg13_lv_nmos[ids]) / @n.x1.xmt1.nsg13_lv_nmos[ids]
  let dl[k] = (@n.x1.xmps1.nsg13_lv_pmos[ids] - @n.x1.xmps2.nsg13_lv_pmos[ids]) / @n.x1.xmps1.nsg13_lv_pmos[ids]
  let k = k + 1
end
let sigma_vos = sqrt(mean(vos^2) - mean(vos)^2)
let sigma_dtail = sqrt(mean(dt^2) - mean(dt)^2)
let sigma_dload = sqrt(mean(dl^2) - mean(dl)^2)
print sigma_vos sigma_dtail sigma_dload
.endc
.end
