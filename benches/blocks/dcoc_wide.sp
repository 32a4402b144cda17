dcoc_wide: wide offset-loop cut-off of the stage on each tap (gain codes 5 to 10), dc_wide held high
.include ../../stage/pga_stage.spice
.include ../pga_fixture.spice
.include ../ctrl_words.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
ven en_s 0 {vdd}
ren en_s en 1k
rrst dc_rst 0 1k
vwide wide_s 0 {vdd}
rwide wide_s dc_wide 1k
xw0 att_0 t5_0 t4_0 t3_0 t2_0 t1_0 t0_0 s3_0 s2_0 s1_0 s0_0 c3_0 c2_0 c1_0 c0_0 p3_0 p2_0 p1_0 p0_0 vdd 0 pga_words_g5_bw15
xd0 sp sn op0 on0 en dc_rst dc_wide att_0 t5_0 t4_0 t3_0 t2_0 t1_0 t0_0 s3_0 s2_0 s1_0 s0_0 c3_0 c2_0 c1_0 c0_0 p3_0 p2_0 p1_0 p0_0 vdd 0 pga_tb
xw1 att_1 t5_1 t4_1 t3_1 t2_1 t1_1 t0_1 s3_1 s2_1 s1_1 s0_1 c3_1 c2_1 c1_1 c0_1 p3_1 p2_1 p1_1 p0_1 vdd 0 pga_words_g6_bw15
xd1 sp sn op1 on1 en dc_rst dc_wide att_1 t5_1 t4_1 t3_1 t2_1 t1_1 t0_1 s3_1 s2_1 s1_1 s0_1 c3_1 c2_1 c1_1 c0_1 p3_1 p2_1 p1_1 p0_1 vdd 0 pga_tb
xw2 att_2 t5_2 t4_2 t3_2 t2_2 t1_2 t0_2 s3_2 s2_2 s1_2 s0_2 c3_2 c2_2 c1_2 c0_2 p3_2 p2_2 p1_2 p0_2 vdd 0 pga_words_g7_bw15
xd2 sp sn op2 on2 en dc_rst dc_wide att_2 t5_2 t4_2 t3_2 t2_2 t1_2 t0_2 s3_2 s2_2 s1_2 s0_2 c3_2 c2_2 c1_2 c0_2 p3_2 p2_2 p1_2 p0_2 vdd 0 pga_tb
xw3 att_3 t5_3 t4_3 t3_3 t2_3 t1_3 t0_3 s3_3 s2_3 s1_3 s0_3 c3_3 c2_3 c1_3 c0_3 p3_3 p2_3 p1_3 p0_3 vdd 0 pga_words_g8_bw15
xd3 sp sn op3 on3 en dc_rst dc_wide att_3 t5_3 t4_3 t3_3 t2_3 t1_3 t0_3 s3_3 s2_3 s1_3 s0_3 c3_3 c2_3 c1_3 c0_3 p3_3 p2_3 p1_3 p0_3 vdd 0 pga_tb
xw4 att_4 t5_4 t4_4 t3_4 t2_4 t1_4 t0_4 s3_4 s2_4 s1_4 s0_4 c3_4 c2_4 c1_4 c0_4 p3_4 p2_4 p1_4 p0_4 vdd 0 pga_words_g9_bw15
xd4 sp sn op4 on4 en dc_rst dc_wide att_4 t5_4 t4_4 t3_4 t2_4 t1_4 t0_4 s3_4 s2_4 s1_4 s0_4 c3_4 c2_4 c1_4 c0_4 p3_4 p2_4 p1_4 p0_4 vdd 0 pga_tb
xw5 att_5 t5_5 t4_5 t3_5 t2_5 t1_5 t0_5 s3_5 s2_5 s1_5 s0_5 c3_5 c2_5 c1_5 c0_5 p3_5 p2_5 p1_5 p0_5 vdd 0 pga_words_g10_bw15
xd5 sp sn op5 on5 en dc_rst dc_wide att_5 t5_5 t4_5 t3_5 t2_5 t1_5 t0_5 s3_5 s2_5 s1_5 s0_5 c3_5 c2_5 c1_5 c0_5 p3_5 p2_5 p1_5 p0_5 vdd 0 pga_tb
.control
set num_threads=1
op
let wg_v = v(xd5.xstage.xdcoc.wg)
print wg_v
ac dec 40 1k 5meg
foreach k 0 1 2 3 4 5
  let g = mag(v(op{$k}) - v(on{$k}))
  meas ac gref find g at=3meg
  let lvl = gref/sqrt(2)
  meas ac fw when g = lvl rise=1
  let f_wide_khz_tap{$k} = fw/1000
  print f_wide_khz_tap{$k}
end
.endc
.end
