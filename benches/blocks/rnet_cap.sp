rnet_cap: capacitance of pga_rnet on pp and xsp at taps 5 and 0, 1 and 10 MHz
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
vt5 tap5 0 {vdd}
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

* stage nodes held at vcm; one at a time gets the ac test signal
voutp outp 0 {vcm}
voutn outn 0 {vcm}
vpp pp 0 {vcm} ac 1
vxs xsp 0 {vcm} ac 0
vpn pn 0 {vcm}
vxn xsn 0 {vcm}
x1 pp pn xsp xsn outp outn tap5 tap4 tap3 tap2 tap1 tap0 vdd vss pga_rnet

.control
set num_threads=1
op
let vs = v(vdd)
set vsupv = "$&vs"
foreach tap 5 0
  if $tap = 0
    alter vt5 dc = 0
    alter vt0 dc = $vsupv
  end
  foreach f 1meg 10meg
    alter vpp ac = 1
    alter vxs ac = 0
    ac lin 1 $f $f
    let cpp = -imag(i(vpp)) / (2 * pi * frequency)
    set cppv = "$&cpp"
    alter vpp ac = 0
    alter vxs ac = 1
    ac lin 1 $f $f
    let cxs = -imag(i(vxs)) / (2 * pi * frequency)
    echo c_pp_tap$tap = $cppv  c_xsp_tap$tap = $&cxs  at $f Hz
  end
end
.endc
.end
