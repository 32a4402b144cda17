switch_ron: on-resistance of the gain network's sense and entry switches over the node swing
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
* the outputs set the string voltage, swept over vcm +- 0.15 V
vsw out cm 0
von on 0 {vdd}

* sense switch, tap 0: 1 uA from xsp through the switch and down the string
ixa 0 xspa 1u
xa ppa pna xspa xsna out out 0 0 0 0 0 on vdd 0 pga_rnet
* entry switch, tap 3: 1 uA from pp through the switch into the string at t5
ipb 0 ppb 1u
xb ppb pnb xspb xsnb out out 0 0 on 0 0 0 vdd 0 pga_rnet

.control
set num_threads=1
dc vsw -0.15 0.15 0.01
let sense = (v(xspa) - v(xa.tp0))/1u
let entry = (v(ppb) - v(xb.tp5))/1u
let sense_ron_kohm = vecmax(sense)/1000
let entry_ron_kohm = vecmax(entry)/1000
print sense_ron_kohm entry_ron_kohm
.endc
.end
