ota_att: the OTA's input attenuator, gate over source at 200 kHz and 20 MHz, attenuator in and bypassed
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
iib 0 ib 10u
ven en 0 {vdd}
vatt att_s 0 {vdd}
ratt att_s att 1k
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 100
rsn sn inn 100

* the string at 20 dB to vcm
xlp pp cm 0 rppd w=1e-6 l=121.4e-6 b=0 m=1
xln pn cm 0 rppd w=1e-6 l=121.4e-6 b=0 m=1
clp pp 0 1.1p
cln pn 0 1.1p
x1 inp inn pp pn fp fn att cm ib en vdd 0 pga_ota

.control
set num_threads=1
op
ac lin 1 200k 200k
let att_err_db = db(v(x1.gp) - v(x1.gn)) + 12
print att_err_db
ac lin 1 20meg 20meg
let att_err_20m_db = db(v(x1.gp) - v(x1.gn)) + 12
print att_err_20m_db
alter vatt dc = 0
op
ac lin 1 200k 200k
let byp_loss_db = db(v(x1.gp) - v(x1.gn))
print byp_loss_db
ac lin 1 20meg 20meg
let byp_loss_20m_db = db(v(x1.gp) - v(x1.gn))
print byp_loss_20m_db
.endc
.end
