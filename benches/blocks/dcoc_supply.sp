pga_dcoc supply current, enabled and disabled, and the current it sinks from the folding nodes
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
* stage outputs at vcm, folding nodes at vdd - 0.2 V
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
vfp fp 0 {vdd-0.2}
vfn fn 0 {vdd-0.2}
x1 outp outn fp fn dc_wide dc_rst tap5 tap4 tap3 tap2 tap1 tap0 vcm ib en vdd vss pga_dcoc
.control
set num_threads=1
op
let idd_on_ua = -i(vdd)*1e6
let ifold_ua = -(i(vfp) + i(vfn))*1e6
let itotal_ua = idd_on_ua + ifold_ua
let ivcm_na = i(vvcm)*1e9
print idd_on_ua ifold_ua itotal_ua ivcm_na
alter vwide dc = {vdd}
op
let idd_wide_ua = -i(vdd)*1e6
let ivcm_wide_na = i(vvcm)*1e9
print idd_wide_ua ivcm_wide_na
alter vwide dc = 0
alter ven dc = 0
alter iib dc = 0
op
let idd_off_na = -i(vdd)*1e9
let ifold_off_na = (i(vfp) + i(vfn))*1e9
print idd_off_na ifold_off_na
.endc
.end
