pga_foa cpn array at pp: capacitance per code, off-state capacitance and ron*c of each unit at 100 MHz
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/pga_foa.spice
.param vsup=1.2
.temp 27
.option method=gear rshunt=1e12

vdd vdd 0 {vsup}
vss vss 0 0
vcm vcm 0 {vsup/2}
* pga_bias current into ib
iib vdd ib 10u
ven en 0 {vsup}
vsec3 sec3 0 0
vsec2 sec2 0 0
vsec1 sec1 0 0
vsec0 sec0 0 0
vcc3 cc3 0 0
vcc2 cc2 0 0
vcc1 cc1 0 0
vcc0 cc0 0 0
vcpn3 cpn3 0 0
vcpn2 cpn2 0 0
vcpn1 cpn1 0 0
vcpn0 cpn0 0 0

* loop broken: dc-only differential feedback (1e6 s low pass), input cm at vcm
ef f1 0 outp outn 1
rlp f1 f 1e6
clp f 0 1
ep ip vcm f 0 0.5
en in vcm f 0 -0.5
vip xsp ip dc 0 ac 0.5
vin xsn in dc 0 ac 0.5 180

* feedback string at 20 dB (rb + ra = 31.7k) and next-stage load
xrp outp vcm vss rppd w=1e-6 l=122.4e-6 b=0 m=1
xrn outn vcm vss rppd w=1e-6 l=122.4e-6 b=0 m=1
cop outp 0 1p
con outn 0 1p

* p driven by an ideal source at vcm
vpp ppd vcm dc 0 ac 1
vpn pnd vcm dc 0 ac 1 180
xdut xsp xsn outp outn ppd pnd sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vcm ib en vdd vss pga_foa

.control
set num_threads=1
let w = 2 * pi * 100e6
set wv = "$&w"
alter vcpn3 dc=0
alter vcpn2 dc=0
alter vcpn1 dc=0
alter vcpn0 dc=0
ac lin 1 100e6 100e6
let yr = real(-i(vpp))
let yi = imag(-i(vpp))
let cc = yi / (2 * pi * 100e6) * 1e12
echo "cp_pf_cpn0000 = $&cc"
set yr0000 = "$&yr"
set yi0000 = "$&yi"
let r = mag(v(xdut.bpp0))
set r0 = "$&r"
let r = mag(v(xdut.bpp1))
set r1 = "$&r"
let r = mag(v(xdut.bpp2))
set r2 = "$&r"
let r = mag(v(xdut.bpp3))
set r3 = "$&r"
alter vcpn3 dc=1.2
alter vcpn2 dc=0
alter vcpn1 dc=0
alter vcpn0 dc=0
ac lin 1 100e6 100e6
let yr = real(-i(vpp))
let yi = imag(-i(vpp))
let cc = yi / (2 * pi * 100e6) * 1e12
echo "cp_pf_cpn1000 = $&cc"
set yr1000 = "$&yr"
set yi1000 = "$&yi"
alter vcpn3 dc=0
alter vcpn2 dc=1.2
alter vcpn1 dc=0
alter vcpn0 dc=0
ac lin 1 100e6 100e6
let yr = real(-i(vpp))
let yi = imag(-i(vpp))
let cc = yi / (2 * pi * 100e6) * 1e12
echo "cp_pf_cpn0100 = $&cc"
set yr0100 = "$&yr"
set yi0100 = "$&yi"
alter vcpn3 dc=0
alter vcpn2 dc=0
alter vcpn1 dc=1.2
alter vcpn0 dc=0
ac lin 1 100e6 100e6
let yr = real(-i(vpp))
let yi = imag(-i(vpp))
let cc = yi / (2 * pi * 100e6) * 1e12
echo "cp_pf_cpn0010 = $&cc"
set yr0010 = "$&yr"
set yi0010 = "$&yi"
alter vcpn3 dc=0
alter vcpn2 dc=0
alter vcpn1 dc=0
alter vcpn0 dc=1.2
ac lin 1 100e6 100e6
let yr = real(-i(vpp))
let yi = imag(-i(vpp))
let cc = yi / (2 * pi * 100e6) * 1e12
echo "cp_pf_cpn0001 = $&cc"
set yr0001 = "$&yr"
set yi0001 = "$&yi"
alter vcpn3 dc=1.2
alter vcpn2 dc=1.2
alter vcpn1 dc=1.2
alter vcpn0 dc=1.2
ac lin 1 100e6 100e6
let yr = real(-i(vpp))
let yi = imag(-i(vpp))
let cc = yi / (2 * pi * 100e6) * 1e12
echo "cp_pf_cpn1111 = $&cc"
set yr1111 = "$&yr"
set yi1111 = "$&yi"
let w = $wv
let r = $r3
let cu = ($yi1000 - $yi0000) / w / r
let coff = cu * (1 - r)
let yu = ($yr1000 - $yr0000) + j($yi1000 - $yi0000 + w * coff)
let tau = real(1 / yu) * cu * 1e9
let cu = cu * 1e12
let coff = coff * 1e12
echo "cunit_pf_3 = $&cu"
echo "coff_pf_3 = $&coff"
echo "ron_c_ns_3 = $&tau"
let r = $r2
let cu = ($yi0100 - $yi0000) / w / r
let coff = cu * (1 - r)
let yu = ($yr0100 - $yr0000) + j($yi0100 - $yi0000 + w * coff)
let tau = real(1 / yu) * cu * 1e9
let cu = cu * 1e12
let coff = coff * 1e12
echo "cunit_pf_2 = $&cu"
echo "coff_pf_2 = $&coff"
echo "ron_c_ns_2 = $&tau"
let r = $r1
let cu = ($yi0010 - $yi0000) / w / r
let coff = cu * (1 - r)
let yu = ($yr0010 - $yr0000) + j($yi0010 - $yi0000 + w * coff)
let tau = real(1 / yu) * cu * 1e9
let cu = cu * 1e12
let coff = coff * 1e12
echo "cunit_pf_1 = $&cu"
echo "coff_pf_1 = $&coff"
echo "ron_c_ns_1 = $&tau"
let r = $r0
let cu = ($yi0001 - $yi0000) / w / r
let coff = cu * (1 - r)
let yu = ($yr0001 - $yr0000) + j($yi0001 - $yi0000 + w * coff)
let tau = real(1 / yu) * cu * 1e9
let cu = cu * 1e12
let coff = coff * 1e12
echo "cunit_pf_0 = $&cu"
echo "coff_pf_0 = $&coff"
echo "ron_c_ns_0 = $&tau"
.endc
.end
