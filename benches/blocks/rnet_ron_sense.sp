pga_rnet sense switch (code 5: tap 5 to xsp) on-resistance over the node swing
.include ../../cells/pga_rnet.spice
* corner ss_cold (the budget corner); tt and ss_hot by the lib, temp and vsup lines
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -20
.param vsup=1.08 vcm={vsup/2}
vdd vdd 0 {vsup}
vss vss 0 0
vg10 g10 0 0
vg9 g9 0 0
vg8 g8 0 0
vg7 g7 0 0
vg6 g6 0 0
vg5 g5 0 {vsup}
vg4 g4 0 0
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0
* outputs set the string voltage: swept over vcm +- 0.15 V
voutp outp 0 {vcm}
voutn outn 0 {vcm}
* 1 uA test current through the switch and down the string
ixs 0 xsp 1u
ipp 0 pp 0
ixn 0 xsn 0
ipn 0 pn 0
x1 pp pn xsp xsn outp outn g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 vdd vss pga_rnet
.control
set num_threads=1
op
let vc = v(vdd) / 2
set vcs = "$&vc"
foreach dv -0.15 -0.1 -0.05 0 0.05 0.1 0.15
  let vv = $vcs + $dv
  alter voutp dc = $&vv
  op
  let vnode = v(x1.tp5)
  let ron = (v(xsp) - v(x1.tp5)) / 1u
  echo ron_sense = $&ron  at node = $&vnode
end
.endc
.end
