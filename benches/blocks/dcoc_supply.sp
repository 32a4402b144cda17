pga_dcoc supply current, enabled and disabled, and the operating point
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
* stage outputs and ota outputs held at vcm
voutp outp 0 {vcm}
voutn outn 0 {vcm}
vpp pp 0 {vcm}
vpn pn 0 {vcm}
x1 outp outn pp pn dc_wide dc_rst g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 vcm ib en vdd vss pga_dcoc
.control
set num_threads=1
op
let idd = -i(vdd)
let ivcm = i(vvcm)
echo idd_on = $&idd  i_into_vcm = $&ivcm
echo yp = $&v(x1.yp) sp = $&v(x1.sp) tl = $&v(x1.tl) vgm = $&v(x1.vgm)
echo i_pp_cm = $&i(vpp) i_pn_cm = $&i(vpn)
alter ven dc = 0
alter iib dc = 0
op
let idd = -i(vdd)
echo idd_off = $&idd
.endc
.end
