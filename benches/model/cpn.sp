model_cpn: pga_foa's capacitance at P per side for Cpn codes 0, 1, 2, 4, 8 and 15 at 10 MHz, with X and the outputs held at vcm, 15 units and cc 15
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vcm}
* pga_bias's share: 10 uA into ib
iib 0 ib 10u
ven en 0 {vdd}
vsec3 sec3 0 {vdd}
vsec2 sec2 0 {vdd}
vsec1 sec1 0 {vdd}
vsec0 sec0 0 {vdd}
vcc3 cc3 0 {vdd}
vcc2 cc2 0 {vdd}
vcc1 cc1 0 {vdd}
vcc0 cc0 0 {vdd}
vcpn3 cpn3 0 0
vcpn2 cpn2 0 0
vcpn1 cpn1 0 0
vcpn0 cpn0 0 0
* X and the outputs held at vcm (fixtures); P at vcm with the ac test signal, differential
vxp xsp 0 {vcm}
vxn xsn 0 {vcm}
vop outp 0 {vcm}
von outn 0 {vcm}
vpp pp 0 dc {vcm} ac 0.5
vpn pn 0 dc {vcm} ac -0.5
xdut xsp xsn outp outn pp pn sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vcm ib en vdd vss pga_foa
.control
set num_threads=1
op
let vs = v(vdd)
set vsupv = "$&vs"
ac lin 1 10meg 10meg
let c = -imag(i(vpp)) / 0.5 / (2 * pi * 10meg) * 1e15
echo "c_cpn0_ff = $&c"
foreach k 0 1 2 3
  alter vcpn$k dc = $vsupv
  op
  ac lin 1 10meg 10meg
  let c = -imag(i(vpp)) / 0.5 / (2 * pi * 10meg) * 1e15
  echo c_bit{$k}_ff = $&c
  alter vcpn$k dc = 0
end
alter vcpn0 dc = $vsupv
alter vcpn1 dc = $vsupv
alter vcpn2 dc = $vsupv
alter vcpn3 dc = $vsupv
op
ac lin 1 10meg 10meg
let c = -imag(i(vpp)) / 0.5 / (2 * pi * 10meg) * 1e15
echo "c_cpn15_ff = $&c"
.endc
.end
