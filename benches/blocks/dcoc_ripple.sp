pga_dcoc ripple at pp from a 1 MHz 0.8 Vpp differential output swing (narrow path, code 10)
.include ../../cells/pga_dcoc.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2 vcm={vsup/2}
vdd vdd 0 {vsup}
vss vss 0 0
* pga_bias stand-ins: 10 uA into ib, vcm
iib 0 ib 10u
vvcm vcm 0 {vcm}
ven en 0 {vsup}
vrst dc_rst 0 0
vwide dc_wide 0 0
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
* stage outputs: 1 MHz, 0.4 V peak differential around vcm
voutp outp 0 dc {vcm} sin({vcm} 0.2 1meg)
voutn outn 0 dc {vcm} sin({vcm} -0.2 1meg)
* quadrature products of the pp/pn difference current, integrated over the last two periods
bs1 s1 0 v = (i(vpp) - i(vpn)) / 2 * sin(2 * pi * 1meg * time)
bc1 c1 0 v = (i(vpp) - i(vpn)) / 2 * cos(2 * pi * 1meg * time)
bs3 s3 0 v = (i(vpp) - i(vpn)) / 2 * sin(2 * pi * 3meg * time)
bc3 c3 0 v = (i(vpp) - i(vpn)) / 2 * cos(2 * pi * 3meg * time)
vpp pp 0 {vcm}
vpn pn 0 {vcm}
x1 outp outn pp pn dc_wide dc_rst g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 vcm ib en vdd vss pga_dcoc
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
let r1 = 20 * log10(a1 / 20u)
let r3 = 20 * log10(a3 / 20u)
echo ripple_1mhz = $&a1 A peak, $&r1 dB re 20 uA
echo ripple_3mhz = $&a3 A peak, $&r3 dB re 20 uA
.endc
.end
