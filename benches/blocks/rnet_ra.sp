pga_rnet Ra and Rb seen by the stage on every code (entry switch included)
.include ../../cells/pga_rnet.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2 vcm={vsup/2}
vdd vdd 0 {vsup}
vss vss 0 0
* one code at a time, set in .control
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
* outputs held at vcm by the foa stand-in
voutp outp 0 {vcm}
voutn outn 0 {vcm}
* test current from the ota stand-in
ipp 0 pp 10u
ipn 0 pn 10u
x1 pp pn xsp xsn outp outn g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 vdd vss pga_rnet
.control
set num_threads=1
op
let vs = v(vdd)
set vsupv = "$&vs"
alter vg10 dc = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10
  alter vg$k dc = $vsupv
  op
  let ra = (v(pp) - v(xsp)) / 10u
  let rb = (v(xsp) - v(outp)) / 10u
  let q = ra / rb
  echo ra_code$k = $&ra  rb_code$k = $&rb  ra_over_rb = $&q
  alter vg$k dc = 0
end
.endc
.end
