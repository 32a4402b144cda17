pga_bias enable: time from en rising to ib_ota within 1% and vcm within 10 mV
.include ../../cells/pga_bias.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2
vdd vdd 0 {vsup}
vss vss 0 0
ven en 0 pulse(0 {vsup} 1u 1n 1n 10u 20u)
* chip reference, gated with en
gref 0 ibias cur='10u * v(en) / v(vdd)'
* block diodes standing for the ib inputs of ota, foa and dcoc (15u/1.2u, 10 uA)
vm1 ib_ota d1 0
vm2 ib_foa d2 0
vm3 ib_dc d3 0
xd1 d1 d1 vss vss sg13_lv_nmos w=15u l=1.2u ng=1 m=1
xd2 d2 d2 vss vss sg13_lv_nmos w=15u l=1.2u ng=1 m=1
xd3 d3 d3 vss vss sg13_lv_nmos w=15u l=1.2u ng=1 m=1
x1 ibias en vcm ib_ota ib_foa ib_dc vdd vss pga_bias
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 3u
meas tran iend find i(vm1) at = 2.9u
let e1 = abs(i(vm1) / iend - 1)
let e2 = abs(v(vcm) - v(vdd)/2)
meas tran t1 when e1 = 0.01 cross = last
meas tran t2 when e2 = 0.01 cross = last
let t_ib = t1 - 1u
let t_vcm = t2 - 1u
print t_ib t_vcm
.endc
.end
