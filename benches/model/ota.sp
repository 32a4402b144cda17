model_ota: the OTA's half-circuit Gm with P held at vcm (attenuator out and in, 100 kHz and 10 MHz), and its output resistance (1 kHz) and capacitance (10 MHz) at P per side
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
ven en 0 {vdd}
vatt_on att_on 0 {vdd}
* the bias block's share: 10 uA into ib of each instance
iib1 0 ib1 10u
iib2 0 ib2 10u
iib3 0 ib3 10u
* differential ac input, 1 V between inp and inn, through the bench's 100 ohm a side
vip ip0 0 dc {vcm} ac 0.5
vin in0 0 dc {vcm} ac -0.5

* 1: Gm, attenuator out; the current into P read by 0 V sources that hold P at vcm (fixtures)
rip1 ip0 inp1 100
rin1 in0 inn1 100
vpp1 pp1 vcm 0
vpn1 pn1 vcm 0
x1 inp1 inn1 pp1 pn1 fp1 fn1 0 vcm ib1 en vdd 0 pga_ota

* 2: the same with the attenuator in
rip2 ip0 inp2 100
rin2 in0 inn2 100
vpp2 pp2 vcm 0
vpn2 pn2 vcm 0
x2 inp2 inn2 pp2 pn2 fp2 fn2 att_on vcm ib2 en vdd 0 pga_ota

* 3: impedance at P: inputs at vcm through 100 ohm, P at vcm through 1 MH for the bias point only (an open
* at 1 kHz and above), a differential ac current into P
rip3 vcm inp3 100
rin3 vcm inn3 100
lp3 pp3 vcm 1meg
ln3 pn3 vcm 1meg
ipp3 0 pp3 dc 0 ac 0
ipn3 0 pn3 dc 0 ac 0
x3 inp3 inn3 pp3 pn3 fp3 fn3 0 vcm ib3 en vdd 0 pga_ota

.control
set num_threads=1
op
ac lin 1 100k 100k
let g = i(vpp1) / -0.5
let gm_ms = mag(g) * 1000
let g2 = i(vpp2) / -0.5
let gm_att_ms = mag(g2) * 1000
echo "gm_ms = $&gm_ms"
echo "gm_att_ms = $&gm_att_ms"
set ph0 = "$&g"
ac lin 1 10meg 10meg
let g10 = i(vpp1) / -0.5
let gm10_ms = mag(g10) * 1000
let gm10_ph_deg = 180 / pi * cph(g10)
echo "gm10_ms = $&gm10_ms"
echo "gm10_ph_deg = $&gm10_ph_deg"
alter ipp3 ac = 1
alter ipn3 ac = -1
ac lin 1 1k 1k
let r_p_mohm = 1 / real(1 / v(pp3)) / 1e6
echo "rp_mohm = $&r_p_mohm"
ac lin 1 10meg 10meg
let c_p_ff = imag(1 / v(pp3)) / (2 * pi * 10meg) * 1e15
echo "cp_ota_ff = $&c_p_ff"
.endc
.end
