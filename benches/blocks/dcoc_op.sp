dcoc_op: the offset loop's operating point in the stage, 20 dB, narrow loop: folding nodes, integrator, saturation margins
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
let fp_v = v(xdut.xstage.fp)
let fn_v = v(xdut.xstage.fn)
let ap_v = v(xdut.xstage.xdcoc.ap)
let y_cm_v = (v(xdut.xstage.xdcoc.yp) + v(xdut.xstage.xdcoc.yn))/2
let sm_v = v(xdut.xstage.xdcoc.sm)
let i_fp_ua = @n.xdut.xstage.xdcoc.xmgp.nsg13_lv_nmos[ids]*1e6
let i_pc_ua = @n.xdut.xstage.xota.xmpc1.nsg13_lv_pmos[ids]*1e6
let i_mnf_ua = @n.xdut.xstage.xota.xmnf1.nsg13_lv_nmos[ids]*1e6
let vos_mv = (v(outp) - v(outn))*1000
print fp_v fn_v ap_v y_cm_v sm_v i_fp_ua i_pc_ua i_mnf_ua vos_mv
let worst = 1
set wname = none
foreach d xmb1 xm1p xm1n xmkp xmkn xmt1 xmt2 xmq1 xmq2 xmq3 xmq4 xmqt1 xmqt2 xmgp xmgn xmtp xmtn xmirn xmht xmh3
  let m = @n.xdut.xstage.xdcoc.{$d}.nsg13_lv_nmos[vds] - @n.xdut.xstage.xdcoc.{$d}.nsg13_lv_nmos[vdss]
  echo margin_$d = $&m
  if m < worst
    let worst = m
    set wname = $d
  end
end
foreach d xmlp xmln xmcm xmir
  let m = @n.xdut.xstage.xdcoc.{$d}.nsg13_lv_pmos[vds] - @n.xdut.xstage.xdcoc.{$d}.nsg13_lv_pmos[vdss]
  echo margin_$d = $&m
  if m < worst
    let worst = m
    set wname = $d
  end
end
let sat_margin_v = worst
print sat_margin_v
echo worst_device = $wname
* diodes: vds = vgs, saturated by construction; printed, not judged
let diode_margin_v = @n.xdut.xstage.xdcoc.xmrep.nsg13_lv_nmos[vds] - @n.xdut.xstage.xdcoc.xmrep.nsg13_lv_nmos[vdss]
print diode_margin_v
.endc
.end
