cpn_search: response of every Cpn code at each tap and section group, for the Cc and Cpn table
.include ../stage/pga_stage.spice
.include pga_fixture.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
ren en vdd 1k
rrst dc_rst 0 1k
rwide dc_wide 0 1k
ratt att 0 1k

* tap, section and Miller lines, set by the loop below and shared by the sixteen stages
vtap5 tap5_s 0 0
rtap5 tap5_s tap5 1k
vtap4 tap4_s 0 0
rtap4 tap4_s tap4 1k
vtap3 tap3_s 0 0
rtap3 tap3_s tap3 1k
vtap2 tap2_s 0 0
rtap2 tap2_s tap2 1k
vtap1 tap1_s 0 0
rtap1 tap1_s tap1 1k
vtap0 tap0_s 0 0
rtap0 tap0_s tap0 1k
vsec3 sec3_s 0 0
rsec3 sec3_s sec3 1k
vsec2 sec2_s 0 0
rsec2 sec2_s sec2 1k
vsec1 sec1_s 0 0
rsec1 sec1_s sec1 1k
vsec0 sec0_s 0 0
rsec0 sec0_s sec0 1k
vcc3 cc3_s 0 0
rcc3 cc3_s cc3 1k
vcc2 cc2_s 0 0
rcc2 cc2_s cc2 1k
vcc1 cc1_s 0 0
rcc1 cc1_s cc1 1k
vcc0 cc0_s 0 0
rcc0 cc0_s cc0 1k

* one stage for each cpn code
rcpn3_0 cpn3_0 0 1k
rcpn2_0 cpn2_0 0 1k
rcpn1_0 cpn1_0 0 1k
rcpn0_0 cpn0_0 0 1k
xdut0 sp sn outp0 outn0 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_tb
rcpn3_1 cpn3_1 0 1k
rcpn2_1 cpn2_1 0 1k
rcpn1_1 cpn1_1 0 1k
rcpn0_1 cpn0_1 vdd 1k
xdut1 sp sn outp1 outn1 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_tb
rcpn3_2 cpn3_2 0 1k
rcpn2_2 cpn2_2 0 1k
rcpn1_2 cpn1_2 vdd 1k
rcpn0_2 cpn0_2 0 1k
xdut2 sp sn outp2 outn2 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_tb
rcpn3_3 cpn3_3 0 1k
rcpn2_3 cpn2_3 0 1k
rcpn1_3 cpn1_3 vdd 1k
rcpn0_3 cpn0_3 vdd 1k
xdut3 sp sn outp3 outn3 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 pga_tb
rcpn3_4 cpn3_4 0 1k
rcpn2_4 cpn2_4 vdd 1k
rcpn1_4 cpn1_4 0 1k
rcpn0_4 cpn0_4 0 1k
xdut4 sp sn outp4 outn4 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd 0 pga_tb
rcpn3_5 cpn3_5 0 1k
rcpn2_5 cpn2_5 vdd 1k
rcpn1_5 cpn1_5 0 1k
rcpn0_5 cpn0_5 vdd 1k
xdut5 sp sn outp5 outn5 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_5 cpn2_5 cpn1_5 cpn0_5 vdd 0 pga_tb
rcpn3_6 cpn3_6 0 1k
rcpn2_6 cpn2_6 vdd 1k
rcpn1_6 cpn1_6 vdd 1k
rcpn0_6 cpn0_6 0 1k
xdut6 sp sn outp6 outn6 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_6 cpn2_6 cpn1_6 cpn0_6 vdd 0 pga_tb
rcpn3_7 cpn3_7 0 1k
rcpn2_7 cpn2_7 vdd 1k
rcpn1_7 cpn1_7 vdd 1k
rcpn0_7 cpn0_7 vdd 1k
xdut7 sp sn outp7 outn7 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_7 cpn2_7 cpn1_7 cpn0_7 vdd 0 pga_tb
rcpn3_8 cpn3_8 vdd 1k
rcpn2_8 cpn2_8 0 1k
rcpn1_8 cpn1_8 0 1k
rcpn0_8 cpn0_8 0 1k
xdut8 sp sn outp8 outn8 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_8 cpn2_8 cpn1_8 cpn0_8 vdd 0 pga_tb
rcpn3_9 cpn3_9 vdd 1k
rcpn2_9 cpn2_9 0 1k
rcpn1_9 cpn1_9 0 1k
rcpn0_9 cpn0_9 vdd 1k
xdut9 sp sn outp9 outn9 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_9 cpn2_9 cpn1_9 cpn0_9 vdd 0 pga_tb
rcpn3_10 cpn3_10 vdd 1k
rcpn2_10 cpn2_10 0 1k
rcpn1_10 cpn1_10 vdd 1k
rcpn0_10 cpn0_10 0 1k
xdut10 sp sn outp10 outn10 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_10 cpn2_10 cpn1_10 cpn0_10 vdd 0 pga_tb
rcpn3_11 cpn3_11 vdd 1k
rcpn2_11 cpn2_11 0 1k
rcpn1_11 cpn1_11 vdd 1k
rcpn0_11 cpn0_11 vdd 1k
xdut11 sp sn outp11 outn11 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_11 cpn2_11 cpn1_11 cpn0_11 vdd 0 pga_tb
rcpn3_12 cpn3_12 vdd 1k
rcpn2_12 cpn2_12 vdd 1k
rcpn1_12 cpn1_12 0 1k
rcpn0_12 cpn0_12 0 1k
xdut12 sp sn outp12 outn12 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_12 cpn2_12 cpn1_12 cpn0_12 vdd 0 pga_tb
rcpn3_13 cpn3_13 vdd 1k
rcpn2_13 cpn2_13 vdd 1k
rcpn1_13 cpn1_13 0 1k
rcpn0_13 cpn0_13 vdd 1k
xdut13 sp sn outp13 outn13 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_13 cpn2_13 cpn1_13 cpn0_13 vdd 0 pga_tb
rcpn3_14 cpn3_14 vdd 1k
rcpn2_14 cpn2_14 vdd 1k
rcpn1_14 cpn1_14 vdd 1k
rcpn0_14 cpn0_14 0 1k
xdut14 sp sn outp14 outn14 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_14 cpn2_14 cpn1_14 cpn0_14 vdd 0 pga_tb
rcpn3_15 cpn3_15 vdd 1k
rcpn2_15 cpn2_15 vdd 1k
rcpn1_15 cpn1_15 vdd 1k
rcpn0_15 cpn0_15 vdd 1k
xdut15 sp sn outp15 outn15 en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3_15 cpn2_15 cpn1_15 cpn0_15 vdd 0 pga_tb

* the first run of the list below (0 for the whole table; 28 for tap 5 alone, `--at first_run=28`)
.param first_run=0
vfirst first_run_n 0 {first_run}

.control
* only the outputs are kept, and each run's plot is dropped after it is written: 39 runs of sixteen
* stages with every node kept outgrew ngspice's data limit (6.6 GB) and died at run 15
save outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 outp6 outn6 outp7 outn7 outp8 outn8 outp9 outn9 outp10 outn10 outp11 outn11 outp12 outn12 outp13 outn13 outp14 outn14 outp15 outn15
set num_threads=1
set appendwrite
* each tap at both ends of each section group that pga_ctrl allows it (at least 4, 8, 3, 2, 2, 1 units),
* with the Miller code at units + 6 (at most 15), as pga_ctrl sets it (rtl/pga_ctrl_pkg.sv, miller_for)
compose taps values 0 0 0 0 0 1 1 1 2 2 2 2 2 2 3 3 3 3 3 3 3 4 4 4 4 4 4 4 5 5 5 5 5 5 5 5
compose counts values 4 7 8 14 15 8 14 15 3 4 7 8 14 15 2 3 4 7 8 14 15 2 3 4 7 8 14 15 1 2 3 4 7 8 14 15
let supply = @vdd[dc]
let run = @vfirst[dc]
while run < 36
  let tap = taps[run]
  let units = counts[run]
  let miller = units + 6
  if miller > 15
    let miller = 15
  end
  let bit = supply*(tap eq 0)
  alter @vtap0[dc] = $&bit
  let bit = supply*(tap eq 1)
  alter @vtap1[dc] = $&bit
  let bit = supply*(tap eq 2)
  alter @vtap2[dc] = $&bit
  let bit = supply*(tap eq 3)
  alter @vtap3[dc] = $&bit
  let bit = supply*(tap eq 4)
  alter @vtap4[dc] = $&bit
  let bit = supply*(tap eq 5)
  alter @vtap5[dc] = $&bit
  let bit = supply*(floor(units/8) - 2*floor(units/16))
  alter @vsec3[dc] = $&bit
  let bit = supply*(floor(units/4) - 2*floor(units/8))
  alter @vsec2[dc] = $&bit
  let bit = supply*(floor(units/2) - 2*floor(units/4))
  alter @vsec1[dc] = $&bit
  let bit = supply*(floor(units/1) - 2*floor(units/2))
  alter @vsec0[dc] = $&bit
  let bit = supply*(floor(miller/8) - 2*floor(miller/16))
  alter @vcc3[dc] = $&bit
  let bit = supply*(floor(miller/4) - 2*floor(miller/8))
  alter @vcc2[dc] = $&bit
  let bit = supply*(floor(miller/2) - 2*floor(miller/4))
  alter @vcc1[dc] = $&bit
  let bit = supply*(floor(miller/1) - 2*floor(miller/2))
  alter @vcc0[dc] = $&bit
  echo "run $&tap $&units"
  ac dec 20 100k 200meg
  wrdata cpn_search.txt mag(v(outp0)-v(outn0)) mag(v(outp1)-v(outn1)) mag(v(outp2)-v(outn2)) mag(v(outp3)-v(outn3)) mag(v(outp4)-v(outn4)) mag(v(outp5)-v(outn5)) mag(v(outp6)-v(outn6)) mag(v(outp7)-v(outn7)) mag(v(outp8)-v(outn8)) mag(v(outp9)-v(outn9)) mag(v(outp10)-v(outn10)) mag(v(outp11)-v(outn11)) mag(v(outp12)-v(outn12)) mag(v(outp13)-v(outn13)) mag(v(outp14)-v(outn14)) mag(v(outp15)-v(outn15))
  setplot const
  destroy all
  let run = run + 1
end
.endc
.end
