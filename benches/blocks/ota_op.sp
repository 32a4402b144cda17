ota_op: the OTA's operating point in the stage, 20 dB, full setting, narrow loop: nodes, branch currents and the saturation margin of each analog device
.include ../../stage/pga_stage.spice
.include ../pga_fixture.spice
.include ../ctrl_words.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vsp sp cm 0
vsn sn cm 0
ven en_s 0 {vdd}
ren en_s en 1k
rrst dc_rst 0 1k
rwide dc_wide 0 1k
xw att tap5 tap4 tap3 tap2 tap1 tap0 sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0
+ vdd 0 pga_words_g10_bw15
xdut sp sn outp outn en dc_rst dc_wide att tap5 tap4 tap3 tap2 tap1 tap0
+ sec3 sec2 sec1 sec0 cc3 cc2 cc1 cc0 cpn3 cpn2 cpn1 cpn0 vdd 0 pga_tb

.control
set num_threads=1
op
let p_cm_v = (v(xdut.xstage.pp) + v(xdut.xstage.pn))/2
let fp_v = v(xdut.xstage.fp)
let na_v = v(xdut.xstage.xota.na)
let gna_v = v(xdut.xstage.xota.gna)
let sa_v = v(xdut.xstage.xota.sa)
let ka_v = v(xdut.xstage.xota.ka)
let vns_v = v(xdut.xstage.xota.vns)
let vgc_v = v(xdut.xstage.xota.vgc)
let i_ib_ua = @n.xdut.xstage.xota.xmb0.nsg13_lv_nmos[ids]*1e6
let i_vpx_ua = @n.xdut.xstage.xota.xmb1.nsg13_lv_nmos[ids]*1e6
let i_tail_ua = @n.xdut.xstage.xota.xmt1.nsg13_lv_nmos[ids]*1e6
let i_src_ua = -@n.xdut.xstage.xota.xmps1.nsg13_lv_pmos[ids]*1e6 - @n.xdut.xstage.xota.xmps1b.nsg13_lv_pmos[ids]*1e6
let i_tg_ua = @n.xdut.xstage.xota.xmbt.nsg13_lv_nmos[ids]*1e6
let i_fold_ua = -@n.xdut.xstage.xota.xmpc1.nsg13_lv_pmos[ids]*1e6
let i_sink_ua = @n.xdut.xstage.xota.xmns1.nsg13_lv_nmos[ids]*1e6
let i_cmfb_ua = @n.xdut.xstage.xota.xmnf1.nsg13_lv_nmos[ids]*1e6
let i_dcoc_ua = i_src_ua - i_tail_ua + @n.xdut.xstage.xota.xmpc1.nsg13_lv_pmos[ids]*1e6
let w_v = v(xdut.xstage.xota.w)
let i_mpw_ua = -@n.xdut.xstage.xota.xmpw.nsg13_lv_pmos[ids]*1e6
print i_tg_ua w_v i_mpw_ua p_cm_v fp_v na_v gna_v sa_v ka_v vns_v vgc_v i_ib_ua i_vpx_ua i_dcoc_ua i_tail_ua i_src_ua i_fold_ua i_sink_ua i_cmfb_ua
foreach d xm1 xmci1 xmt1 xmnc1 xmns1 xmnf1 xmq1 xmq2 xmta xmxl1 xmnd xmnw
  let m = @n.xdut.xstage.xota.{$d}.nsg13_lv_nmos[vds] - @n.xdut.xstage.xota.{$d}.nsg13_lv_nmos[vdss]
  echo margin_$d = $&m
end
foreach d xmps1 xmps1b xmpc1 xmxt1 xmxa1 xmxb1 xmcm xmcd xmpw xmcw1
  let m = @n.xdut.xstage.xota.{$d}.nsg13_lv_pmos[vds] - @n.xdut.xstage.xota.{$d}.nsg13_lv_pmos[vdss]
  echo margin_$d = $&m
end
.endc
.end
