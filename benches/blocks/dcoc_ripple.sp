pga_dcoc ripple at the folding nodes from a 1 MHz 0.8 Vpp differential output swing (narrow path, tap 5)
.include ../../cells/pga_dcoc.spice
vdd vdd 0 {vdd}
vss vss 0 0
* pga_bias stand-ins: 10 uA into ib, vcm
iib 0 ib 10u
vvcm vcm 0 {vdd/2}
ven en 0 {vdd}
vrst dc_rst 0 0
vwide dc_wide 0 0
vt5 tap5 0 {vdd}
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0
* stage outputs: 1 MHz, 0.4 V peak differential around vcm
voutp outp 0 dc {vdd/2} sin({vdd/2} 0.2 1meg)
voutn outn 0 dc {vdd/2} sin({vdd/2} -0.2 1meg)
* quadrature products of the fp/fn difference current, integrated over the last two periods
bs1 s1 0 v = (i(vfp) - i(vfn)) / 2 * sin(2 * pi * 1meg * time)
bc1 c1 0 v = (i(vfp) - i(vfn)) / 2 * cos(2 * pi * 1meg * time)
bs3 s3 0 v = (i(vfp) - i(vfn)) / 2 * sin(2 * pi * 3meg * time)
bc3 c3 0 v = (i(vfp) - i(vfn)) / 2 * cos(2 * pi * 3meg * time)
vfp fp 0 {vdd-0.2}
vfn fn 0 {vdd-0.2}
x1 outp outn fp fn dc_wide dc_rst tap5 tap4 tap3 tap2 tap1 tap0 vcm ib en vdd vss pga_dcoc
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 2n 14u 0 2n
meas tran is1 integ v(s1) from=12u to=14u
meas tran ic1 integ v(c1) from=12u to=14u
meas tran is3 integ v(s3) from=12u to=14u
meas tran ic3 integ v(c3) from=12u to=14u
let a1 = sqrt(is1^2 + ic1^2) / 1u
let a3 = sqrt(is3^2 + ic3^2) / 1u
let ripple_1mhz_db = 20 * log10(a1 / 20u)
let ripple_3mhz_db = 20 * log10(a3 / 20u)
print ripple_1mhz_db ripple_3mhz_db
.endc
.end
