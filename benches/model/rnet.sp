model_rnet: the string's Ra (P to X, entry switch included) and Rb (X to the output) on every tap at dc, and its capacitance at P and at X on tap 5 (10 MHz, the other nodes held)
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0

* 1: dc, one tap at a time (set in .control); outputs held at vcm, 10 uA into P; X is read across the sense
* switch, which carries no current
vt5 tap5 0 0
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0
voutp outp 0 {vcm}
voutn outn 0 {vcm}
ipp 0 pp 10u
ipn 0 pn 10u
x1 pp pn xsp xsn outp outn tap5 tap4 tap3 tap2 tap1 tap0 vdd vss pga_rnet

* 2: tap 5, every node held at vcm by a source; one of them at a time carries the ac test signal
vct5 c5 0 {vdd}
vpp2 pp2 0 {vcm} ac 0
vpn2 pn2 0 {vcm}
vxs2 xsp2 0 {vcm} ac 0
vxn2 xsn2 0 {vcm}
vop2 outp2 0 {vcm}
von2 outn2 0 {vcm}
x2 pp2 pn2 xsp2 xsn2 outp2 outn2 c5 0 0 0 0 0 vdd vss pga_rnet

.control
set num_threads=1
op
let vs = v(vdd)
set vsupv = "$&vs"
foreach k 0 1 2 3 4 5
  alter vt$k dc = $vsupv
  op
  let ra = (v(pp) - v(xsp)) / 10u / 1000
  let rb = (v(xsp) - v(outp)) / 10u / 1000
  echo ra{$k}_kohm = $&ra
  echo rb{$k}_kohm = $&rb
  alter vt$k dc = 0
end
op
alter vpp2 ac = 1
ac lin 1 10meg 10meg
let c = -imag(i(vpp2)) / (2 * pi * 10meg) * 1e15
echo "cp_rnet_ff = $&c"
alter vpp2 ac = 0
alter vxs2 ac = 1
ac lin 1 10meg 10meg
let c = -imag(i(vxs2)) / (2 * pi * 10meg) * 1e15
echo "cx_rnet_ff = $&c"
.endc
.end
