pga_dcoc open loop: integrator unity-gain frequency, gm_dc and the loop cut-off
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
* stage outputs stood in by sources at vcm, differential ac test signal
voutp outp 0 {vcm} ac 0.5
voutn outn 0 {vcm} ac 0.5 180
vpp pp 0 {vcm}
vpn pn 0 {vcm}
x1 outp outn pp pn dc_wide dc_rst g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 vcm ib en vdd vss pga_dcoc
.control
set num_threads=1
op
let vs = v(vdd)
set vsupv = "$&vs"
* mode 0: narrow (any code), 1: wide code 10, 2: wide code 0
* fhp = gm_dc * rb(k) * fu_int: read fhp_code10 in mode 1, fhp_code0 in mode 2
foreach m 0 1 2
  if $m = 1
    alter vwide dc = $vsupv
  end
  if $m = 2
    alter vg10 dc = 0
    alter vg0 dc = $vsupv
  end
  ac dec 40 100 100meg
  let hint = mag(v(x1.yp) - v(x1.yn))
  let gm = mag(i(vpp)) / (mag(v(x1.yp) - v(x1.yn)) / 2)
  meas ac fu when hint = 1
  meas ac gmdc find gm at = 1k
  let fhp10 = gmdc * 20k * fu
  let fhp0 = gmdc * 2k * fu
  echo mode$m: fu_int = $&fu  gm_dc = $&gmdc  fhp_code10 = $&fhp10  fhp_code0 = $&fhp0
end
.endc
.end
