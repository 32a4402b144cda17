foa_cx: pga_foa input capacitance per side at 20 MHz in the stage, code 10, full setting, from the current in its x pins
.include ../pga_fixture.spice
.include ../ctrl_words.spice
.include foa_nbr.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ren vdd en 1k
rrst dc_rst 0 1k
rwide dc_wide 0 1k
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 100 noisy=0
rsn sn inn 100 noisy=0
ibias vdd ibias 10u
xw att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_words_g10_bw15
xs inp inn outp outn ibias en en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd vdd 0 foa_nbr
cloadp outp 0 1p
cloadn outn 0 1p
* a copy of the lead capacitor cb, to take its current out
vcb cbt 0 dc 0 ac 1
xcb cbt 0 cap_cmim w=5.39e-6 l=5.39e-6 m=1
.control
set num_threads=1
op
ac lin 1 20meg 20meg
let w = 2*pi*20e6
let cb = -imag(i(vcb))/w
* pin current = jw (cx vx + cb (vx - vout))
let yp = i(v.xs.vxp)/v(xs.xsp)
let cxp = imag(yp)/w - cb*real(1 - v(outp)/v(xs.xsp))
let yn = i(v.xs.vxn)/v(xs.xsn)
let cxn = imag(yn)/w - cb*real(1 - v(outn)/v(xs.xsn))
let cx_foa_ff = 1e15*max(real(cxp), real(cxn))
let cb_ff = 1e15*real(cb)
let cx_wire_ff = 13
let cx_foa_wire_ff = cx_foa_ff + cx_wire_ff
echo "cb_ff = $&cb_ff"
echo "cx_foa_ff = $&cx_foa_ff"
echo "cx_foa_wire_ff = $&cx_foa_wire_ff"
.endc
.end
