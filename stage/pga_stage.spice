* pga_stage: boost OTA, gain network, flexible op-amp, offset loop and bias
* wire loads of the runs between the blocks are estimates; wire scales all of them
.subckt pga_stage inp inn outp outn ibias en dc_rst dc_wide
+ att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd vss wire=1

xbias ibias en vcm ib_ota ib_foa ib_dc vdd vss pga_bias

xota inp inn pp pn fp fn att vcm ib_ota en vdd vss pga_ota

xrnet pp pn xsp xsn outp outn tap5 tap4 tap3 tap2 tap1 tap0 vdd vss pga_rnet

xfoa xsp xsn outp outn pp pn sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0
+ vcm ib_foa en vdd vss pga_foa

xdcoc outp outn fp fn dc_wide dc_rst tap5 tap4 tap3 tap2 tap1 tap0 vcm ib_dc en vdd vss pga_dcoc

* The drawn core (pga_foa, extracted) carries P over its Cpn arrays (46 fF a side in the extraction), X up
* to the pairs' gates (16 fF) and keeps P and X apart inside it (no coupling extracted); what stays here
* are estimates of the runs between the undrawn blocks and the core's pins.
* P: about 60 um of Metal2 from the OTA to the core's pin and on to the entry switches, 0.15 fF/um
cwire_pp pp vss {9f*wire}
cwire_pn pn vss {9f*wire}
* X: about 40 um of minimum Metal2 from the sense switches to the core's pins, 0.12 fF/um
cwire_xsp xsp vss {5f*wire}
cwire_xsn xsn vss {5f*wire}
* P to X: the two runs side by side over about 30 um outside the core, 0.05 fF/um of coupling
cwire_pxp pp xsp {1.5f*wire}
cwire_pxn pn xsn {1.5f*wire}
* outputs: about 200 um each to the string, the offset loop and the pins, 0.15 fF/um
cwire_outp outp vss {30f*wire}
cwire_outn outn vss {30f*wire}
.ends pga_stage
