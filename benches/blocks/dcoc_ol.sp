pga_dcoc open loop: integrator unity-gain frequency, gm_dc and the loop cut-off it gives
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
* stage outputs stood in by sources at vcm, differential ac test signal; folding nodes at vdd - 0.2 V
voutp outp 0 {vdd/2} ac 0.5
voutn outn 0 {vdd/2} ac 0.5 180
vfp fp 0 {vdd-0.2}
vfn fn 0 {vdd-0.2}
x1 outp outn fp fn dc_wide dc_rst tap5 tap4 tap3 tap2 tap1 tap0 vcm ib en vdd vss pga_dcoc
.control
set num_threads=1
op
let vs = v(vdd)
set vsupv = "$&vs"
* mode 0: narrow, 1: wide on tap 5, 2: wide on tap 0
* fhp = gm_dc * rb(tap) * fu_int, rb(tap 5) = 20 kOhm, rb(tap 0) = 6.32 kOhm
foreach m 0 1 2
  if $m = 1
    alter vwide dc = $vsupv
    op
  end
  if $m = 2
    alter vt5 dc = 0
    alter vt0 dc = $vsupv
    op
  end
  ac dec 40 100 100meg
  let hint = mag(v(x1.yp) - v(x1.yn))
  let gm = mag(i(vfp)) / (mag(v(x1.yp) - v(x1.yn)) / 2)
  meas ac fu when hint = 1
  meas ac gmdc find gm at = 1k
  let fhp5 = gmdc * 20k * fu
  let fhp0 = gmdc * 6.32k * fu
  echo mode$m: fu_int = $&fu  gm_dc = $&gmdc  fhp_tap5 = $&fhp5  fhp_tap0 = $&fhp0
end
.endc
.end
