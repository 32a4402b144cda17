v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=outp}
C {iopin.sym} -600 40 0 0 {name=p2 lab=outn}
C {iopin.sym} -600 80 0 0 {name=p3 lab=fp}
C {iopin.sym} -600 120 0 0 {name=p4 lab=fn}
C {ipin.sym} -600 160 0 0 {name=p5 lab=dc_wide}
C {ipin.sym} -600 200 0 0 {name=p6 lab=dc_rst}
C {ipin.sym} -600 240 0 0 {name=p7 lab=tap5}
C {ipin.sym} -600 280 0 0 {name=p8 lab=tap4}
C {ipin.sym} -600 320 0 0 {name=p9 lab=tap3}
C {ipin.sym} -600 360 0 0 {name=p10 lab=tap2}
C {ipin.sym} -600 400 0 0 {name=p11 lab=tap1}
C {ipin.sym} -600 440 0 0 {name=p12 lab=tap0}
C {ipin.sym} -600 480 0 0 {name=p13 lab=vcm}
C {iopin.sym} -600 520 0 0 {name=p14 lab=ib}
C {ipin.sym} -600 560 0 0 {name=p15 lab=en}
C {iopin.sym} -600 600 0 0 {name=p16 lab=vdd}
C {iopin.sym} -600 640 0 0 {name=p17 lab=vss}
T {junction areas from w, l, ng (kit); rppd body to vss} -600 -80 0 0 0.2 0.2 {}
T {bias from ib, off when en = 0} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ib diode, 10 uA} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB0X l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls ib to vss} 340 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MEI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en inverter} 640 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MEI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 580 100 0 0 {name=l14 lab=en}
C {lab_pin.sym} 620 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MB1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.5 uA to the pmos diode} 940 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 920 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MB2 l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos diode at quarter density: headroom} 1240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MB2X l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls pb to vdd} 1540 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1520 30 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 1520 0 0 0 {name=l28 lab=vdd}
T {integrator: telescopic nmos, pmos loads, cmfb on the tail; inputs at the outputs' cm} 0 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MLP l=4u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5 uA load} 40 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 20 430 0 0 {name=l31 lab=yp}
C {lab_pin.sym} 20 400 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MLN l=4u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 320 430 0 0 {name=l35 lab=yn}
C {lab_pin.sym} 320 400 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MKP l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode: gain about 400, nmos gm*ro is 30} 640 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 0 {name=l37 lab=yp}
C {lab_pin.sym} 580 400 0 0 {name=l38 lab=yref}
C {lab_pin.sym} 620 430 0 0 {name=l39 lab=kp}
C {lab_pin.sym} 620 400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MKN l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l41 lab=yn}
C {lab_pin.sym} 880 400 0 0 {name=l42 lab=yref}
C {lab_pin.sym} 920 430 0 0 {name=l43 lab=kn}
C {lab_pin.sym} 920 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M1P l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion: tail headroom at vcm} 1240 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 0 {name=l45 lab=kp}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=ap}
C {lab_pin.sym} 1220 430 0 0 {name=l47 lab=tl}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M1N l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l49 lab=kn}
C {lab_pin.sym} 1480 400 0 0 {name=l50 lab=an}
C {lab_pin.sym} 1520 430 0 0 {name=l51 lab=tl}
C {lab_pin.sym} 1520 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MT1 l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed tail 4 uA} 1840 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 370 0 0 {name=l53 lab=tl}
C {lab_pin.sym} 1780 400 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 1820 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MT2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfb tail 6 uA} 2140 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 370 0 0 {name=l57 lab=tl}
C {lab_pin.sym} 2080 400 0 0 {name=l58 lab=cmn}
C {lab_pin.sym} 2120 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 400 0 0 {name=CIP model=cap_cmim w=81e-6 l=81e-6 m=1 spiceprefix=X}
T {ci about 10 pF} 2440 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 370 0 0 {name=l61 lab=ap}
C {lab_pin.sym} 2400 430 0 0 {name=l62 lab=yp}
C {sg13g2_pr/cap_cmim.sym} 2700 400 0 0 {name=CIN model=cap_cmim w=81e-6 l=81e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 370 0 0 {name=l63 lab=an}
C {lab_pin.sym} 2700 430 0 0 {name=l64 lab=yn}
T {cmfb: gate sensing of yp, yn against yref = 11/16 vdd} 0 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MDX l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {divider off when en = 0} 40 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=dt}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=RY0 w=0.5e-6 l=365.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {yref 11/16 vdd: cmfb target, cascode gate} 340 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 770 0 0 {name=l69 lab=dt}
C {lab_pin.sym} 300 830 0 0 {name=l70 lab=yref}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RY1 w=0.5e-6 l=365.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {yk 3/8 vdd: hold threshold} 640 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 770 0 0 {name=l71 lab=yref}
C {lab_pin.sym} 600 830 0 0 {name=l72 lab=yk}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=RY2 w=0.5e-6 l=438.79e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 0 {name=l73 lab=yk}
C {lab_pin.sym} 900 830 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MQ1 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense pairs, 4 uA each, weak inversion} 1240 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 770 0 0 {name=l75 lab=cmp}
C {lab_pin.sym} 1180 800 0 0 {name=l76 lab=yp}
C {lab_pin.sym} 1220 830 0 0 {name=l77 lab=qa}
C {lab_pin.sym} 1220 800 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MQ2 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l80 lab=yref}
C {lab_pin.sym} 1520 830 0 0 {name=l81 lab=qa}
C {lab_pin.sym} 1520 800 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MQ3 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l83 lab=cmp}
C {lab_pin.sym} 1780 800 0 0 {name=l84 lab=yn}
C {lab_pin.sym} 1820 830 0 0 {name=l85 lab=qb}
C {lab_pin.sym} 1820 800 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MQ4 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2080 800 0 0 {name=l88 lab=yref}
C {lab_pin.sym} 2120 830 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 2120 800 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MQT1 l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l91 lab=qa}
C {lab_pin.sym} 2380 800 0 0 {name=l92 lab=ib}
C {lab_pin.sym} 2420 830 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=MQT2 l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 0 {name=l95 lab=qb}
C {lab_pin.sym} 2680 800 0 0 {name=l96 lab=ib}
C {lab_pin.sym} 2720 830 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2720 800 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MCP l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sense diode, wide: headroom of MQ1, MQ3} 40 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l100 lab=cmp}
C {lab_pin.sym} 20 1030 0 0 {name=l101 lab=cmp}
C {lab_pin.sym} 20 1000 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MCPX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls cmp to vdd} 340 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 970 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l104 lab=en}
C {lab_pin.sym} 320 1030 0 0 {name=l105 lab=cmp}
C {lab_pin.sym} 320 1000 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MCM l=1u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {x1.5 to the tail: 0 to 12 uA} 640 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 970 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l108 lab=cmp}
C {lab_pin.sym} 620 1030 0 0 {name=l109 lab=cmn}
C {lab_pin.sym} 620 1000 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MCD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l111 lab=cmn}
C {lab_pin.sym} 880 1000 0 0 {name=l112 lab=cmn}
C {lab_pin.sym} 920 1030 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MCX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls cmn to vss} 1240 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 970 0 0 {name=l115 lab=cmn}
C {lab_pin.sym} 1180 1000 0 0 {name=l116 lab=enb}
C {lab_pin.sym} 1220 1030 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l118 lab=vss}
T {reset while dc_rst, enb or hold: ap, an to vcm, yp to yn, narrow and wide paths off} 0 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nor3} 40 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l120 lab=dc_rst}
C {lab_pin.sym} 20 1430 0 0 {name=l121 lab=rx}
C {lab_pin.sym} 20 1400 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l123 lab=rx}
C {lab_pin.sym} 280 1400 0 0 {name=l124 lab=enb}
C {lab_pin.sym} 320 1430 0 0 {name=l125 lab=ry}
C {lab_pin.sym} 320 1400 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MR7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l127 lab=ry}
C {lab_pin.sym} 580 1400 0 0 {name=l128 lab=hold}
C {lab_pin.sym} 620 1430 0 0 {name=l129 lab=rstb}
C {lab_pin.sym} 620 1400 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l131 lab=rstb}
C {lab_pin.sym} 880 1400 0 0 {name=l132 lab=dc_rst}
C {lab_pin.sym} 920 1430 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 920 1400 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l135 lab=rstb}
C {lab_pin.sym} 1180 1400 0 0 {name=l136 lab=enb}
C {lab_pin.sym} 1220 1430 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MR8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l139 lab=rstb}
C {lab_pin.sym} 1480 1400 0 0 {name=l140 lab=hold}
C {lab_pin.sym} 1520 1430 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1520 1400 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MR5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1780 1400 0 0 {name=l144 lab=rstb}
C {lab_pin.sym} 1820 1430 0 0 {name=l145 lab=rst}
C {lab_pin.sym} 1820 1400 0 0 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=MR6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=l147 lab=rst}
C {lab_pin.sym} 2080 1400 0 0 {name=l148 lab=rstb}
C {lab_pin.sym} 2120 1430 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 2120 1400 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MRAN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inputs to vcl} 40 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l151 lab=ap}
C {lab_pin.sym} -20 1600 0 0 {name=l152 lab=rst}
C {lab_pin.sym} 20 1630 0 0 {name=l153 lab=vcl}
C {lab_pin.sym} 20 1600 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MRAP l=0.15u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l155 lab=vcl}
C {lab_pin.sym} 280 1600 0 0 {name=l156 lab=rstb}
C {lab_pin.sym} 320 1630 0 0 {name=l157 lab=ap}
C {lab_pin.sym} 320 1600 0 0 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MRBN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l159 lab=an}
C {lab_pin.sym} 580 1600 0 0 {name=l160 lab=rst}
C {lab_pin.sym} 620 1630 0 0 {name=l161 lab=vcl}
C {lab_pin.sym} 620 1600 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=MRBP l=0.15u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l163 lab=vcl}
C {lab_pin.sym} 880 1600 0 0 {name=l164 lab=rstb}
C {lab_pin.sym} 920 1630 0 0 {name=l165 lab=an}
C {lab_pin.sym} 920 1600 0 0 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MRYN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {outputs to vyl} 1240 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1570 0 0 {name=l167 lab=yp}
C {lab_pin.sym} 1180 1600 0 0 {name=l168 lab=rst}
C {lab_pin.sym} 1220 1630 0 0 {name=l169 lab=vyl}
C {lab_pin.sym} 1220 1600 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MRYP l=0.15u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l171 lab=vyl}
C {lab_pin.sym} 1480 1600 0 0 {name=l172 lab=rstb}
C {lab_pin.sym} 1520 1630 0 0 {name=l173 lab=yp}
C {lab_pin.sym} 1520 1600 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MRZN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l175 lab=yn}
C {lab_pin.sym} 1780 1600 0 0 {name=l176 lab=rst}
C {lab_pin.sym} 1820 1630 0 0 {name=l177 lab=vyl}
C {lab_pin.sym} 1820 1600 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MRZP l=0.15u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 0 {name=l179 lab=vyl}
C {lab_pin.sym} 2080 1600 0 0 {name=l180 lab=rstb}
C {lab_pin.sym} 2120 1630 0 0 {name=l181 lab=yn}
C {lab_pin.sym} 2120 1600 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MVT1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {local divider in reset only: charges ci fast} 40 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1770 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l184 lab=rstb}
C {lab_pin.sym} 20 1830 0 0 {name=l185 lab=vt1}
C {lab_pin.sym} 20 1800 0 0 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MVT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {and leaves vcm (75k) unloaded} 340 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1770 0 0 {name=l187 lab=vt1}
C {lab_pin.sym} 280 1800 0 0 {name=l188 lab=enb}
C {lab_pin.sym} 320 1830 0 0 {name=l189 lab=vt}
C {lab_pin.sym} 320 1800 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=RV1 w=1e-6 l=72.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {vyl 11/16 vdd, as yref} 640 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1770 0 0 {name=l191 lab=vt}
C {lab_pin.sym} 600 1830 0 0 {name=l192 lab=vyl}
C {sg13g2_pr/rppd.sym} 900 1800 0 0 {name=RV2 w=1e-6 l=43.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {vcl vdd/2, as vcm} 940 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1770 0 0 {name=l193 lab=vyl}
C {lab_pin.sym} 900 1830 0 0 {name=l194 lab=vcl}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=RV3 w=1e-6 l=115.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l195 lab=vcl}
C {lab_pin.sym} 1200 1830 0 0 {name=l196 lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MVB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {floats when off: no leakage path from ap} 1540 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1770 0 0 {name=l197 lab=vb}
C {lab_pin.sym} 1480 1800 0 0 {name=l198 lab=rst}
C {lab_pin.sym} 1520 1830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1520 1800 0 0 {name=l200 lab=vss}
T {hold: the stage outputs' common mode below 3/8 vdd keeps the loop in reset} 0 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MH1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {outputs' common mode, weak inversion: tail headroom} 40 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2070 0 0 {name=l201 lab=hx}
C {lab_pin.sym} -20 2100 0 0 {name=l202 lab=outp}
C {lab_pin.sym} 20 2130 0 0 {name=l203 lab=hs}
C {lab_pin.sym} 20 2100 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MH2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l205 lab=hx}
C {lab_pin.sym} 280 2100 0 0 {name=l206 lab=outn}
C {lab_pin.sym} 320 2130 0 0 {name=l207 lab=hs}
C {lab_pin.sym} 320 2100 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MH3 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {against yk} 640 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2070 0 0 {name=l209 lab=hy}
C {lab_pin.sym} 580 2100 0 0 {name=l210 lab=yk}
C {lab_pin.sym} 620 2130 0 0 {name=l211 lab=hs}
C {lab_pin.sym} 620 2100 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=MHT l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA} 940 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2070 0 0 {name=l213 lab=hs}
C {lab_pin.sym} 880 2100 0 0 {name=l214 lab=ib}
C {lab_pin.sym} 920 2130 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 920 2100 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MHP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1180 2100 0 0 {name=l218 lab=hy}
C {lab_pin.sym} 1220 2130 0 0 {name=l219 lab=hy}
C {lab_pin.sym} 1220 2100 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2100 0 0 {name=MHP2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hx high: outputs low} 1540 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2070 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1480 2100 0 0 {name=l222 lab=hy}
C {lab_pin.sym} 1520 2130 0 0 {name=l223 lab=hx}
C {lab_pin.sym} 1520 2100 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2100 0 0 {name=MHX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold when en = 0} 1840 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2070 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1780 2100 0 0 {name=l226 lab=en}
C {lab_pin.sym} 1820 2130 0 0 {name=l227 lab=hx}
C {lab_pin.sym} 1820 2100 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2100 0 0 {name=MHI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer} 2140 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2070 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 2080 2100 0 0 {name=l230 lab=hx}
C {lab_pin.sym} 2120 2130 0 0 {name=l231 lab=hxb}
C {lab_pin.sym} 2120 2100 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2200 0 0 {name=MHI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 0 {name=l233 lab=hxb}
C {lab_pin.sym} 2080 2200 0 0 {name=l234 lab=hx}
C {lab_pin.sym} 2120 2230 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 2120 2200 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2100 0 0 {name=MHI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 2380 2100 0 0 {name=l238 lab=hxb}
C {lab_pin.sym} 2420 2130 0 0 {name=l239 lab=hold}
C {lab_pin.sym} 2420 2100 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2200 0 0 {name=MHI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2170 0 0 {name=l241 lab=hold}
C {lab_pin.sym} 2380 2200 0 0 {name=l242 lab=hxb}
C {lab_pin.sym} 2420 2230 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 2420 2200 0 0 {name=l244 lab=vss}
T {gm_dc about 140 uS: degenerated pair sinking from the folding nodes, split tails} 0 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MGP l=4u w=33u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drawn from fp as from pp: yp down, outp down} 40 2520 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2470 0 0 {name=l245 lab=fp}
C {lab_pin.sym} -20 2500 0 0 {name=l246 lab=yp}
C {lab_pin.sym} 20 2530 0 0 {name=l247 lab=sp}
C {lab_pin.sym} 20 2500 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2500 0 0 {name=MGN l=4u w=33u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2470 0 0 {name=l249 lab=fn}
C {lab_pin.sym} 280 2500 0 0 {name=l250 lab=yn}
C {lab_pin.sym} 320 2530 0 0 {name=l251 lab=sn}
C {lab_pin.sym} 320 2500 0 0 {name=l252 lab=vss}
C {sg13g2_pr/rppd.sym} 600 2500 0 0 {name=RDA w=1e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3k each} 640 2520 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2470 0 0 {name=l253 lab=sp}
C {lab_pin.sym} 600 2530 0 0 {name=l254 lab=sm}
C {sg13g2_pr/rppd.sym} 900 2500 0 0 {name=RDB w=1e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2470 0 0 {name=l255 lab=sm}
C {lab_pin.sym} 900 2530 0 0 {name=l256 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2500 0 0 {name=MTP l=2u w=6.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {17 uA per side, under the 25 uA budget} 1240 2520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2470 0 0 {name=l257 lab=sp}
C {lab_pin.sym} 1180 2500 0 0 {name=l258 lab=ib}
C {lab_pin.sym} 1220 2530 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1220 2500 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2500 0 0 {name=MTN l=2u w=6.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2470 0 0 {name=l261 lab=sn}
C {lab_pin.sym} 1480 2500 0 0 {name=l262 lab=ib}
C {lab_pin.sym} 1520 2530 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1520 2500 0 0 {name=l264 lab=vss}
T {narrow path: rppd/mim prefilter, subthreshold mos resistors} 0 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2900 0 0 {name=RFP w=0.5e-6 l=390.126e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {200k prefilter} 40 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2870 0 0 {name=l265 lab=outp}
C {lab_pin.sym} 0 2930 0 0 {name=l266 lab=rfp}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2900 0 0 {name=MMP0 l=2u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion, gate from the replica} 340 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2870 0 0 {name=l267 lab=rfp}
C {lab_pin.sym} 280 2900 0 0 {name=l268 lab=vgm}
C {lab_pin.sym} 320 2930 0 0 {name=l269 lab=m1p}
C {lab_pin.sym} 320 2900 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2900 0 0 {name=MMP1 l=2u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2870 0 0 {name=l271 lab=m1p}
C {lab_pin.sym} 580 2900 0 0 {name=l272 lab=vgm}
C {lab_pin.sym} 620 2930 0 0 {name=l273 lab=m2p}
C {lab_pin.sym} 620 2900 0 0 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2900 0 0 {name=MMP2 l=2u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2870 0 0 {name=l275 lab=m2p}
C {lab_pin.sym} 880 2900 0 0 {name=l276 lab=vgm}
C {lab_pin.sym} 920 2930 0 0 {name=l277 lab=m3p}
C {lab_pin.sym} 920 2900 0 0 {name=l278 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2900 0 0 {name=MMP3 l=2u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2870 0 0 {name=l279 lab=m3p}
C {lab_pin.sym} 1180 2900 0 0 {name=l280 lab=vgm}
C {lab_pin.sym} 1220 2930 0 0 {name=l281 lab=ap}
C {lab_pin.sym} 1220 2900 0 0 {name=l282 lab=vss}
C {sg13g2_pr/rppd.sym} 0 3100 0 0 {name=RFN w=0.5e-6 l=390.126e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3070 0 0 {name=l283 lab=outn}
C {lab_pin.sym} 0 3130 0 0 {name=l284 lab=rfn}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3100 0 0 {name=MMN0 l=2u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3070 0 0 {name=l285 lab=rfn}
C {lab_pin.sym} 280 3100 0 0 {name=l286 lab=vgm}
C {lab_pin.sym} 320 3130 0 0 {name=l287 lab=m1n}
C {lab_pin.sym} 320 3100 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3100 0 0 {name=MMN1 l=2u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3070 0 0 {name=l289 lab=m1n}
C {lab_pin.sym} 580 3100 0 0 {name=l290 lab=vgm}
C {lab_pin.sym} 620 3130 0 0 {name=l291 lab=m2n}
C {lab_pin.sym} 620 3100 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3100 0 0 {name=MMN2 l=2u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3070 0 0 {name=l293 lab=m2n}
C {lab_pin.sym} 880 3100 0 0 {name=l294 lab=vgm}
C {lab_pin.sym} 920 3130 0 0 {name=l295 lab=m3n}
C {lab_pin.sym} 920 3100 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3100 0 0 {name=MMN3 l=2u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3070 0 0 {name=l297 lab=m3n}
C {lab_pin.sym} 1180 3100 0 0 {name=l298 lab=vgm}
C {lab_pin.sym} 1220 3130 0 0 {name=l299 lab=an}
C {lab_pin.sym} 1220 3100 0 0 {name=l300 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2900 0 0 {name=CF model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
T {2.9 pF differential: 140 kHz} 1540 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 2870 0 0 {name=l301 lab=rfp}
C {lab_pin.sym} 1500 2930 0 0 {name=l302 lab=rfn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2900 0 0 {name=MIR l=4u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica feed 0.3 uA} 1840 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2870 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 1780 2900 0 0 {name=l304 lab=pb}
C {lab_pin.sym} 1820 2930 0 0 {name=l305 lab=vgm}
C {lab_pin.sym} 1820 2900 0 0 {name=l306 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2900 0 0 {name=MREP l=2u w=11.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica diode at vcm: r = k*ut/i} 2140 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2870 0 0 {name=l307 lab=vgm}
C {lab_pin.sym} 2080 2900 0 0 {name=l308 lab=vgm}
C {lab_pin.sym} 2120 2930 0 0 {name=l309 lab=vcm}
C {lab_pin.sym} 2120 2900 0 0 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2900 0 0 {name=MIRN l=4u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes the feed back out of vcm} 2440 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 2870 0 0 {name=l311 lab=mx}
C {lab_pin.sym} 2380 2900 0 0 {name=l312 lab=ib}
C {lab_pin.sym} 2420 2930 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 2420 2900 0 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2900 0 0 {name=MIRS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in reset} 2740 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 2870 0 0 {name=l315 lab=vcm}
C {lab_pin.sym} 2680 2900 0 0 {name=l316 lab=rstb}
C {lab_pin.sym} 2720 2930 0 0 {name=l317 lab=mx}
C {lab_pin.sym} 2720 2900 0 0 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2900 0 0 {name=MREPX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow path off in reset} 3040 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 2870 0 0 {name=l319 lab=vgm}
C {lab_pin.sym} 2980 2900 0 0 {name=l320 lab=rst}
C {lab_pin.sym} 3020 2930 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 3020 2900 0 0 {name=l322 lab=vss}
T {wide path: rppd string, tap j at rw(j) proportional to rb(j), tap switches, glide switch} 0 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3500 0 0 {name=RWP0 w=1e-6 l=232.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {tap 0, 63k with switches} 40 3520 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3470 0 0 {name=l323 lab=outp}
C {lab_pin.sym} 0 3530 0 0 {name=l324 lab=wp0}
C {sg13g2_pr/rppd.sym} 300 3500 0 0 {name=RWP1 w=1e-6 l=72.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3470 0 0 {name=l325 lab=wp0}
C {lab_pin.sym} 300 3530 0 0 {name=l326 lab=wp1}
C {sg13g2_pr/rppd.sym} 600 3500 0 0 {name=RWP2 w=1e-6 l=91.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3470 0 0 {name=l327 lab=wp1}
C {lab_pin.sym} 600 3530 0 0 {name=l328 lab=wp2}
C {sg13g2_pr/rppd.sym} 900 3500 0 0 {name=RWP3 w=1e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3470 0 0 {name=l329 lab=wp2}
C {lab_pin.sym} 900 3530 0 0 {name=l330 lab=wp3}
C {sg13g2_pr/rppd.sym} 1200 3500 0 0 {name=RWP4 w=1e-6 l=145.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3470 0 0 {name=l331 lab=wp3}
C {lab_pin.sym} 1200 3530 0 0 {name=l332 lab=wp4}
C {sg13g2_pr/rppd.sym} 1500 3500 0 0 {name=RWP5 w=1e-6 l=183.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {tap 5, 230k} 1540 3520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 3470 0 0 {name=l333 lab=wp4}
C {lab_pin.sym} 1500 3530 0 0 {name=l334 lab=wp5}
C {sg13g2_pr/rppd.sym} 0 3700 0 0 {name=RWN0 w=1e-6 l=232.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3670 0 0 {name=l335 lab=outn}
C {lab_pin.sym} 0 3730 0 0 {name=l336 lab=wn0}
C {sg13g2_pr/rppd.sym} 300 3700 0 0 {name=RWN1 w=1e-6 l=72.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3670 0 0 {name=l337 lab=wn0}
C {lab_pin.sym} 300 3730 0 0 {name=l338 lab=wn1}
C {sg13g2_pr/rppd.sym} 600 3700 0 0 {name=RWN2 w=1e-6 l=91.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3670 0 0 {name=l339 lab=wn1}
C {lab_pin.sym} 600 3730 0 0 {name=l340 lab=wn2}
C {sg13g2_pr/rppd.sym} 900 3700 0 0 {name=RWN3 w=1e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3670 0 0 {name=l341 lab=wn2}
C {lab_pin.sym} 900 3730 0 0 {name=l342 lab=wn3}
C {sg13g2_pr/rppd.sym} 1200 3700 0 0 {name=RWN4 w=1e-6 l=145.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3670 0 0 {name=l343 lab=wn3}
C {lab_pin.sym} 1200 3730 0 0 {name=l344 lab=wn4}
C {sg13g2_pr/rppd.sym} 1500 3700 0 0 {name=RWN5 w=1e-6 l=183.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3670 0 0 {name=l345 lab=wn4}
C {lab_pin.sym} 1500 3730 0 0 {name=l346 lab=wn5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3500 0 0 {name=MWGP l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {glide switch: 3.2k at ss_cold, vcm + 75 mV} 1840 3520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 3470 0 0 {name=l347 lab=wcp}
C {lab_pin.sym} 1780 3500 0 0 {name=l348 lab=wg}
C {lab_pin.sym} 1820 3530 0 0 {name=l349 lab=ap}
C {lab_pin.sym} 1820 3500 0 0 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3700 0 0 {name=MWGN l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3670 0 0 {name=l351 lab=wcn}
C {lab_pin.sym} 1780 3700 0 0 {name=l352 lab=wg}
C {lab_pin.sym} 1820 3730 0 0 {name=l353 lab=an}
C {lab_pin.sym} 1820 3700 0 0 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MTI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tap inverter} 40 4020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3970 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} -20 4000 0 0 {name=l356 lab=tap0}
C {lab_pin.sym} 20 4030 0 0 {name=l357 lab=tb0}
C {lab_pin.sym} 20 4000 0 0 {name=l358 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4100 0 0 {name=MTI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4070 0 0 {name=l359 lab=tb0}
C {lab_pin.sym} -20 4100 0 0 {name=l360 lab=tap0}
C {lab_pin.sym} 20 4130 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 20 4100 0 0 {name=l362 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4000 0 0 {name=MTP0N l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tap switch, static} 340 4020 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3970 0 0 {name=l363 lab=wp0}
C {lab_pin.sym} 280 4000 0 0 {name=l364 lab=tap0}
C {lab_pin.sym} 320 4030 0 0 {name=l365 lab=wcp}
C {lab_pin.sym} 320 4000 0 0 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4100 0 0 {name=MTP0P l=0.15u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4070 0 0 {name=l367 lab=wcp}
C {lab_pin.sym} 280 4100 0 0 {name=l368 lab=tb0}
C {lab_pin.sym} 320 4130 0 0 {name=l369 lab=wp0}
C {lab_pin.sym} 320 4100 0 0 {name=l370 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4200 0 0 {name=MTN0N l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4170 0 0 {name=l371 lab=wn0}
C {lab_pin.sym} 280 4200 0 0 {name=l372 lab=tap0}
C {lab_pin.sym} 320 4230 0 0 {name=l373 lab=wcn}
C {lab_pin.sym} 320 4200 0 0 {name=l374 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4300 0 0 {name=MTN0P l=0.15u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4270 0 0 {name=l375 lab=wcn}
C {lab_pin.sym} 280 4300 0 0 {name=l376 lab=tb0}
C {lab_pin.sym} 320 4330 0 0 {name=l377 lab=wn0}
C {lab_pin.sym} 320 4300 0 0 {name=l378 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4000 0 0 {name=MTI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3970 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 580 4000 0 0 {name=l380 lab=tap1}
C {lab_pin.sym} 620 4030 0 0 {name=l381 lab=tb1}
C {lab_pin.sym} 620 4000 0 0 {name=l382 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4100 0 0 {name=MTI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4070 0 0 {name=l383 lab=tb1}
C {lab_pin.sym} 580 4100 0 0 {name=l384 lab=tap1}
C {lab_pin.sym} 620 4130 0 0 {name=l385 lab=vss}
C {lab_pin.sym} 620 4100 0 0 {name=l386 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4000 0 0 {name=MTP1N l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3970 0 0 {name=l387 lab=wp1}
C {lab_pin.sym} 880 4000 0 0 {name=l388 lab=tap1}
C {lab_pin.sym} 920 4030 0 0 {name=l389 lab=wcp}
C {lab_pin.sym} 920 4000 0 0 {name=l390 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4100 0 0 {name=MTP1P l=0.15u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4070 0 0 {name=l391 lab=wcp}
C {lab_pin.sym} 880 4100 0 0 {name=l392 lab=tb1}
C {lab_pin.sym} 920 4130 0 0 {name=l393 lab=wp1}
C {lab_pin.sym} 920 4100 0 0 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4200 0 0 {name=MTN1N l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4170 0 0 {name=l395 lab=wn1}
C {lab_pin.sym} 880 4200 0 0 {name=l396 lab=tap1}
C {lab_pin.sym} 920 4230 0 0 {name=l397 lab=wcn}
C {lab_pin.sym} 920 4200 0 0 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4300 0 0 {name=MTN1P l=0.15u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4270 0 0 {name=l399 lab=wcn}
C {lab_pin.sym} 880 4300 0 0 {name=l400 lab=tb1}
C {lab_pin.sym} 920 4330 0 0 {name=l401 lab=wn1}
C {lab_pin.sym} 920 4300 0 0 {name=l402 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4000 0 0 {name=MTI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3970 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 1180 4000 0 0 {name=l404 lab=tap2}
C {lab_pin.sym} 1220 4030 0 0 {name=l405 lab=tb2}
C {lab_pin.sym} 1220 4000 0 0 {name=l406 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4100 0 0 {name=MTI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4070 0 0 {name=l407 lab=tb2}
C {lab_pin.sym} 1180 4100 0 0 {name=l408 lab=tap2}
C {lab_pin.sym} 1220 4130 0 0 {name=l409 lab=vss}
C {lab_pin.sym} 1220 4100 0 0 {name=l410 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4000 0 0 {name=MTP2N l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3970 0 0 {name=l411 lab=wp2}
C {lab_pin.sym} 1480 4000 0 0 {name=l412 lab=tap2}
C {lab_pin.sym} 1520 4030 0 0 {name=l413 lab=wcp}
C {lab_pin.sym} 1520 4000 0 0 {name=l414 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4100 0 0 {name=MTP2P l=0.15u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 4070 0 0 {name=l415 lab=wcp}
C {lab_pin.sym} 1480 4100 0 0 {name=l416 lab=tb2}
C {lab_pin.sym} 1520 4130 0 0 {name=l417 lab=wp2}
C {lab_pin.sym} 1520 4100 0 0 {name=l418 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4200 0 0 {name=MTN2N l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4170 0 0 {name=l419 lab=wn2}
C {lab_pin.sym} 1480 4200 0 0 {name=l420 lab=tap2}
C {lab_pin.sym} 1520 4230 0 0 {name=l421 lab=wcn}
C {lab_pin.sym} 1520 4200 0 0 {name=l422 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4300 0 0 {name=MTN2P l=0.15u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 4270 0 0 {name=l423 lab=wcn}
C {lab_pin.sym} 1480 4300 0 0 {name=l424 lab=tb2}
C {lab_pin.sym} 1520 4330 0 0 {name=l425 lab=wn2}
C {lab_pin.sym} 1520 4300 0 0 {name=l426 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4000 0 0 {name=MTI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3970 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 1780 4000 0 0 {name=l428 lab=tap3}
C {lab_pin.sym} 1820 4030 0 0 {name=l429 lab=tb3}
C {lab_pin.sym} 1820 4000 0 0 {name=l430 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4100 0 0 {name=MTI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4070 0 0 {name=l431 lab=tb3}
C {lab_pin.sym} 1780 4100 0 0 {name=l432 lab=tap3}
C {lab_pin.sym} 1820 4130 0 0 {name=l433 lab=vss}
C {lab_pin.sym} 1820 4100 0 0 {name=l434 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4000 0 0 {name=MTP3N l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3970 0 0 {name=l435 lab=wp3}
C {lab_pin.sym} 2080 4000 0 0 {name=l436 lab=tap3}
C {lab_pin.sym} 2120 4030 0 0 {name=l437 lab=wcp}
C {lab_pin.sym} 2120 4000 0 0 {name=l438 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4100 0 0 {name=MTP3P l=0.15u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4070 0 0 {name=l439 lab=wcp}
C {lab_pin.sym} 2080 4100 0 0 {name=l440 lab=tb3}
C {lab_pin.sym} 2120 4130 0 0 {name=l441 lab=wp3}
C {lab_pin.sym} 2120 4100 0 0 {name=l442 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4200 0 0 {name=MTN3N l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4170 0 0 {name=l443 lab=wn3}
C {lab_pin.sym} 2080 4200 0 0 {name=l444 lab=tap3}
C {lab_pin.sym} 2120 4230 0 0 {name=l445 lab=wcn}
C {lab_pin.sym} 2120 4200 0 0 {name=l446 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4300 0 0 {name=MTN3P l=0.15u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4270 0 0 {name=l447 lab=wcn}
C {lab_pin.sym} 2080 4300 0 0 {name=l448 lab=tb3}
C {lab_pin.sym} 2120 4330 0 0 {name=l449 lab=wn3}
C {lab_pin.sym} 2120 4300 0 0 {name=l450 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 4000 0 0 {name=MTI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 3970 0 0 {name=l451 lab=vdd}
C {lab_pin.sym} 2380 4000 0 0 {name=l452 lab=tap4}
C {lab_pin.sym} 2420 4030 0 0 {name=l453 lab=tb4}
C {lab_pin.sym} 2420 4000 0 0 {name=l454 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 4100 0 0 {name=MTI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 4070 0 0 {name=l455 lab=tb4}
C {lab_pin.sym} 2380 4100 0 0 {name=l456 lab=tap4}
C {lab_pin.sym} 2420 4130 0 0 {name=l457 lab=vss}
C {lab_pin.sym} 2420 4100 0 0 {name=l458 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 4000 0 0 {name=MTP4N l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3970 0 0 {name=l459 lab=wp4}
C {lab_pin.sym} 2680 4000 0 0 {name=l460 lab=tap4}
C {lab_pin.sym} 2720 4030 0 0 {name=l461 lab=wcp}
C {lab_pin.sym} 2720 4000 0 0 {name=l462 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 4100 0 0 {name=MTP4P l=0.15u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 4070 0 0 {name=l463 lab=wcp}
C {lab_pin.sym} 2680 4100 0 0 {name=l464 lab=tb4}
C {lab_pin.sym} 2720 4130 0 0 {name=l465 lab=wp4}
C {lab_pin.sym} 2720 4100 0 0 {name=l466 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 4200 0 0 {name=MTN4N l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 4170 0 0 {name=l467 lab=wn4}
C {lab_pin.sym} 2680 4200 0 0 {name=l468 lab=tap4}
C {lab_pin.sym} 2720 4230 0 0 {name=l469 lab=wcn}
C {lab_pin.sym} 2720 4200 0 0 {name=l470 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 4300 0 0 {name=MTN4P l=0.15u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 4270 0 0 {name=l471 lab=wcn}
C {lab_pin.sym} 2680 4300 0 0 {name=l472 lab=tb4}
C {lab_pin.sym} 2720 4330 0 0 {name=l473 lab=wn4}
C {lab_pin.sym} 2720 4300 0 0 {name=l474 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 4000 0 0 {name=MTI5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 3970 0 0 {name=l475 lab=vdd}
C {lab_pin.sym} 2980 4000 0 0 {name=l476 lab=tap5}
C {lab_pin.sym} 3020 4030 0 0 {name=l477 lab=tb5}
C {lab_pin.sym} 3020 4000 0 0 {name=l478 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 4100 0 0 {name=MTI5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 4070 0 0 {name=l479 lab=tb5}
C {lab_pin.sym} 2980 4100 0 0 {name=l480 lab=tap5}
C {lab_pin.sym} 3020 4130 0 0 {name=l481 lab=vss}
C {lab_pin.sym} 3020 4100 0 0 {name=l482 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 4000 0 0 {name=MTP5N l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 3970 0 0 {name=l483 lab=wp5}
C {lab_pin.sym} 3280 4000 0 0 {name=l484 lab=tap5}
C {lab_pin.sym} 3320 4030 0 0 {name=l485 lab=wcp}
C {lab_pin.sym} 3320 4000 0 0 {name=l486 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 4100 0 0 {name=MTP5P l=0.15u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 4070 0 0 {name=l487 lab=wcp}
C {lab_pin.sym} 3280 4100 0 0 {name=l488 lab=tb5}
C {lab_pin.sym} 3320 4130 0 0 {name=l489 lab=wp5}
C {lab_pin.sym} 3320 4100 0 0 {name=l490 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 4200 0 0 {name=MTN5N l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 4170 0 0 {name=l491 lab=wn5}
C {lab_pin.sym} 3280 4200 0 0 {name=l492 lab=tap5}
C {lab_pin.sym} 3320 4230 0 0 {name=l493 lab=wcn}
C {lab_pin.sym} 3320 4200 0 0 {name=l494 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 4300 0 0 {name=MTN5P l=0.15u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 4270 0 0 {name=l495 lab=wcn}
C {lab_pin.sym} 3280 4300 0 0 {name=l496 lab=tb5}
C {lab_pin.sym} 3320 4330 0 0 {name=l497 lab=wn5}
C {lab_pin.sym} 3320 4300 0 0 {name=l498 lab=vdd}
T {glide: wg clamped at vcm + vsg while dc_wide, stepped down 0.13 V at the hand-over, then ramped at about 55 mV/us (78 at ff_cold), so that the wide path has faded (its in-band gain at 1 MHz with it) about 5 us after the hand-over} 0 4520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4600 0 0 {name=MWIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dc_wide inverters} 40 4620 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4570 0 0 {name=l499 lab=vdd}
C {lab_pin.sym} -20 4600 0 0 {name=l500 lab=dc_wide}
C {lab_pin.sym} 20 4630 0 0 {name=l501 lab=wideb}
C {lab_pin.sym} 20 4600 0 0 {name=l502 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4700 0 0 {name=MWIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4670 0 0 {name=l503 lab=wideb}
C {lab_pin.sym} -20 4700 0 0 {name=l504 lab=dc_wide}
C {lab_pin.sym} 20 4730 0 0 {name=l505 lab=vss}
C {lab_pin.sym} 20 4700 0 0 {name=l506 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4600 0 0 {name=MW2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4570 0 0 {name=l507 lab=vdd}
C {lab_pin.sym} 280 4600 0 0 {name=l508 lab=wideb}
C {lab_pin.sym} 320 4630 0 0 {name=l509 lab=wide2}
C {lab_pin.sym} 320 4600 0 0 {name=l510 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4700 0 0 {name=MW2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4670 0 0 {name=l511 lab=wide2}
C {lab_pin.sym} 280 4700 0 0 {name=l512 lab=wideb}
C {lab_pin.sym} 320 4730 0 0 {name=l513 lab=vss}
C {lab_pin.sym} 320 4700 0 0 {name=l514 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4600 0 0 {name=MWU1 l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3 uA} 640 4620 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 4570 0 0 {name=l515 lab=vdd}
C {lab_pin.sym} 580 4600 0 0 {name=l516 lab=pb}
C {lab_pin.sym} 620 4630 0 0 {name=l517 lab=wu}
C {lab_pin.sym} 620 4600 0 0 {name=l518 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4600 0 0 {name=MWU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4570 0 0 {name=l519 lab=wu}
C {lab_pin.sym} 880 4600 0 0 {name=l520 lab=wideb}
C {lab_pin.sym} 920 4630 0 0 {name=l521 lab=wg}
C {lab_pin.sym} 920 4600 0 0 {name=l522 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4600 0 0 {name=MWC l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp: ss_cold at vdd, others 0.2 V above the edge} 1240 4620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4570 0 0 {name=l523 lab=wg}
C {lab_pin.sym} 1180 4600 0 0 {name=l524 lab=vcm}
C {lab_pin.sym} 1220 4630 0 0 {name=l525 lab=wcl}
C {lab_pin.sym} 1220 4600 0 0 {name=l526 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4600 0 0 {name=MWCS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4570 0 0 {name=l527 lab=wcl}
C {lab_pin.sym} 1480 4600 0 0 {name=l528 lab=dc_wide}
C {lab_pin.sym} 1520 4630 0 0 {name=l529 lab=vss}
C {lab_pin.sym} 1520 4600 0 0 {name=l530 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4600 0 0 {name=MWR l=15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ramp, about 70 nA: slow enough that no tone phase leaves 10 mV at the hand-over (settle_tone ff_cold)} 1840 4620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 4570 0 0 {name=l531 lab=wg}
C {lab_pin.sym} 1780 4600 0 0 {name=l532 lab=ib}
C {lab_pin.sym} 1820 4630 0 0 {name=l533 lab=vss}
C {lab_pin.sym} 1820 4600 0 0 {name=l534 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4600 0 0 {name=MWX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide switch off in reset} 2140 4620 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 4570 0 0 {name=l535 lab=wg}
C {lab_pin.sym} 2080 4600 0 0 {name=l536 lab=rst}
C {lab_pin.sym} 2120 4630 0 0 {name=l537 lab=vss}
C {lab_pin.sym} 2120 4600 0 0 {name=l538 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 4600 0 0 {name=CWG model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.35 pF} 2440 4620 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 4570 0 0 {name=l539 lab=wg}
C {lab_pin.sym} 2400 4630 0 0 {name=l540 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 4600 0 0 {name=CWS model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {step at the hand-over} 2740 4620 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 4570 0 0 {name=l541 lab=wide2}
C {lab_pin.sym} 2700 4630 0 0 {name=l542 lab=wg}
