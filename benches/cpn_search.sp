cpn_search: response of every Cpn code at each tap and section group, for the Cc and Cpn table
.include ../stage/pga_stage.spice
.include pga_fixture.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5

* tap, section and Miller sources, set by the loop below; each stage takes every control line through its own
* 1 kOhm (stage_lines): through one shared resistor the stages' operating points were coupled and gmin
* stepping converged far more slowly (benches/gain.sp)
vtap5 tap5_s 0 0
vtap4 tap4_s 0 0
vtap3 tap3_s 0 0
vtap2 tap2_s 0 0
vtap1 tap1_s 0 0
vtap0 tap0_s 0 0
vsec3 sec3_s 0 0
vsec2 sec2_s 0 0
vsec1 sec1_s 0 0
vsec0 sec0_s 0 0
vcc3 cc3_s 0 0
vcc2 cc2_s 0 0
vcc1 cc1_s 0 0
vcc0 cc0_s 0 0

.subckt stage_lines tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 vdd vss
ren en vdd 1k
rrst dc_rst vss 1k
rwide dc_wide vss 1k
ratt att vss 1k
rtap5 tap5_s tap5 1k
rtap4 tap4_s tap4 1k
rtap3 tap3_s tap3 1k
rtap2 tap2_s tap2 1k
rtap1 tap1_s tap1 1k
rtap0 tap0_s tap0 1k
rsec3 sec3_s sec3 1k
rsec2 sec2_s sec2 1k
rsec1 sec1_s sec1 1k
rsec0 sec0_s sec0 1k
rcc3 cc3_s cc3 1k
rcc2 cc2_s cc2 1k
rcc1 cc1_s cc1 1k
rcc0 cc0_s cc0 1k
.ends stage_lines

* one stage for each cpn code
rcpn3_0 cpn3_0 0 1k
rcpn2_0 cpn2_0 0 1k
rcpn1_0 cpn1_0 0 1k
rcpn0_0 cpn0_0 0 1k
xl0 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_0 dc_rst_0 dc_wide_0 att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0 cc3_0 cc2_0 cc1_0 cc0_0 vdd 0 stage_lines
xdut0 sp sn outp0 outn0 en_0 dc_rst_0 dc_wide_0 att_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 sec3_0 sec2_0 sec1_0 sec0_0
+ cc3_0 cc2_0 cc1_0 cc0_0 cpn3_0 cpn2_0 cpn1_0 cpn0_0 vdd 0 pga_tb
rcpn3_1 cpn3_1 0 1k
rcpn2_1 cpn2_1 0 1k
rcpn1_1 cpn1_1 0 1k
rcpn0_1 cpn0_1 vdd 1k
xl1 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_1 dc_rst_1 dc_wide_1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1 cc3_1 cc2_1 cc1_1 cc0_1 vdd 0 stage_lines
xdut1 sp sn outp1 outn1 en_1 dc_rst_1 dc_wide_1 att_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 sec3_1 sec2_1 sec1_1 sec0_1
+ cc3_1 cc2_1 cc1_1 cc0_1 cpn3_1 cpn2_1 cpn1_1 cpn0_1 vdd 0 pga_tb
rcpn3_2 cpn3_2 0 1k
rcpn2_2 cpn2_2 0 1k
rcpn1_2 cpn1_2 vdd 1k
rcpn0_2 cpn0_2 0 1k
xl2 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_2 dc_rst_2 dc_wide_2 att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2 cc3_2 cc2_2 cc1_2 cc0_2 vdd 0 stage_lines
xdut2 sp sn outp2 outn2 en_2 dc_rst_2 dc_wide_2 att_2 tap5_2 tap4_2 tap3_2 tap2_2 tap1_2 tap0_2 sec3_2 sec2_2 sec1_2 sec0_2
+ cc3_2 cc2_2 cc1_2 cc0_2 cpn3_2 cpn2_2 cpn1_2 cpn0_2 vdd 0 pga_tb
rcpn3_3 cpn3_3 0 1k
rcpn2_3 cpn2_3 0 1k
rcpn1_3 cpn1_3 vdd 1k
rcpn0_3 cpn0_3 vdd 1k
xl3 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_3 dc_rst_3 dc_wide_3 att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3 sec3_3 sec2_3 sec1_3 sec0_3 cc3_3 cc2_3 cc1_3 cc0_3 vdd 0 stage_lines
xdut3 sp sn outp3 outn3 en_3 dc_rst_3 dc_wide_3 att_3 tap5_3 tap4_3 tap3_3 tap2_3 tap1_3 tap0_3 sec3_3 sec2_3 sec1_3 sec0_3
+ cc3_3 cc2_3 cc1_3 cc0_3 cpn3_3 cpn2_3 cpn1_3 cpn0_3 vdd 0 pga_tb
rcpn3_4 cpn3_4 0 1k
rcpn2_4 cpn2_4 vdd 1k
rcpn1_4 cpn1_4 0 1k
rcpn0_4 cpn0_4 0 1k
xl4 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_4 dc_rst_4 dc_wide_4 att_4 tap5_4 tap4_4 tap3_4 tap2_4 tap1_4 tap0_4 sec3_4 sec2_4 sec1_4 sec0_4 cc3_4 cc2_4 cc1_4 cc0_4 vdd 0 stage_lines
xdut4 sp sn outp4 outn4 en_4 dc_rst_4 dc_wide_4 att_4 tap5_4 tap4_4 tap3_4 tap2_4 tap1_4 tap0_4 sec3_4 sec2_4 sec1_4 sec0_4
+ cc3_4 cc2_4 cc1_4 cc0_4 cpn3_4 cpn2_4 cpn1_4 cpn0_4 vdd 0 pga_tb
rcpn3_5 cpn3_5 0 1k
rcpn2_5 cpn2_5 vdd 1k
rcpn1_5 cpn1_5 0 1k
rcpn0_5 cpn0_5 vdd 1k
xl5 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_5 dc_rst_5 dc_wide_5 att_5 tap5_5 tap4_5 tap3_5 tap2_5 tap1_5 tap0_5 sec3_5 sec2_5 sec1_5 sec0_5 cc3_5 cc2_5 cc1_5 cc0_5 vdd 0 stage_lines
xdut5 sp sn outp5 outn5 en_5 dc_rst_5 dc_wide_5 att_5 tap5_5 tap4_5 tap3_5 tap2_5 tap1_5 tap0_5 sec3_5 sec2_5 sec1_5 sec0_5
+ cc3_5 cc2_5 cc1_5 cc0_5 cpn3_5 cpn2_5 cpn1_5 cpn0_5 vdd 0 pga_tb
rcpn3_6 cpn3_6 0 1k
rcpn2_6 cpn2_6 vdd 1k
rcpn1_6 cpn1_6 vdd 1k
rcpn0_6 cpn0_6 0 1k
xl6 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_6 dc_rst_6 dc_wide_6 att_6 tap5_6 tap4_6 tap3_6 tap2_6 tap1_6 tap0_6 sec3_6 sec2_6 sec1_6 sec0_6 cc3_6 cc2_6 cc1_6 cc0_6 vdd 0 stage_lines
xdut6 sp sn outp6 outn6 en_6 dc_rst_6 dc_wide_6 att_6 tap5_6 tap4_6 tap3_6 tap2_6 tap1_6 tap0_6 sec3_6 sec2_6 sec1_6 sec0_6
+ cc3_6 cc2_6 cc1_6 cc0_6 cpn3_6 cpn2_6 cpn1_6 cpn0_6 vdd 0 pga_tb
rcpn3_7 cpn3_7 0 1k
rcpn2_7 cpn2_7 vdd 1k
rcpn1_7 cpn1_7 vdd 1k
rcpn0_7 cpn0_7 vdd 1k
xl7 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_7 dc_rst_7 dc_wide_7 att_7 tap5_7 tap4_7 tap3_7 tap2_7 tap1_7 tap0_7 sec3_7 sec2_7 sec1_7 sec0_7 cc3_7 cc2_7 cc1_7 cc0_7 vdd 0 stage_lines
xdut7 sp sn outp7 outn7 en_7 dc_rst_7 dc_wide_7 att_7 tap5_7 tap4_7 tap3_7 tap2_7 tap1_7 tap0_7 sec3_7 sec2_7 sec1_7 sec0_7
+ cc3_7 cc2_7 cc1_7 cc0_7 cpn3_7 cpn2_7 cpn1_7 cpn0_7 vdd 0 pga_tb
rcpn3_8 cpn3_8 vdd 1k
rcpn2_8 cpn2_8 0 1k
rcpn1_8 cpn1_8 0 1k
rcpn0_8 cpn0_8 0 1k
xl8 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_8 dc_rst_8 dc_wide_8 att_8 tap5_8 tap4_8 tap3_8 tap2_8 tap1_8 tap0_8 sec3_8 sec2_8 sec1_8 sec0_8 cc3_8 cc2_8 cc1_8 cc0_8 vdd 0 stage_lines
xdut8 sp sn outp8 outn8 en_8 dc_rst_8 dc_wide_8 att_8 tap5_8 tap4_8 tap3_8 tap2_8 tap1_8 tap0_8 sec3_8 sec2_8 sec1_8 sec0_8
+ cc3_8 cc2_8 cc1_8 cc0_8 cpn3_8 cpn2_8 cpn1_8 cpn0_8 vdd 0 pga_tb
rcpn3_9 cpn3_9 vdd 1k
rcpn2_9 cpn2_9 0 1k
rcpn1_9 cpn1_9 0 1k
rcpn0_9 cpn0_9 vdd 1k
xl9 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_9 dc_rst_9 dc_wide_9 att_9 tap5_9 tap4_9 tap3_9 tap2_9 tap1_9 tap0_9 sec3_9 sec2_9 sec1_9 sec0_9 cc3_9 cc2_9 cc1_9 cc0_9 vdd 0 stage_lines
xdut9 sp sn outp9 outn9 en_9 dc_rst_9 dc_wide_9 att_9 tap5_9 tap4_9 tap3_9 tap2_9 tap1_9 tap0_9 sec3_9 sec2_9 sec1_9 sec0_9
+ cc3_9 cc2_9 cc1_9 cc0_9 cpn3_9 cpn2_9 cpn1_9 cpn0_9 vdd 0 pga_tb
rcpn3_10 cpn3_10 vdd 1k
rcpn2_10 cpn2_10 0 1k
rcpn1_10 cpn1_10 vdd 1k
rcpn0_10 cpn0_10 0 1k
xl10 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_10 dc_rst_10 dc_wide_10 att_10 tap5_10 tap4_10 tap3_10 tap2_10 tap1_10 tap0_10 sec3_10 sec2_10 sec1_10 sec0_10 cc3_10 cc2_10 cc1_10 cc0_10 vdd 0 stage_lines
xdut10 sp sn outp10 outn10 en_10 dc_rst_10 dc_wide_10 att_10 tap5_10 tap4_10 tap3_10 tap2_10 tap1_10 tap0_10 sec3_10 sec2_10 sec1_10 sec0_10
+ cc3_10 cc2_10 cc1_10 cc0_10 cpn3_10 cpn2_10 cpn1_10 cpn0_10 vdd 0 pga_tb
rcpn3_11 cpn3_11 vdd 1k
rcpn2_11 cpn2_11 0 1k
rcpn1_11 cpn1_11 vdd 1k
rcpn0_11 cpn0_11 vdd 1k
xl11 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_11 dc_rst_11 dc_wide_11 att_11 tap5_11 tap4_11 tap3_11 tap2_11 tap1_11 tap0_11 sec3_11 sec2_11 sec1_11 sec0_11 cc3_11 cc2_11 cc1_11 cc0_11 vdd 0 stage_lines
xdut11 sp sn outp11 outn11 en_11 dc_rst_11 dc_wide_11 att_11 tap5_11 tap4_11 tap3_11 tap2_11 tap1_11 tap0_11 sec3_11 sec2_11 sec1_11 sec0_11
+ cc3_11 cc2_11 cc1_11 cc0_11 cpn3_11 cpn2_11 cpn1_11 cpn0_11 vdd 0 pga_tb
rcpn3_12 cpn3_12 vdd 1k
rcpn2_12 cpn2_12 vdd 1k
rcpn1_12 cpn1_12 0 1k
rcpn0_12 cpn0_12 0 1k
xl12 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_12 dc_rst_12 dc_wide_12 att_12 tap5_12 tap4_12 tap3_12 tap2_12 tap1_12 tap0_12 sec3_12 sec2_12 sec1_12 sec0_12 cc3_12 cc2_12 cc1_12 cc0_12 vdd 0 stage_lines
xdut12 sp sn outp12 outn12 en_12 dc_rst_12 dc_wide_12 att_12 tap5_12 tap4_12 tap3_12 tap2_12 tap1_12 tap0_12 sec3_12 sec2_12 sec1_12 sec0_12
+ cc3_12 cc2_12 cc1_12 cc0_12 cpn3_12 cpn2_12 cpn1_12 cpn0_12 vdd 0 pga_tb
rcpn3_13 cpn3_13 vdd 1k
rcpn2_13 cpn2_13 vdd 1k
rcpn1_13 cpn1_13 0 1k
rcpn0_13 cpn0_13 vdd 1k
xl13 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_13 dc_rst_13 dc_wide_13 att_13 tap5_13 tap4_13 tap3_13 tap2_13 tap1_13 tap0_13 sec3_13 sec2_13 sec1_13 sec0_13 cc3_13 cc2_13 cc1_13 cc0_13 vdd 0 stage_lines
xdut13 sp sn outp13 outn13 en_13 dc_rst_13 dc_wide_13 att_13 tap5_13 tap4_13 tap3_13 tap2_13 tap1_13 tap0_13 sec3_13 sec2_13 sec1_13 sec0_13
+ cc3_13 cc2_13 cc1_13 cc0_13 cpn3_13 cpn2_13 cpn1_13 cpn0_13 vdd 0 pga_tb
rcpn3_14 cpn3_14 vdd 1k
rcpn2_14 cpn2_14 vdd 1k
rcpn1_14 cpn1_14 vdd 1k
rcpn0_14 cpn0_14 0 1k
xl14 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_14 dc_rst_14 dc_wide_14 att_14 tap5_14 tap4_14 tap3_14 tap2_14 tap1_14 tap0_14 sec3_14 sec2_14 sec1_14 sec0_14 cc3_14 cc2_14 cc1_14 cc0_14 vdd 0 stage_lines
xdut14 sp sn outp14 outn14 en_14 dc_rst_14 dc_wide_14 att_14 tap5_14 tap4_14 tap3_14 tap2_14 tap1_14 tap0_14 sec3_14 sec2_14 sec1_14 sec0_14
+ cc3_14 cc2_14 cc1_14 cc0_14 cpn3_14 cpn2_14 cpn1_14 cpn0_14 vdd 0 pga_tb
rcpn3_15 cpn3_15 vdd 1k
rcpn2_15 cpn2_15 vdd 1k
rcpn1_15 cpn1_15 vdd 1k
rcpn0_15 cpn0_15 vdd 1k
xl15 tap5_s tap4_s tap3_s tap2_s tap1_s tap0_s sec3_s sec2_s sec1_s sec0_s cc3_s cc2_s cc1_s cc0_s en_15 dc_rst_15 dc_wide_15 att_15 tap5_15 tap4_15 tap3_15 tap2_15 tap1_15 tap0_15 sec3_15 sec2_15 sec1_15 sec0_15 cc3_15 cc2_15 cc1_15 cc0_15 vdd 0 stage_lines
xdut15 sp sn outp15 outn15 en_15 dc_rst_15 dc_wide_15 att_15 tap5_15 tap4_15 tap3_15 tap2_15 tap1_15 tap0_15 sec3_15 sec2_15 sec1_15 sec0_15
+ cc3_15 cc2_15 cc1_15 cc0_15 cpn3_15 cpn2_15 cpn1_15 cpn0_15 vdd 0 pga_tb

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
* with the Miller code that pga_ctrl sets (rtl/pga_ctrl_pkg.sv, miller_for: 3 for one unit, else units + 6, at most 15)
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
  if units eq 1
    let miller = 3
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
