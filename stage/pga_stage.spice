* pga_stage: boost OTA, gain network, flexible op-amp, offset loop and bias
* wire loads are estimates until pga_foa is drawn; wire scales all of them
.subckt pga_stage inp inn outp outn ibias en dc_rst dc_wide
+ att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd vss wire=1

xbias ibias en vcm ib_ota ib_foa ib_dc vdd vss pga_bias

xota inp inn pp pn fp fn att vcm ib_ota en vdd vss pga_ota

xrnet pp pn xsp xsn outp outn tap5 tap4 tap3 tap2 tap1 tap0 vdd vss pga_rnet

xfoa xsp xsn outp outn pp pn sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0
+ vcm ib_foa en vdd vss pga_foa

xdcoc outp outn fp fn dc_wide dc_rst tap5 tap4 tap3 tap2 tap1 tap0 vcm ib_dc en vdd vss pga_dcoc

* P: about 120 um of Metal2 from the OTA over the Cpn array to the entry switches, 0.15 fF/um
cwire_pp pp vss {18f*wire}
cwire_pn pn vss {18f*wire}
* X: about 80 um of minimum Metal2 from the sense switches to the FOA gates, 0.12 fF/um
cwire_xsp xsp vss {10f*wire}
cwire_xsn xsn vss {10f*wire}
* P to X: the two runs side by side over 60 um, 0.05 fF/um of coupling
cwire_pxp pp xsp {3f*wire}
cwire_pxn pn xsn {3f*wire}
* outputs: about 200 um each to the string, the offset loop and the pins, 0.15 fF/um
cwire_outp outp vss {30f*wire}
cwire_outn outn vss {30f*wire}
.ends pga_stage
