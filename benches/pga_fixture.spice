* pga_tb: the stage as a bench sees it
* inputs through 100 ohm per side, 1 pF per output for the next stage's input, 10 uA bias current
.subckt pga_tb sp sn outp outn en dc_rst dc_wide
+ att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd vss wire=1
rsp sp inp 100 noisy=0
rsn sn inn 100 noisy=0
ibias vdd ibias 10u
xstage inp inn outp outn ibias en dc_rst dc_wide
+ att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd vss pga_stage wire={wire}
cloadp outp vss 1p
cloadn outn vss 1p
.ends pga_tb
