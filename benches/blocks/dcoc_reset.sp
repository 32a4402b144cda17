pga_dcoc reset: integrator inputs and outputs with dc_rst = 1 and a 100 mV output offset, then released
.include ../../cells/pga_dcoc.spice
vdd vdd 0 {vdd}
vss vss 0 0
* pga_bias stand-ins: 10 uA into ib, vcm
iib 0 ib 10u
vvcm vcm 0 {vdd/2}
ven en 0 {vdd}
vrst dc_rst 0 {vdd}
vwide dc_wide 0 0
vt5 tap5 0 {vdd}
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0
* stage outputs with a 100 mV differential offset, folding nodes at vdd - 0.2 V
voutp outp 0 {vdd/2+0.05}
voutn outn 0 {vdd/2-0.05}
vfp fp 0 {vdd-0.2}
vfn fn 0 {vdd-0.2}
x1 outp outn fp fn dc_wide dc_rst tap5 tap4 tap3 tap2 tap1 tap0 vcm ib en vdd vss pga_dcoc
.control
set num_threads=1
op
let reset_ap_mv = (v(x1.ap) - v(vcm))*1000
let reset_an_mv = (v(x1.an) - v(vcm))*1000
let reset_vint_mv = (v(x1.yp) - v(x1.yn))*1000
let reset_idiff_ua = (i(vfp) - i(vfn))*1e6
let reset_ycm_v = (v(x1.yp) + v(x1.yn))/2
let reset_ifold_ua = -(i(vfp) + i(vfn))*1e6
print reset_ycm_v reset_ifold_ua v(x1.cmn) v(x1.tl) v(x1.kp) v(x1.yref) v(x1.cmp) v(x1.hold) v(x1.rst)
print reset_ap_mv reset_an_mv reset_vint_mv reset_idiff_ua
.endc
.end
