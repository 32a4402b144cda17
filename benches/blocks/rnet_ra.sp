rnet_ra: Ra and Rb that the stage sees on every tap, entry switch included
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0

* one tap at a time, set in .control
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

.control
set num_threads=1
op
let vs = v(vdd)
set vsupv = "$&vs"
foreach k 0 1 2 3 4 5
  alter vt$k dc = $vsupv
  op
  let ra = (v(pp) - v(xsp)) / 10u
  let rb = (v(xsp) - v(outp)) / 10u
  let q = ra / rb
  echo ra_tap$k = $&ra  rb_tap$k = $&rb  ra_over_rb_tap$k = $&q
  alter vt$k dc = 0
end
.endc
.end
