pga_dcoc correction current against the offset it cancels (dc, loop closed by a stage stand-in)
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
* stage stand-in at code 10: ota (gm 0.5 mS) with input offset vos, rb = 20k,
* the dcoc current into pp lowers outp; pp/pn held at vcm, currents read
vos vos 0 0
boutp outp 0 v = v(vcm) + 20k * (0.25m * v(vos) - i(vpp))
boutn outn 0 v = v(vcm) + 20k * (-0.25m * v(vos) - i(vpn))
vpp pp 0 {vcm}
vpn pn 0 {vcm}
x1 outp outn pp pn dc_wide dc_rst g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 vcm ib en vdd vss pga_dcoc
.control
set num_threads=1
foreach vo -60m -50m -40m -30m -20m -10m 0 10m 20m 30m 40m 50m 60m
  alter vos dc = $vo
  op
  let idiff = i(vpp) - i(vpn)
  let err = idiff - 0.5m * v(vos)
  let vint = v(x1.yp) - v(x1.yn)
  let vout = v(outp) - v(outn)
  echo vos = $vo  i_diff = $&idiff  err = $&err  v_int = $&vint  v_out = $&vout  sp = $&v(x1.sp) sn = $&v(x1.sn)
end
.endc
.end
