pga_rnet capacitance on pp and xsp at code 10 and code 0
.include ../../cells/pga_rnet.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2 vcm={vsup/2}
vdd vdd 0 {vsup}
vss vss 0 0
vg10 g10 0 {vsup}
vg9 g9 0 0
vg8 g8 0 0
vg7 g7 0 0
vg6 g6 0 0
vg5 g5 0 0
vg4 g4 0 0
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0
* stage nodes held at vcm; one at a time gets the ac test signal
voutp outp 0 {vcm}
voutn outn 0 {vcm}
vpp pp 0 {vcm} ac 1
vxs xsp 0 {vcm} ac 0
vpn pn 0 {vcm}
vxn xsn 0 {vcm}
x1 pp pn xsp xsn outp outn g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 vdd vss pga_rnet
.control
set num_threads=1
op
let vs = v(vdd)
set vsupv = "$&vs"
foreach code 10 0
  if $code = 0
    alter vg10 dc = 0
    alter vg0 dc = $vsupv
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
    echo c_pp_code$code = $cppv  c_xsp_code$code = $&cxs  at $f Hz
  end
end
.endc
.end
