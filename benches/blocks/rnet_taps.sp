rnet_taps: tap resistances Rb(j) of both strings and their error against 6.325 kOhm * 10^(j/10)
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0

* tap 5: entry at t7, so the test current runs through the whole string
vt5 tap5 0 {vdd}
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
let worst = 0
let k = 0
while k < 8
  let rbp = (v(x1.tp{$&k}) - v(outp)) / 10u
  let rbn = (v(x1.tn{$&k}) - v(outn)) / 10u
  let errp = 100 * (rbp / (6325 * 10^(k/10)) - 1)
  let errn = 100 * (rbn / (6325 * 10^(k/10)) - 1)
  echo rb{$&k}_p = $&rbp  rb{$&k}_n = $&rbn  err{$&k}_pct = $&errp $&errn
  if abs(errp) > worst
    let worst = abs(errp)
  end
  let k = k + 1
end
let rb0_kohm = (v(x1.tp0) - v(outp)) / 10u / 1000
let tap_err_pct = worst
print rb0_kohm tap_err_pct
.endc
.end
