pga_bias output currents into block diodes
.include ../../cells/pga_bias.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2
vdd vdd 0 {vsup}
vss vss 0 0
ven en 0 {vsup}
* reference current from the chip
iref 0 ibias 10u
* block diodes standing for the ib inputs of ota, foa and dcoc (15u/1.2u, 10 uA)
vm1 ib_ota d1 0
vm2 ib_foa d2 0
vm3 ib_dc d3 0
xd1 d1 d1 vss vss sg13_lv_nmos w=15u l=1.2u ng=1 m=1
xd2 d2 d2 vss vss sg13_lv_nmos w=15u l=1.2u ng=1 m=1
xd3 d3 d3 vss vss sg13_lv_nmos w=15u l=1.2u ng=1 m=1
x1 ibias en vcm ib_ota ib_foa ib_dc vdd vss pga_bias
.control
set num_threads=1
op
let i_ota = i(vm1)
let i_foa = i(vm2)
let i_dc = i(vm3)
print i_ota i_foa i_dc
.endc
.end
