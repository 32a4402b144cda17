wide_ron: on-resistance of the offset loop's wide path, tap switch and glide switch in series, over its node's voltage, dc_wide high
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
* the integrator's input and the string sit at the stage outputs' common mode, swept from vcm - 75 mV to vcm + 75 mV;
* the folding nodes are held near vdd - 0.2 V, the bias current is the stage's 10 uA
vnode node vcm 0
rop node outp 1k
ron node outn 1k
vf ff 0 {vdd-0.2}
rfp ff fp 1k
rfn ff fn 1k
iib 0 ib 10u
von on 0 {vdd}
ren on en 1k
rwide on dc_wide 1k
rrst dc_rst 0 1k
* tap 0 and tap 5 selected, one cell each
x0 outp outn fp fn dc_wide dc_rst 0 0 0 0 0 on vcm ib en vdd 0 pga_dcoc
x5 outp outn fp fn dc_wide dc_rst on 0 0 0 0 0 vcm ib en vdd 0 pga_dcoc
.control
set num_threads=1
save @n.x0.xmtp0n.nsg13_lv_nmos[gds] @n.x0.xmtp0p.nsg13_lv_pmos[gds] @n.x0.xmwgp.nsg13_lv_nmos[gds]
save @n.x5.xmtp5n.nsg13_lv_nmos[gds] @n.x5.xmtp5p.nsg13_lv_pmos[gds] @n.x5.xmwgp.nsg13_lv_nmos[gds]
save x0.ap x0.wg node
dc vnode -0.075 0.075 0.005
let r0 = 1/(@n.x0.xmtp0n.nsg13_lv_nmos[gds] + @n.x0.xmtp0p.nsg13_lv_pmos[gds]) + 1/@n.x0.xmwgp.nsg13_lv_nmos[gds]
let r5 = 1/(@n.x5.xmtp5n.nsg13_lv_nmos[gds] + @n.x5.xmtp5p.nsg13_lv_pmos[gds]) + 1/@n.x5.xmwgp.nsg13_lv_nmos[gds]
let rglide = 1/@n.x0.xmwgp.nsg13_lv_nmos[gds]
let wide_ron_kohm = vecmax(r0)/1000
let wide_ron_tap5_kohm = vecmax(r5)/1000
let wide_ron_vcm_kohm = r0[15]/1000
let glide_ron_vcm_kohm = rglide[15]/1000
let wg_on_v = v(x0.wg)[15]
let ap_check_v = v(x0.ap)[15] - v(node)[15]
let rtg = 1/(@n.x0.xmtp0n.nsg13_lv_nmos[gds] + @n.x0.xmtp0p.nsg13_lv_pmos[gds])
print node rtg rglide r0
print wide_ron_kohm wide_ron_tap5_kohm wide_ron_vcm_kohm glide_ron_vcm_kohm wg_on_v ap_check_v
.endc
.end
