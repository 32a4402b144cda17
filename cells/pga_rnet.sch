v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=pp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=pn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=xsp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=xsn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=g10}
C {ipin.sym} -400 280 0 0 {name=p8 lab=g9}
C {ipin.sym} -400 320 0 0 {name=p9 lab=g8}
C {ipin.sym} -400 360 0 0 {name=p10 lab=g7}
C {ipin.sym} -400 400 0 0 {name=p11 lab=g6}
C {ipin.sym} -400 440 0 0 {name=p12 lab=g5}
C {ipin.sym} -400 480 0 0 {name=p13 lab=g4}
C {ipin.sym} -400 520 0 0 {name=p14 lab=g3}
C {ipin.sym} -400 560 0 0 {name=p15 lab=g2}
C {ipin.sym} -400 600 0 0 {name=p16 lab=g1}
C {ipin.sym} -400 640 0 0 {name=p17 lab=g0}
C {iopin.sym} -400 680 0 0 {name=p18 lab=vdd}
C {iopin.sym} -400 720 0 0 {name=p19 lab=vss}
T {rppd w=2u all, l from kit formula; junction areas from w, l, ng (kit)} -400 -80 0 0 0.2 0.2 {}
T {p-side string, Rb(k) = 2k*10^(k/10) from outp to tpk} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rp0 w=2e-6 l=15.205e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l20 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l21 lab=tp0}
T {2000 ohm} 40 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rp1 w=2e-6 l=3.735e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l22 lab=tp0}
C {lab_pin.sym} 200 30 0 0 {name=l23 lab=tp1}
T {518 ohm} 240 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rp2 w=2e-6 l=4.775e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l24 lab=tp1}
C {lab_pin.sym} 400 30 0 0 {name=l25 lab=tp2}
T {652 ohm} 440 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rp3 w=2e-6 l=6.080e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l26 lab=tp2}
C {lab_pin.sym} 600 30 0 0 {name=l27 lab=tp3}
T {821 ohm} 640 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rp4 w=2e-6 l=7.725e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l28 lab=tp3}
C {lab_pin.sym} 800 30 0 0 {name=l29 lab=tp4}
T {1033 ohm} 840 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rp5 w=2e-6 l=9.795e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l30 lab=tp4}
C {lab_pin.sym} 1000 30 0 0 {name=l31 lab=tp5}
T {1301 ohm} 1040 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rp6 w=2e-6 l=12.400e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l32 lab=tp5}
C {lab_pin.sym} 1200 30 0 0 {name=l33 lab=tp6}
T {1638 ohm} 1240 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=Rp7 w=2e-6 l=15.685e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l34 lab=tp6}
C {lab_pin.sym} 1400 30 0 0 {name=l35 lab=tp7}
T {2062 ohm} 1440 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rp8 w=2e-6 l=19.815e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l36 lab=tp7}
C {lab_pin.sym} 1600 30 0 0 {name=l37 lab=tp8}
T {2595 ohm} 1640 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=Rp9 w=2e-6 l=25.015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l38 lab=tp8}
C {lab_pin.sym} 1800 30 0 0 {name=l39 lab=tp9}
T {3267 ohm} 1840 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=Rp10 w=2e-6 l=31.560e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l40 lab=tp9}
C {lab_pin.sym} 2000 30 0 0 {name=l41 lab=tp10}
T {4113 ohm} 2040 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=Rp11 w=2e-6 l=39.805e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l42 lab=tp10}
C {lab_pin.sym} 2200 30 0 0 {name=l43 lab=tp11}
T {5179 ohm} 2240 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=Rp12 w=2e-6 l=50.180e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l44 lab=tp11}
C {lab_pin.sym} 2400 30 0 0 {name=l45 lab=tp12}
T {6519 ohm} 2440 20 0 0 0.2 0.2 {}
T {n-side string, Rb(k) = 2k*10^(k/10) from outn to tnk} 0 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rn0 w=2e-6 l=15.205e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 0 330 0 0 {name=l47 lab=tn0}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=Rn1 w=2e-6 l=3.735e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l48 lab=tn0}
C {lab_pin.sym} 200 330 0 0 {name=l49 lab=tn1}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=Rn2 w=2e-6 l=4.775e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l50 lab=tn1}
C {lab_pin.sym} 400 330 0 0 {name=l51 lab=tn2}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=Rn3 w=2e-6 l=6.080e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l52 lab=tn2}
C {lab_pin.sym} 600 330 0 0 {name=l53 lab=tn3}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=Rn4 w=2e-6 l=7.725e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l54 lab=tn3}
C {lab_pin.sym} 800 330 0 0 {name=l55 lab=tn4}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=Rn5 w=2e-6 l=9.795e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l56 lab=tn4}
C {lab_pin.sym} 1000 330 0 0 {name=l57 lab=tn5}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=Rn6 w=2e-6 l=12.400e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l58 lab=tn5}
C {lab_pin.sym} 1200 330 0 0 {name=l59 lab=tn6}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=Rn7 w=2e-6 l=15.685e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 270 0 0 {name=l60 lab=tn6}
C {lab_pin.sym} 1400 330 0 0 {name=l61 lab=tn7}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=Rn8 w=2e-6 l=19.815e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l62 lab=tn7}
C {lab_pin.sym} 1600 330 0 0 {name=l63 lab=tn8}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=Rn9 w=2e-6 l=25.015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=l64 lab=tn8}
C {lab_pin.sym} 1800 330 0 0 {name=l65 lab=tn9}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=Rn10 w=2e-6 l=31.560e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l66 lab=tn9}
C {lab_pin.sym} 2000 330 0 0 {name=l67 lab=tn10}
C {sg13g2_pr/rppd.sym} 2200 300 0 0 {name=Rn11 w=2e-6 l=39.805e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 270 0 0 {name=l68 lab=tn10}
C {lab_pin.sym} 2200 330 0 0 {name=l69 lab=tn11}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=Rn12 w=2e-6 l=50.180e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 270 0 0 {name=l70 lab=tn11}
C {lab_pin.sym} 2400 330 0 0 {name=l71 lab=tn12}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {local inverter, drives 4 pmos gates} 40 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l73 lab=g0}
C {lab_pin.sym} 20 830 0 0 {name=l74 lab=gb0}
C {lab_pin.sym} 20 800 0 0 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l76 lab=gb0}
C {lab_pin.sym} -20 900 0 0 {name=l77 lab=g0}
C {lab_pin.sym} 20 930 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l79 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MSNp0 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L=0.5u: most g per junction, carries vcm} 40 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 0 {name=l80 lab=xsp}
C {lab_pin.sym} -20 1100 0 0 {name=l81 lab=g0}
C {lab_pin.sym} 20 1130 0 0 {name=l82 lab=tp0}
C {lab_pin.sym} 20 1100 0 0 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MSPp0 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sense 10k at ss_cold, 30 fF for 11 off} 40 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l84 lab=tp0}
C {lab_pin.sym} -20 1200 0 0 {name=l85 lab=gb0}
C {lab_pin.sym} 20 1230 0 0 {name=l86 lab=xsp}
C {lab_pin.sym} 20 1200 0 0 {name=l87 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MENp0 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {entry 2.5k at ss_cold; 2x on codes 0-3 for ra} 40 1370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1320 0 0 {name=l88 lab=tp2}
C {lab_pin.sym} -20 1350 0 0 {name=l89 lab=g0}
C {lab_pin.sym} 20 1380 0 0 {name=l90 lab=pp}
C {lab_pin.sym} 20 1350 0 0 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1450 0 0 {name=MEPp0 l=0.15u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L=0.15u: pmos helps above vcm} 40 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1420 0 0 {name=l92 lab=pp}
C {lab_pin.sym} -20 1450 0 0 {name=l93 lab=gb0}
C {lab_pin.sym} 20 1480 0 0 {name=l94 lab=tp2}
C {lab_pin.sym} 20 1450 0 0 {name=l95 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MSNn0 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l96 lab=xsn}
C {lab_pin.sym} -20 1600 0 0 {name=l97 lab=g0}
C {lab_pin.sym} 20 1630 0 0 {name=l98 lab=tn0}
C {lab_pin.sym} 20 1600 0 0 {name=l99 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MSPn0 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l100 lab=tn0}
C {lab_pin.sym} -20 1700 0 0 {name=l101 lab=gb0}
C {lab_pin.sym} 20 1730 0 0 {name=l102 lab=xsn}
C {lab_pin.sym} 20 1700 0 0 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=MENn0 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1820 0 0 {name=l104 lab=tn2}
C {lab_pin.sym} -20 1850 0 0 {name=l105 lab=g0}
C {lab_pin.sym} 20 1880 0 0 {name=l106 lab=pn}
C {lab_pin.sym} 20 1850 0 0 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1950 0 0 {name=MEPn0 l=0.15u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1920 0 0 {name=l108 lab=pn}
C {lab_pin.sym} -20 1950 0 0 {name=l109 lab=gb0}
C {lab_pin.sym} 20 1980 0 0 {name=l110 lab=tn2}
C {lab_pin.sym} 20 1950 0 0 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l113 lab=g1}
C {lab_pin.sym} 320 830 0 0 {name=l114 lab=gb1}
C {lab_pin.sym} 320 800 0 0 {name=l115 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l116 lab=gb1}
C {lab_pin.sym} 280 900 0 0 {name=l117 lab=g1}
C {lab_pin.sym} 320 930 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l119 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MSNp1 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l120 lab=xsp}
C {lab_pin.sym} 280 1100 0 0 {name=l121 lab=g1}
C {lab_pin.sym} 320 1130 0 0 {name=l122 lab=tp1}
C {lab_pin.sym} 320 1100 0 0 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MSPp1 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l124 lab=tp1}
C {lab_pin.sym} 280 1200 0 0 {name=l125 lab=gb1}
C {lab_pin.sym} 320 1230 0 0 {name=l126 lab=xsp}
C {lab_pin.sym} 320 1200 0 0 {name=l127 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1350 0 0 {name=MENp1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1320 0 0 {name=l128 lab=tp3}
C {lab_pin.sym} 280 1350 0 0 {name=l129 lab=g1}
C {lab_pin.sym} 320 1380 0 0 {name=l130 lab=pp}
C {lab_pin.sym} 320 1350 0 0 {name=l131 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1450 0 0 {name=MEPp1 l=0.15u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1420 0 0 {name=l132 lab=pp}
C {lab_pin.sym} 280 1450 0 0 {name=l133 lab=gb1}
C {lab_pin.sym} 320 1480 0 0 {name=l134 lab=tp3}
C {lab_pin.sym} 320 1450 0 0 {name=l135 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MSNn1 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l136 lab=xsn}
C {lab_pin.sym} 280 1600 0 0 {name=l137 lab=g1}
C {lab_pin.sym} 320 1630 0 0 {name=l138 lab=tn1}
C {lab_pin.sym} 320 1600 0 0 {name=l139 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1700 0 0 {name=MSPn1 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1670 0 0 {name=l140 lab=tn1}
C {lab_pin.sym} 280 1700 0 0 {name=l141 lab=gb1}
C {lab_pin.sym} 320 1730 0 0 {name=l142 lab=xsn}
C {lab_pin.sym} 320 1700 0 0 {name=l143 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1850 0 0 {name=MENn1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1820 0 0 {name=l144 lab=tn3}
C {lab_pin.sym} 280 1850 0 0 {name=l145 lab=g1}
C {lab_pin.sym} 320 1880 0 0 {name=l146 lab=pn}
C {lab_pin.sym} 320 1850 0 0 {name=l147 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1950 0 0 {name=MEPn1 l=0.15u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1920 0 0 {name=l148 lab=pn}
C {lab_pin.sym} 280 1950 0 0 {name=l149 lab=gb1}
C {lab_pin.sym} 320 1980 0 0 {name=l150 lab=tn3}
C {lab_pin.sym} 320 1950 0 0 {name=l151 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l153 lab=g2}
C {lab_pin.sym} 620 830 0 0 {name=l154 lab=gb2}
C {lab_pin.sym} 620 800 0 0 {name=l155 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l156 lab=gb2}
C {lab_pin.sym} 580 900 0 0 {name=l157 lab=g2}
C {lab_pin.sym} 620 930 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l159 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MSNp2 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l160 lab=xsp}
C {lab_pin.sym} 580 1100 0 0 {name=l161 lab=g2}
C {lab_pin.sym} 620 1130 0 0 {name=l162 lab=tp2}
C {lab_pin.sym} 620 1100 0 0 {name=l163 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MSPp2 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l164 lab=tp2}
C {lab_pin.sym} 580 1200 0 0 {name=l165 lab=gb2}
C {lab_pin.sym} 620 1230 0 0 {name=l166 lab=xsp}
C {lab_pin.sym} 620 1200 0 0 {name=l167 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1350 0 0 {name=MENp2 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1320 0 0 {name=l168 lab=tp4}
C {lab_pin.sym} 580 1350 0 0 {name=l169 lab=g2}
C {lab_pin.sym} 620 1380 0 0 {name=l170 lab=pp}
C {lab_pin.sym} 620 1350 0 0 {name=l171 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1450 0 0 {name=MEPp2 l=0.15u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1420 0 0 {name=l172 lab=pp}
C {lab_pin.sym} 580 1450 0 0 {name=l173 lab=gb2}
C {lab_pin.sym} 620 1480 0 0 {name=l174 lab=tp4}
C {lab_pin.sym} 620 1450 0 0 {name=l175 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MSNn2 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l176 lab=xsn}
C {lab_pin.sym} 580 1600 0 0 {name=l177 lab=g2}
C {lab_pin.sym} 620 1630 0 0 {name=l178 lab=tn2}
C {lab_pin.sym} 620 1600 0 0 {name=l179 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1700 0 0 {name=MSPn2 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=l180 lab=tn2}
C {lab_pin.sym} 580 1700 0 0 {name=l181 lab=gb2}
C {lab_pin.sym} 620 1730 0 0 {name=l182 lab=xsn}
C {lab_pin.sym} 620 1700 0 0 {name=l183 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1850 0 0 {name=MENn2 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1820 0 0 {name=l184 lab=tn4}
C {lab_pin.sym} 580 1850 0 0 {name=l185 lab=g2}
C {lab_pin.sym} 620 1880 0 0 {name=l186 lab=pn}
C {lab_pin.sym} 620 1850 0 0 {name=l187 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1950 0 0 {name=MEPn2 l=0.15u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1920 0 0 {name=l188 lab=pn}
C {lab_pin.sym} 580 1950 0 0 {name=l189 lab=gb2}
C {lab_pin.sym} 620 1980 0 0 {name=l190 lab=tn4}
C {lab_pin.sym} 620 1950 0 0 {name=l191 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l193 lab=g3}
C {lab_pin.sym} 920 830 0 0 {name=l194 lab=gb3}
C {lab_pin.sym} 920 800 0 0 {name=l195 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l196 lab=gb3}
C {lab_pin.sym} 880 900 0 0 {name=l197 lab=g3}
C {lab_pin.sym} 920 930 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l199 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MSNp3 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l200 lab=xsp}
C {lab_pin.sym} 880 1100 0 0 {name=l201 lab=g3}
C {lab_pin.sym} 920 1130 0 0 {name=l202 lab=tp3}
C {lab_pin.sym} 920 1100 0 0 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MSPp3 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l204 lab=tp3}
C {lab_pin.sym} 880 1200 0 0 {name=l205 lab=gb3}
C {lab_pin.sym} 920 1230 0 0 {name=l206 lab=xsp}
C {lab_pin.sym} 920 1200 0 0 {name=l207 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1350 0 0 {name=MENp3 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1320 0 0 {name=l208 lab=tp5}
C {lab_pin.sym} 880 1350 0 0 {name=l209 lab=g3}
C {lab_pin.sym} 920 1380 0 0 {name=l210 lab=pp}
C {lab_pin.sym} 920 1350 0 0 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1450 0 0 {name=MEPp3 l=0.15u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1420 0 0 {name=l212 lab=pp}
C {lab_pin.sym} 880 1450 0 0 {name=l213 lab=gb3}
C {lab_pin.sym} 920 1480 0 0 {name=l214 lab=tp5}
C {lab_pin.sym} 920 1450 0 0 {name=l215 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MSNn3 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l216 lab=xsn}
C {lab_pin.sym} 880 1600 0 0 {name=l217 lab=g3}
C {lab_pin.sym} 920 1630 0 0 {name=l218 lab=tn3}
C {lab_pin.sym} 920 1600 0 0 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1700 0 0 {name=MSPn3 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=l220 lab=tn3}
C {lab_pin.sym} 880 1700 0 0 {name=l221 lab=gb3}
C {lab_pin.sym} 920 1730 0 0 {name=l222 lab=xsn}
C {lab_pin.sym} 920 1700 0 0 {name=l223 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1850 0 0 {name=MENn3 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1820 0 0 {name=l224 lab=tn5}
C {lab_pin.sym} 880 1850 0 0 {name=l225 lab=g3}
C {lab_pin.sym} 920 1880 0 0 {name=l226 lab=pn}
C {lab_pin.sym} 920 1850 0 0 {name=l227 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1950 0 0 {name=MEPn3 l=0.15u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1920 0 0 {name=l228 lab=pn}
C {lab_pin.sym} 880 1950 0 0 {name=l229 lab=gb3}
C {lab_pin.sym} 920 1980 0 0 {name=l230 lab=tn5}
C {lab_pin.sym} 920 1950 0 0 {name=l231 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l233 lab=g4}
C {lab_pin.sym} 1220 830 0 0 {name=l234 lab=gb4}
C {lab_pin.sym} 1220 800 0 0 {name=l235 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l236 lab=gb4}
C {lab_pin.sym} 1180 900 0 0 {name=l237 lab=g4}
C {lab_pin.sym} 1220 930 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l239 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MSNp4 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l240 lab=xsp}
C {lab_pin.sym} 1180 1100 0 0 {name=l241 lab=g4}
C {lab_pin.sym} 1220 1130 0 0 {name=l242 lab=tp4}
C {lab_pin.sym} 1220 1100 0 0 {name=l243 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MSPp4 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l244 lab=tp4}
C {lab_pin.sym} 1180 1200 0 0 {name=l245 lab=gb4}
C {lab_pin.sym} 1220 1230 0 0 {name=l246 lab=xsp}
C {lab_pin.sym} 1220 1200 0 0 {name=l247 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1350 0 0 {name=MENp4 l=0.5u w=9.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1320 0 0 {name=l248 lab=tp6}
C {lab_pin.sym} 1180 1350 0 0 {name=l249 lab=g4}
C {lab_pin.sym} 1220 1380 0 0 {name=l250 lab=pp}
C {lab_pin.sym} 1220 1350 0 0 {name=l251 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1450 0 0 {name=MEPp4 l=0.15u w=12.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1420 0 0 {name=l252 lab=pp}
C {lab_pin.sym} 1180 1450 0 0 {name=l253 lab=gb4}
C {lab_pin.sym} 1220 1480 0 0 {name=l254 lab=tp6}
C {lab_pin.sym} 1220 1450 0 0 {name=l255 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MSNn4 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l256 lab=xsn}
C {lab_pin.sym} 1180 1600 0 0 {name=l257 lab=g4}
C {lab_pin.sym} 1220 1630 0 0 {name=l258 lab=tn4}
C {lab_pin.sym} 1220 1600 0 0 {name=l259 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1700 0 0 {name=MSPn4 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l260 lab=tn4}
C {lab_pin.sym} 1180 1700 0 0 {name=l261 lab=gb4}
C {lab_pin.sym} 1220 1730 0 0 {name=l262 lab=xsn}
C {lab_pin.sym} 1220 1700 0 0 {name=l263 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1850 0 0 {name=MENn4 l=0.5u w=9.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1820 0 0 {name=l264 lab=tn6}
C {lab_pin.sym} 1180 1850 0 0 {name=l265 lab=g4}
C {lab_pin.sym} 1220 1880 0 0 {name=l266 lab=pn}
C {lab_pin.sym} 1220 1850 0 0 {name=l267 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1950 0 0 {name=MEPn4 l=0.15u w=12.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1920 0 0 {name=l268 lab=pn}
C {lab_pin.sym} 1180 1950 0 0 {name=l269 lab=gb4}
C {lab_pin.sym} 1220 1980 0 0 {name=l270 lab=tn6}
C {lab_pin.sym} 1220 1950 0 0 {name=l271 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l273 lab=g5}
C {lab_pin.sym} 1520 830 0 0 {name=l274 lab=gb5}
C {lab_pin.sym} 1520 800 0 0 {name=l275 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l276 lab=gb5}
C {lab_pin.sym} 1480 900 0 0 {name=l277 lab=g5}
C {lab_pin.sym} 1520 930 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l279 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=MSNp5 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l280 lab=xsp}
C {lab_pin.sym} 1480 1100 0 0 {name=l281 lab=g5}
C {lab_pin.sym} 1520 1130 0 0 {name=l282 lab=tp5}
C {lab_pin.sym} 1520 1100 0 0 {name=l283 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MSPp5 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l284 lab=tp5}
C {lab_pin.sym} 1480 1200 0 0 {name=l285 lab=gb5}
C {lab_pin.sym} 1520 1230 0 0 {name=l286 lab=xsp}
C {lab_pin.sym} 1520 1200 0 0 {name=l287 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1350 0 0 {name=MENp5 l=0.5u w=7.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1320 0 0 {name=l288 lab=tp7}
C {lab_pin.sym} 1480 1350 0 0 {name=l289 lab=g5}
C {lab_pin.sym} 1520 1380 0 0 {name=l290 lab=pp}
C {lab_pin.sym} 1520 1350 0 0 {name=l291 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1450 0 0 {name=MEPp5 l=0.15u w=10.1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1420 0 0 {name=l292 lab=pp}
C {lab_pin.sym} 1480 1450 0 0 {name=l293 lab=gb5}
C {lab_pin.sym} 1520 1480 0 0 {name=l294 lab=tp7}
C {lab_pin.sym} 1520 1450 0 0 {name=l295 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MSNn5 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l296 lab=xsn}
C {lab_pin.sym} 1480 1600 0 0 {name=l297 lab=g5}
C {lab_pin.sym} 1520 1630 0 0 {name=l298 lab=tn5}
C {lab_pin.sym} 1520 1600 0 0 {name=l299 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1700 0 0 {name=MSPn5 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 0 {name=l300 lab=tn5}
C {lab_pin.sym} 1480 1700 0 0 {name=l301 lab=gb5}
C {lab_pin.sym} 1520 1730 0 0 {name=l302 lab=xsn}
C {lab_pin.sym} 1520 1700 0 0 {name=l303 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1850 0 0 {name=MENn5 l=0.5u w=7.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1820 0 0 {name=l304 lab=tn7}
C {lab_pin.sym} 1480 1850 0 0 {name=l305 lab=g5}
C {lab_pin.sym} 1520 1880 0 0 {name=l306 lab=pn}
C {lab_pin.sym} 1520 1850 0 0 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1950 0 0 {name=MEPn5 l=0.15u w=10.1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1920 0 0 {name=l308 lab=pn}
C {lab_pin.sym} 1480 1950 0 0 {name=l309 lab=gb5}
C {lab_pin.sym} 1520 1980 0 0 {name=l310 lab=tn7}
C {lab_pin.sym} 1520 1950 0 0 {name=l311 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MIP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l312 lab=vdd}
C {lab_pin.sym} 1780 800 0 0 {name=l313 lab=g6}
C {lab_pin.sym} 1820 830 0 0 {name=l314 lab=gb6}
C {lab_pin.sym} 1820 800 0 0 {name=l315 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MIN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l316 lab=gb6}
C {lab_pin.sym} 1780 900 0 0 {name=l317 lab=g6}
C {lab_pin.sym} 1820 930 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l319 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MSNp6 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l320 lab=xsp}
C {lab_pin.sym} 1780 1100 0 0 {name=l321 lab=g6}
C {lab_pin.sym} 1820 1130 0 0 {name=l322 lab=tp6}
C {lab_pin.sym} 1820 1100 0 0 {name=l323 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MSPp6 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l324 lab=tp6}
C {lab_pin.sym} 1780 1200 0 0 {name=l325 lab=gb6}
C {lab_pin.sym} 1820 1230 0 0 {name=l326 lab=xsp}
C {lab_pin.sym} 1820 1200 0 0 {name=l327 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1350 0 0 {name=MENp6 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1320 0 0 {name=l328 lab=tp8}
C {lab_pin.sym} 1780 1350 0 0 {name=l329 lab=g6}
C {lab_pin.sym} 1820 1380 0 0 {name=l330 lab=pp}
C {lab_pin.sym} 1820 1350 0 0 {name=l331 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1450 0 0 {name=MEPp6 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1420 0 0 {name=l332 lab=pp}
C {lab_pin.sym} 1780 1450 0 0 {name=l333 lab=gb6}
C {lab_pin.sym} 1820 1480 0 0 {name=l334 lab=tp8}
C {lab_pin.sym} 1820 1450 0 0 {name=l335 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MSNn6 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l336 lab=xsn}
C {lab_pin.sym} 1780 1600 0 0 {name=l337 lab=g6}
C {lab_pin.sym} 1820 1630 0 0 {name=l338 lab=tn6}
C {lab_pin.sym} 1820 1600 0 0 {name=l339 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1700 0 0 {name=MSPn6 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 0 {name=l340 lab=tn6}
C {lab_pin.sym} 1780 1700 0 0 {name=l341 lab=gb6}
C {lab_pin.sym} 1820 1730 0 0 {name=l342 lab=xsn}
C {lab_pin.sym} 1820 1700 0 0 {name=l343 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1850 0 0 {name=MENn6 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1820 0 0 {name=l344 lab=tn8}
C {lab_pin.sym} 1780 1850 0 0 {name=l345 lab=g6}
C {lab_pin.sym} 1820 1880 0 0 {name=l346 lab=pn}
C {lab_pin.sym} 1820 1850 0 0 {name=l347 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1950 0 0 {name=MEPn6 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1920 0 0 {name=l348 lab=pn}
C {lab_pin.sym} 1780 1950 0 0 {name=l349 lab=gb6}
C {lab_pin.sym} 1820 1980 0 0 {name=l350 lab=tn8}
C {lab_pin.sym} 1820 1950 0 0 {name=l351 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MIP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l352 lab=vdd}
C {lab_pin.sym} 2080 800 0 0 {name=l353 lab=g7}
C {lab_pin.sym} 2120 830 0 0 {name=l354 lab=gb7}
C {lab_pin.sym} 2120 800 0 0 {name=l355 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MIN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l356 lab=gb7}
C {lab_pin.sym} 2080 900 0 0 {name=l357 lab=g7}
C {lab_pin.sym} 2120 930 0 0 {name=l358 lab=vss}
C {lab_pin.sym} 2120 900 0 0 {name=l359 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=MSNp7 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l360 lab=xsp}
C {lab_pin.sym} 2080 1100 0 0 {name=l361 lab=g7}
C {lab_pin.sym} 2120 1130 0 0 {name=l362 lab=tp7}
C {lab_pin.sym} 2120 1100 0 0 {name=l363 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MSPp7 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l364 lab=tp7}
C {lab_pin.sym} 2080 1200 0 0 {name=l365 lab=gb7}
C {lab_pin.sym} 2120 1230 0 0 {name=l366 lab=xsp}
C {lab_pin.sym} 2120 1200 0 0 {name=l367 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1350 0 0 {name=MENp7 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1320 0 0 {name=l368 lab=tp9}
C {lab_pin.sym} 2080 1350 0 0 {name=l369 lab=g7}
C {lab_pin.sym} 2120 1380 0 0 {name=l370 lab=pp}
C {lab_pin.sym} 2120 1350 0 0 {name=l371 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1450 0 0 {name=MEPp7 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1420 0 0 {name=l372 lab=pp}
C {lab_pin.sym} 2080 1450 0 0 {name=l373 lab=gb7}
C {lab_pin.sym} 2120 1480 0 0 {name=l374 lab=tp9}
C {lab_pin.sym} 2120 1450 0 0 {name=l375 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MSNn7 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 0 {name=l376 lab=xsn}
C {lab_pin.sym} 2080 1600 0 0 {name=l377 lab=g7}
C {lab_pin.sym} 2120 1630 0 0 {name=l378 lab=tn7}
C {lab_pin.sym} 2120 1600 0 0 {name=l379 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1700 0 0 {name=MSPn7 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1670 0 0 {name=l380 lab=tn7}
C {lab_pin.sym} 2080 1700 0 0 {name=l381 lab=gb7}
C {lab_pin.sym} 2120 1730 0 0 {name=l382 lab=xsn}
C {lab_pin.sym} 2120 1700 0 0 {name=l383 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1850 0 0 {name=MENn7 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1820 0 0 {name=l384 lab=tn9}
C {lab_pin.sym} 2080 1850 0 0 {name=l385 lab=g7}
C {lab_pin.sym} 2120 1880 0 0 {name=l386 lab=pn}
C {lab_pin.sym} 2120 1850 0 0 {name=l387 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1950 0 0 {name=MEPn7 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1920 0 0 {name=l388 lab=pn}
C {lab_pin.sym} 2080 1950 0 0 {name=l389 lab=gb7}
C {lab_pin.sym} 2120 1980 0 0 {name=l390 lab=tn9}
C {lab_pin.sym} 2120 1950 0 0 {name=l391 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MIP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l392 lab=vdd}
C {lab_pin.sym} 2380 800 0 0 {name=l393 lab=g8}
C {lab_pin.sym} 2420 830 0 0 {name=l394 lab=gb8}
C {lab_pin.sym} 2420 800 0 0 {name=l395 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MIN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l396 lab=gb8}
C {lab_pin.sym} 2380 900 0 0 {name=l397 lab=g8}
C {lab_pin.sym} 2420 930 0 0 {name=l398 lab=vss}
C {lab_pin.sym} 2420 900 0 0 {name=l399 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MSNp8 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l400 lab=xsp}
C {lab_pin.sym} 2380 1100 0 0 {name=l401 lab=g8}
C {lab_pin.sym} 2420 1130 0 0 {name=l402 lab=tp8}
C {lab_pin.sym} 2420 1100 0 0 {name=l403 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MSPp8 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l404 lab=tp8}
C {lab_pin.sym} 2380 1200 0 0 {name=l405 lab=gb8}
C {lab_pin.sym} 2420 1230 0 0 {name=l406 lab=xsp}
C {lab_pin.sym} 2420 1200 0 0 {name=l407 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1350 0 0 {name=MENp8 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1320 0 0 {name=l408 lab=tp10}
C {lab_pin.sym} 2380 1350 0 0 {name=l409 lab=g8}
C {lab_pin.sym} 2420 1380 0 0 {name=l410 lab=pp}
C {lab_pin.sym} 2420 1350 0 0 {name=l411 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1450 0 0 {name=MEPp8 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1420 0 0 {name=l412 lab=pp}
C {lab_pin.sym} 2380 1450 0 0 {name=l413 lab=gb8}
C {lab_pin.sym} 2420 1480 0 0 {name=l414 lab=tp10}
C {lab_pin.sym} 2420 1450 0 0 {name=l415 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MSNn8 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l416 lab=xsn}
C {lab_pin.sym} 2380 1600 0 0 {name=l417 lab=g8}
C {lab_pin.sym} 2420 1630 0 0 {name=l418 lab=tn8}
C {lab_pin.sym} 2420 1600 0 0 {name=l419 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1700 0 0 {name=MSPn8 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1670 0 0 {name=l420 lab=tn8}
C {lab_pin.sym} 2380 1700 0 0 {name=l421 lab=gb8}
C {lab_pin.sym} 2420 1730 0 0 {name=l422 lab=xsn}
C {lab_pin.sym} 2420 1700 0 0 {name=l423 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1850 0 0 {name=MENn8 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1820 0 0 {name=l424 lab=tn10}
C {lab_pin.sym} 2380 1850 0 0 {name=l425 lab=g8}
C {lab_pin.sym} 2420 1880 0 0 {name=l426 lab=pn}
C {lab_pin.sym} 2420 1850 0 0 {name=l427 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1950 0 0 {name=MEPn8 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1920 0 0 {name=l428 lab=pn}
C {lab_pin.sym} 2380 1950 0 0 {name=l429 lab=gb8}
C {lab_pin.sym} 2420 1980 0 0 {name=l430 lab=tn10}
C {lab_pin.sym} 2420 1950 0 0 {name=l431 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 800 0 0 {name=MIP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 0 {name=l432 lab=vdd}
C {lab_pin.sym} 2680 800 0 0 {name=l433 lab=g9}
C {lab_pin.sym} 2720 830 0 0 {name=l434 lab=gb9}
C {lab_pin.sym} 2720 800 0 0 {name=l435 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 900 0 0 {name=MIN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 870 0 0 {name=l436 lab=gb9}
C {lab_pin.sym} 2680 900 0 0 {name=l437 lab=g9}
C {lab_pin.sym} 2720 930 0 0 {name=l438 lab=vss}
C {lab_pin.sym} 2720 900 0 0 {name=l439 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1100 0 0 {name=MSNp9 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1070 0 0 {name=l440 lab=xsp}
C {lab_pin.sym} 2680 1100 0 0 {name=l441 lab=g9}
C {lab_pin.sym} 2720 1130 0 0 {name=l442 lab=tp9}
C {lab_pin.sym} 2720 1100 0 0 {name=l443 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=MSPp9 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 0 {name=l444 lab=tp9}
C {lab_pin.sym} 2680 1200 0 0 {name=l445 lab=gb9}
C {lab_pin.sym} 2720 1230 0 0 {name=l446 lab=xsp}
C {lab_pin.sym} 2720 1200 0 0 {name=l447 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1350 0 0 {name=MENp9 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1320 0 0 {name=l448 lab=tp11}
C {lab_pin.sym} 2680 1350 0 0 {name=l449 lab=g9}
C {lab_pin.sym} 2720 1380 0 0 {name=l450 lab=pp}
C {lab_pin.sym} 2720 1350 0 0 {name=l451 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1450 0 0 {name=MEPp9 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1420 0 0 {name=l452 lab=pp}
C {lab_pin.sym} 2680 1450 0 0 {name=l453 lab=gb9}
C {lab_pin.sym} 2720 1480 0 0 {name=l454 lab=tp11}
C {lab_pin.sym} 2720 1450 0 0 {name=l455 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1600 0 0 {name=MSNn9 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1570 0 0 {name=l456 lab=xsn}
C {lab_pin.sym} 2680 1600 0 0 {name=l457 lab=g9}
C {lab_pin.sym} 2720 1630 0 0 {name=l458 lab=tn9}
C {lab_pin.sym} 2720 1600 0 0 {name=l459 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1700 0 0 {name=MSPn9 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1670 0 0 {name=l460 lab=tn9}
C {lab_pin.sym} 2680 1700 0 0 {name=l461 lab=gb9}
C {lab_pin.sym} 2720 1730 0 0 {name=l462 lab=xsn}
C {lab_pin.sym} 2720 1700 0 0 {name=l463 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1850 0 0 {name=MENn9 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1820 0 0 {name=l464 lab=tn11}
C {lab_pin.sym} 2680 1850 0 0 {name=l465 lab=g9}
C {lab_pin.sym} 2720 1880 0 0 {name=l466 lab=pn}
C {lab_pin.sym} 2720 1850 0 0 {name=l467 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1950 0 0 {name=MEPn9 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1920 0 0 {name=l468 lab=pn}
C {lab_pin.sym} 2680 1950 0 0 {name=l469 lab=gb9}
C {lab_pin.sym} 2720 1980 0 0 {name=l470 lab=tn11}
C {lab_pin.sym} 2720 1950 0 0 {name=l471 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=MIP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l472 lab=vdd}
C {lab_pin.sym} 2980 800 0 0 {name=l473 lab=g10}
C {lab_pin.sym} 3020 830 0 0 {name=l474 lab=gb10}
C {lab_pin.sym} 3020 800 0 0 {name=l475 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 900 0 0 {name=MIN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 0 {name=l476 lab=gb10}
C {lab_pin.sym} 2980 900 0 0 {name=l477 lab=g10}
C {lab_pin.sym} 3020 930 0 0 {name=l478 lab=vss}
C {lab_pin.sym} 3020 900 0 0 {name=l479 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1100 0 0 {name=MSNp10 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 0 {name=l480 lab=xsp}
C {lab_pin.sym} 2980 1100 0 0 {name=l481 lab=g10}
C {lab_pin.sym} 3020 1130 0 0 {name=l482 lab=tp10}
C {lab_pin.sym} 3020 1100 0 0 {name=l483 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=MSPp10 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l484 lab=tp10}
C {lab_pin.sym} 2980 1200 0 0 {name=l485 lab=gb10}
C {lab_pin.sym} 3020 1230 0 0 {name=l486 lab=xsp}
C {lab_pin.sym} 3020 1200 0 0 {name=l487 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1350 0 0 {name=MENp10 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1320 0 0 {name=l488 lab=tp12}
C {lab_pin.sym} 2980 1350 0 0 {name=l489 lab=g10}
C {lab_pin.sym} 3020 1380 0 0 {name=l490 lab=pp}
C {lab_pin.sym} 3020 1350 0 0 {name=l491 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1450 0 0 {name=MEPp10 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1420 0 0 {name=l492 lab=pp}
C {lab_pin.sym} 2980 1450 0 0 {name=l493 lab=gb10}
C {lab_pin.sym} 3020 1480 0 0 {name=l494 lab=tp12}
C {lab_pin.sym} 3020 1450 0 0 {name=l495 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1600 0 0 {name=MSNn10 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 0 {name=l496 lab=xsn}
C {lab_pin.sym} 2980 1600 0 0 {name=l497 lab=g10}
C {lab_pin.sym} 3020 1630 0 0 {name=l498 lab=tn10}
C {lab_pin.sym} 3020 1600 0 0 {name=l499 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1700 0 0 {name=MSPn10 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1670 0 0 {name=l500 lab=tn10}
C {lab_pin.sym} 2980 1700 0 0 {name=l501 lab=gb10}
C {lab_pin.sym} 3020 1730 0 0 {name=l502 lab=xsn}
C {lab_pin.sym} 3020 1700 0 0 {name=l503 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1850 0 0 {name=MENn10 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1820 0 0 {name=l504 lab=tn12}
C {lab_pin.sym} 2980 1850 0 0 {name=l505 lab=g10}
C {lab_pin.sym} 3020 1880 0 0 {name=l506 lab=pn}
C {lab_pin.sym} 3020 1850 0 0 {name=l507 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1950 0 0 {name=MEPn10 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1920 0 0 {name=l508 lab=pn}
C {lab_pin.sym} 2980 1950 0 0 {name=l509 lab=gb10}
C {lab_pin.sym} 3020 1980 0 0 {name=l510 lab=tn12}
C {lab_pin.sym} 3020 1950 0 0 {name=l511 lab=vdd}
