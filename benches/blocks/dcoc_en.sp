pga_dcoc enable: settling of its bias nodes, the integrator's common mode and the folding-node current after en
.include ../../cells/pga_dcoc.spice
vdd vdd 0 {vdd}
vss vss 0 0
* pga_bias stand-ins: 10 uA into ib, vcm; en rises at 0.2 us through 1 kOhm, dc_rst ends at 1.4 us as in pga_ctrl
iib 0 ib 10u
vvcm vcm 0 {vdd/2}
ven en_s 0 pwl(0 0 0.2u 0 0.2002u {vdd})
ren en_s en 1k
vrst rst_s 0 pwl(0 0 0.2u 0 0.2002u {vdd} 1.4u {vdd} 1.4002u 0)
rrst rst_s dc_rst 1k
vwide dc_wide 0 0
vt5 tap5 0 {vdd}
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0
* stage outputs at vcm through 1 kOhm, folding nodes at vdd - 0.2 V
voutp op0 0 {vdd/2}
voutn on0 0 {vdd/2}
rop op0 outp 1k
ron on0 outn 1k
vfp fp 0 {vdd-0.2}
vfn fn 0 {vdd-0.2}
x1 outp outn fp fn dc_wide dc_rst tap5 tap4 tap3 tap2 tap1 tap0 vcm ib en vdd vss pga_dcoc
.control
set num_threads=1
save x1.pb x1.yp x1.yn x1.yref x1.cmn vfp#branch x1.vgm
tran 2n 4u 0 2n
let ifp = -i(vfp)
let ycm = (v(x1.yp) + v(x1.yn))/2
meas tran ifp_end find ifp at=1.35u
meas tran ycm_end find ycm at=1.35u
meas tran pb_end find v(x1.pb) at=1.35u
meas tran vgm_end find v(x1.vgm) at=3.9u
let e_ifp = abs(ifp/ifp_end - 1)
let e_ycm = abs(ycm - ycm_end)
let e_pb = abs(v(x1.pb) - pb_end)
let e_vgm = abs(v(x1.vgm) - vgm_end)
* last time outside the band: 1% of the current, 5 mV of a voltage
meas tran t_ifp when e_ifp = 0.01 cross=last
meas tran t_ycm when e_ycm = 0.005 cross=last
meas tran t_pb when e_pb = 0.005 cross=last
meas tran t_vgm when e_vgm = 0.005 cross=last
let t_ifp_us = (t_ifp - 0.2u)*1e6
let t_ycm_us = (t_ycm - 0.2u)*1e6
let t_pb_us = (t_pb - 0.2u)*1e6
let t_vgm_after_rst_us = (t_vgm - 1.4u)*1e6
print t_ifp_us t_ycm_us t_pb_us t_vgm_after_rst_us
.endc
.end
