v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {placed by scripts/schematics/pga_ota.py (make schematics): edit there} -600 -1200 0 0 0.4 0.4 {}
T {junction areas left to the kit (as/ad/ps/pd unset)} -400 -750 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=pp}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=pn}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=en}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {en inverter} 45 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 -470 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 -500 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 580 -500 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 620 -470 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 -500 0 1 {name=l12 lab=vss}
T {off: bias to vss} 645 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 -500 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 -470 0 1 {name=l15 lab=vpb}
C {lab_pin.sym} 920 -500 0 1 {name=l16 lab=vdd}
T {off: loads to vdd} 945 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 -500 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1220 -470 0 1 {name=l19 lab=vgc}
C {lab_pin.sym} 1220 -500 0 1 {name=l20 lab=vdd}
T {off: trim to vdd} 1245 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -500 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l21 lab=gca}
C {lab_pin.sym} 1480 -500 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 1520 -470 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 -500 0 1 {name=l24 lab=vss}
T {off: ncasc to vss} 1545 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -500 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l25 lab=gcb}
C {lab_pin.sym} 1780 -500 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 1820 -470 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1820 -500 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2080 -500 0 0 {name=l30 lab=en}
C {lab_pin.sym} 2120 -470 0 1 {name=l31 lab=gpa}
C {lab_pin.sym} 2120 -500 0 1 {name=l32 lab=vdd}
T {off: pcasc to vdd} 2145 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=MS7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2380 -500 0 0 {name=l34 lab=en}
C {lab_pin.sym} 2420 -470 0 1 {name=l35 lab=gpb}
C {lab_pin.sym} 2420 -500 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -500 0 0 {name=MS8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -530 0 1 {name=l37 lab=ryx}
C {lab_pin.sym} 2680 -500 0 0 {name=l38 lab=en}
C {lab_pin.sym} 2720 -470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2720 -500 0 1 {name=l40 lab=vss}
T {off: no ry current} 2745 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MB0 l=1.8u w=22.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l41 lab=ib}
C {lab_pin.sym} -20 -250 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 20 -220 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l44 lab=vss}
T {ib diode, 10 ua, same l as tails} 45 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=MB1 l=1.8u w=21.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l45 lab=vpb}
C {lab_pin.sym} 280 -250 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 320 -220 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 -250 0 1 {name=l48 lab=vss}
T {11.7 ua to the load master} 345 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MPD l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 580 -250 0 0 {name=l50 lab=vpb}
C {lab_pin.sym} 620 -220 0 1 {name=l51 lab=vpb}
C {lab_pin.sym} 620 -250 0 1 {name=l52 lab=vdd}
T {load master, 1:13} 645 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=MPX1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 880 -250 0 0 {name=l54 lab=vpb}
C {lab_pin.sym} 920 -220 0 1 {name=l55 lab=gca}
C {lab_pin.sym} 920 -250 0 1 {name=l56 lab=vdd}
T {1.2 ua boost load} 945 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=MPX2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 -250 0 0 {name=l58 lab=vpb}
C {lab_pin.sym} 1220 -220 0 1 {name=l59 lab=gcb}
C {lab_pin.sym} 1220 -250 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=ML1 l=2u w=260u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l62 lab=vpb}
C {lab_pin.sym} 20 30 0 1 {name=l63 lab=ua}
C {lab_pin.sym} 20 0 0 1 {name=l64 lab=vdd}
T {l=2u, wl=520u2: gm 1.6 ms, sigma 0.1%} 45 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=ML2 l=2u w=260u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l66 lab=vpb}
C {lab_pin.sym} 320 30 0 1 {name=l67 lab=ub}
C {lab_pin.sym} 320 0 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MK1 l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l70 lab=vgc}
C {lab_pin.sym} 620 30 0 1 {name=l71 lab=ua}
C {lab_pin.sym} 620 0 0 1 {name=l72 lab=vdd}
T {cmfb trim, 30 ua of 180} 645 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MK2 l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l74 lab=vgc}
C {lab_pin.sym} 920 30 0 1 {name=l75 lab=ub}
C {lab_pin.sym} 920 0 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MY1 l=0.5u w=70u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l78 lab=ua}
C {lab_pin.sym} 1220 30 0 1 {name=l79 lab=gpa}
C {lab_pin.sym} 1220 0 0 1 {name=l80 lab=vdd}
T {pcasc boost: vsd(load) = vsg(my)} 1245 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MY2 l=0.5u w=70u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l82 lab=ub}
C {lab_pin.sym} 1520 30 0 1 {name=l83 lab=gpb}
C {lab_pin.sym} 1520 0 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RY1 w=0.5e-6 l=211e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l85 lab=gpa}
C {lab_pin.sym} 1800 30 0 1 {name=l86 lab=ryx}
T {110k: iy rises with gpa} 1845 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RY2 w=0.5e-6 l=211e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l87 lab=gpb}
C {lab_pin.sym} 2100 30 0 1 {name=l88 lab=ryx}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPC1 l=0.3u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l89 lab=ua}
C {lab_pin.sym} -20 250 0 0 {name=l90 lab=gpa}
C {lab_pin.sym} 20 280 0 1 {name=l91 lab=pp}
C {lab_pin.sym} 20 250 0 1 {name=l92 lab=vdd}
T {l=0.3u: low c at p} 45 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MPC2 l=0.3u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l93 lab=ub}
C {lab_pin.sym} 280 250 0 0 {name=l94 lab=gpb}
C {lab_pin.sym} 320 280 0 1 {name=l95 lab=pn}
C {lab_pin.sym} 320 250 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MC1 l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l97 lab=pp}
C {lab_pin.sym} 580 250 0 0 {name=l98 lab=gca}
C {lab_pin.sym} 620 280 0 1 {name=l99 lab=da}
C {lab_pin.sym} 620 250 0 1 {name=l100 lab=vss}
T {boosted ncasc} 645 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MC2 l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l101 lab=pn}
C {lab_pin.sym} 880 250 0 0 {name=l102 lab=gcb}
C {lab_pin.sym} 920 280 0 1 {name=l103 lab=db}
C {lab_pin.sym} 920 250 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MX1 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l105 lab=gca}
C {lab_pin.sym} 1180 250 0 0 {name=l106 lab=da}
C {lab_pin.sym} 1220 280 0 1 {name=l107 lab=sa}
C {lab_pin.sym} 1220 250 0 1 {name=l108 lab=vss}
T {boost amp: vds(m1) = vgs(mx)} 1245 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MX2 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l109 lab=gcb}
C {lab_pin.sym} 1480 250 0 0 {name=l110 lab=db}
C {lab_pin.sym} 1520 280 0 1 {name=l111 lab=sb}
C {lab_pin.sym} 1520 250 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M1 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l113 lab=da}
C {lab_pin.sym} -20 500 0 0 {name=l114 lab=inp}
C {lab_pin.sym} 20 530 0 1 {name=l115 lab=sa}
C {lab_pin.sym} 20 500 0 1 {name=l116 lab=vss}
T {weak inv, gm 3 ms at 180 ua} 45 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M2 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l117 lab=db}
C {lab_pin.sym} 280 500 0 0 {name=l118 lab=inn}
C {lab_pin.sym} 320 530 0 1 {name=l119 lab=sb}
C {lab_pin.sym} 320 500 0 1 {name=l120 lab=vss}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=RS w=1e-6 l=14.33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 1 {name=l121 lab=sa}
C {lab_pin.sym} 600 530 0 1 {name=l122 lab=sb}
T {3.8k: gm*rs/2 ~ 5 for gm 0.5 ms} 645 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MT1 l=1.8u w=405u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l123 lab=sa}
C {lab_pin.sym} -20 750 0 0 {name=l124 lab=ib}
C {lab_pin.sym} 20 780 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l126 lab=vss}
T {1:18, wl=729u2: sigma(di/i) 0.3%, vds 0.14 v at ss_cold} 45 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=MT2 l=1.8u w=405u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l127 lab=sb}
C {lab_pin.sym} 280 750 0 0 {name=l128 lab=ib}
C {lab_pin.sym} 320 780 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 320 750 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MQ1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l131 lab=d1}
C {lab_pin.sym} -20 1000 0 0 {name=l132 lab=pp}
C {lab_pin.sym} 20 1030 0 1 {name=l133 lab=sca}
C {lab_pin.sym} 20 1000 0 1 {name=l134 lab=vss}
T {cmfb sense: gates only on p} 45 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MQ2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l135 lab=vgc}
C {lab_pin.sym} 280 1000 0 0 {name=l136 lab=vcm}
C {lab_pin.sym} 320 1030 0 1 {name=l137 lab=sca}
C {lab_pin.sym} 320 1000 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MQ3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l139 lab=d1}
C {lab_pin.sym} 580 1000 0 0 {name=l140 lab=pn}
C {lab_pin.sym} 620 1030 0 1 {name=l141 lab=scb}
C {lab_pin.sym} 620 1000 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MQ4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l143 lab=vgc}
C {lab_pin.sym} 880 1000 0 0 {name=l144 lab=vcm}
C {lab_pin.sym} 920 1030 0 1 {name=l145 lab=scb}
C {lab_pin.sym} 920 1000 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MCD l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l148 lab=vgc}
C {lab_pin.sym} 1220 1030 0 1 {name=l149 lab=vgc}
C {lab_pin.sym} 1220 1000 0 1 {name=l150 lab=vdd}
T {trim master, 1:3} 1245 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MCE l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l152 lab=d1}
C {lab_pin.sym} 1520 1030 0 1 {name=l153 lab=d1}
C {lab_pin.sym} 1520 1000 0 1 {name=l154 lab=vdd}
T {dummy load} 1545 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MTA l=1.8u w=22.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l155 lab=sca}
C {lab_pin.sym} 1780 1000 0 0 {name=l156 lab=ib}
C {lab_pin.sym} 1820 1030 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1820 1000 0 1 {name=l158 lab=vss}
T {10 ua} 1845 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MTB l=1.8u w=22.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l159 lab=scb}
C {lab_pin.sym} 2080 1000 0 0 {name=l160 lab=ib}
C {lab_pin.sym} 2120 1030 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2120 1000 0 1 {name=l162 lab=vss}
