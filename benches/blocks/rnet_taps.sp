pga_rnet tap resistances Rb(k) and ratio error
.include ../../cells/pga_rnet.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2 vcm={vsup/2}
vdd vdd 0 {vsup}
vss vss 0 0
* code 10: entry at tap 12, so the test current runs through the whole string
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
let k = 0
while k < 13
  let rbp = (v(x1.tp{$&k}) - v(outp)) / 10u
  let rbn = (v(x1.tn{$&k}) - v(outn)) / 10u
  let rb0p = (v(x1.tp0) - v(outp)) / 10u
  let errp = 100 * (rbp / (rb0p * 10^(k/10)) - 1)
  let errn = 100 * (rbn / (rb0p * 10^(k/10)) - 1)
  echo rb{$&k}_p = $&rbp  rb{$&k}_n = $&rbn  ratio_err{$&k}_pct = $&errp $&errn
  let k = k + 1
end
.endc
.end
