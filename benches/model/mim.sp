model_mim: capacitance at 100 kHz of MIM capacitors of the sizes of the integrator's Ci (pga_dcoc) and the lead capacitor Cb (pga_foa), which model.py reads from the netlists into ci_w, ci_l, cb_w, cb_l
.param ci_w=81e-6 ci_l=81e-6 cb_w=5.39e-6 cb_l=5.39e-6
vci ci 0 dc 0 ac 1
xci ci 0 cap_cmim w={ci_w} l={ci_l} m=1
vcb cb 0 dc 0 ac 1
xcb cb 0 cap_cmim w={cb_w} l={cb_l} m=1
.control
set num_threads=1
op
ac lin 1 100k 100k
let c = -imag(i(vci)) / (2 * pi * 100k) * 1e12
echo "ci_pf = $&c"
let c = -imag(i(vcb)) / (2 * pi * 100k) * 1e15
echo "cb_ff = $&c"
.endc
.end
