stab: loop gain and phase margin of every feedback loop of the stage, by Tian's method
* benches/stab.py breaks each loop with a 0 V source in series and a 0 A source into the driving side, in
* its copy of the netlist (stab_netlist.spice); neither carries DC, so the operating point is that of the
* closed loops, and each loop is read from one voltage-injection and one current-injection run
.include stab_netlist.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ven en_s 0 {vdd}
ren en_s en 1k
vrst rst_s 0 0
rrst rst_s dc_rst 1k
vwide wide_s 0 0
rwide wide_s dc_wide 1k
xw att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0
+ vdd 0 {words}
xdut cm cm outp outn en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_tb
.control
set num_threads=1
{runs}
.endc
.end
