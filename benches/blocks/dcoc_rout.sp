pga_dcoc output resistance and capacitance at the folding node fp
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
* stage outputs at vcm; fp driven by the ac test source
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
vfp fp 0 {vdd-0.2} ac 1
vfn fn 0 {vdd-0.2}
x1 outp outn fp fn dc_wide dc_rst tap5 tap4 tap3 tap2 tap1 tap0 vcm ib en vdd vss pga_dcoc
.control
set num_threads=1
op
ac lin 1 1k 1k
let rout_fp_mohm = -1 / real(i(vfp)) / 1e6
print rout_fp_mohm
ac lin 1 10meg 10meg
let c_fp_ff = -imag(i(vfp)) / (2 * pi * 10meg) * 1e15
print c_fp_ff
.endc
.end
