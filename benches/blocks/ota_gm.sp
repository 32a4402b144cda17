ota_gm: the OTA's half-circuit Gm at 100 kHz with the outputs held at vcm, attenuator bypassed and in, and Gm times the string's Rb of code 5 against 10 dB
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
vatt att 0 0
* pga_bias stand-ins: 10 uA into ib, vcm
iib 0 ib 10u
vvcm vcm 0 {vcm}
ven en 0 {vdd}
* differential ac input, 1 V peak to peak between inp and inn
vip ip0 0 dc {vcm} ac 0.5
vin in0 0 dc {vcm} ac -0.5
rip ip0 inp 100
rin in0 inn 100
* current into the ota at pp and pn read by sources at vcm
vpp pp vcm 0
vpn pn vcm 0
x1 inp inn pp pn fp fn att vcm ib en vdd vss pga_ota

* the string's first segment, Rb of gain code 5
irb 0 rb 10u
xrb rb 0 vss rppd w=2e-6 l=48.675e-6 b=0 m=1
.control
set num_threads=1
op
let vs = v(vdd)
set vsupv = "$&vs"
let rb0 = v(rb)/10u
set rb0v = "$&rb0"
ac lin 1 100k 100k
let gm_ms = real(i(vpp)) / -0.5 * 1000
let code5_err_db = db(gm_ms * $rb0v / 1000) - 10
print gm_ms code5_err_db
alter vatt dc = $vsupv
op
ac lin 1 100k 100k
let gm_att_ms = real(i(vpp)) / -0.5 * 1000
print gm_att_ms
.endc
.end
