* stage/pga_stage.spice with pga_foa on its own supply and enable, ammeters in its x pins, wire loads as there
.subckt foa_nbr inp inn outp outn ibias en en_foa dc_rst dc_wide
+ att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0
+ cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd vdd_foa vss
xbias ibias en vcm ib_ota ib_foa ib_dc vdd vss pga_bias
xota inp inn pp pn fp fn att vcm ib_ota en vdd vss pga_ota
xrnet pp pn xsp xsn outp outn tap5 tap4 tap3 tap2 tap1 tap0 vss vss vss vss vss vdd vss pga_rnet
vxp xsp xfp 0
vxn xsn xfn 0
xfoa xfp xfn outp outn pp pn sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0
+ vcm ib_foa en_foa vdd_foa vss pga_foa
xdcoc outp outn pp pn dc_wide dc_rst tap5 tap4 tap3 tap2 tap1 tap0 vss vss vss vss vss
+ vcm ib_dc en vdd vss pga_dcoc
cwire_pp pp vss 18f
cwire_pn pn vss 18f
cwire_xsp xsp vss 10f
cwire_xsn xsn vss 10f
cwire_pxp pp xsp 3f
cwire_pxn pn xsn 3f
cwire_outp outp vss 30f
cwire_outn outn vss 30f
.ends foa_nbr
