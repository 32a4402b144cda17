model_dcoc: the offset loop alone: its half-circuit Gm_dc into the folding nodes, the integrator's unity-gain frequency from the stage outputs (narrow path, wide path on taps 5 and 0)
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
* pga_bias stand-ins: 10 uA into ib, vcm
iib 0 ib 10u
vvcm vcm 0 {vcm}
ven en 0 {vdd}
vrst dc_rst 0 0
vwide dc_wide 0 0
vt5 tap5 0 {vdd}
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0
* stage outputs stood in by sources at vcm with a differential ac test signal; folding nodes held 0.2 V below vdd
voutp outp 0 {vcm} ac 0.5
voutn outn 0 {vcm} ac 0.5 180
vfp fp 0 {vdd-0.2}
vfn fn 0 {vdd-0.2}
x1 outp outn fp fn dc_wide dc_rst tap5 tap4 tap3 tap2 tap1 tap0 vcm ib en vdd vss pga_dcoc

.control
set num_threads=1
op
let vs = v(vdd)
set vsupv = "$&vs"
* narrow path, wide path on tap 5, wide path on tap 0
ac dec 40 100 100meg
let hint = mag(v(x1.yp) - v(x1.yn))
let gm = mag(i(vfp)) / (mag(v(x1.yp) - v(x1.yn)) / 2)
meas ac fu when hint = 1
meas ac gmdc find gm at = 1k
let fu_khz = fu / 1000
let gm_us = gmdc * 1e6
echo "fu_narrow_khz = $&fu_khz"
echo "gmdc_narrow_us = $&gm_us"
alter vwide dc = $vsupv
op
ac dec 40 100 100meg
let hint = mag(v(x1.yp) - v(x1.yn))
meas ac fu when hint = 1
let fu_khz = fu / 1000
echo "fu_wide5_khz = $&fu_khz"
alter vt5 dc = 0
alter vt0 dc = $vsupv
op
ac dec 40 100 100meg
let hint = mag(v(x1.yp) - v(x1.yn))
meas ac fu when hint = 1
let fu_khz = fu / 1000
echo "fu_wide0_khz = $&fu_khz"
.endc
.end
