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
C {ipin.sym} -400 240 0 0 {name=p7 lab=tap5}
C {ipin.sym} -400 280 0 0 {name=p8 lab=tap4}
C {ipin.sym} -400 320 0 0 {name=p9 lab=tap3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=tap2}
C {ipin.sym} -400 400 0 0 {name=p11 lab=tap1}
C {ipin.sym} -400 440 0 0 {name=p12 lab=tap0}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vss}
T {rppd w=2u, l from the kit's R = 129.23 ohm/um * l + 35 ohm} -400 -80 0 0 0.2 0.2 {}
T {p-side string, Rb(j) = 6.325k*10^(j/10) from outp to tpj} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rp0 w=2e-6 l=48.675e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=tp0}
T {6325 ohm} 40 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=Rp1 w=2e-6 l=12.400e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -30 0 0 {name=l3 lab=tp0}
C {lab_pin.sym} 250 30 0 0 {name=l4 lab=tp1}
T {1638 ohm} 290 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=Rp2 w=2e-6 l=15.685e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l5 lab=tp1}
C {lab_pin.sym} 500 30 0 0 {name=l6 lab=tp2}
T {2062 ohm} 540 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 0 0 0 {name=Rp3 w=2e-6 l=19.815e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -30 0 0 {name=l7 lab=tp2}
C {lab_pin.sym} 750 30 0 0 {name=l8 lab=tp3}
T {2595 ohm} 790 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rp4 w=2e-6 l=25.015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l9 lab=tp3}
C {lab_pin.sym} 1000 30 0 0 {name=l10 lab=tp4}
T {3267 ohm} 1040 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 0 0 0 {name=Rp5 w=2e-6 l=31.560e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -30 0 0 {name=l11 lab=tp4}
C {lab_pin.sym} 1250 30 0 0 {name=l12 lab=tp5}
T {4113 ohm} 1290 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=Rp6 w=2e-6 l=39.805e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l13 lab=tp5}
C {lab_pin.sym} 1500 30 0 0 {name=l14 lab=tp6}
T {5179 ohm} 1540 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1750 0 0 0 {name=Rp7 w=2e-6 l=50.180e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -30 0 0 {name=l15 lab=tp6}
C {lab_pin.sym} 1750 30 0 0 {name=l16 lab=tp7}
T {6519 ohm} 1790 20 0 0 0.2 0.2 {}
T {n-side string, Rb(j) = 6.325k*10^(j/10) from outn to tnj} 0 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rn0 w=2e-6 l=48.675e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=tn0}
C {sg13g2_pr/rppd.sym} 250 300 0 0 {name=Rn1 w=2e-6 l=12.400e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 270 0 0 {name=l19 lab=tn0}
C {lab_pin.sym} 250 330 0 0 {name=l20 lab=tn1}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=Rn2 w=2e-6 l=15.685e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 0 {name=l21 lab=tn1}
C {lab_pin.sym} 500 330 0 0 {name=l22 lab=tn2}
C {sg13g2_pr/rppd.sym} 750 300 0 0 {name=Rn3 w=2e-6 l=19.815e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 270 0 0 {name=l23 lab=tn2}
C {lab_pin.sym} 750 330 0 0 {name=l24 lab=tn3}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=Rn4 w=2e-6 l=25.015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l25 lab=tn3}
C {lab_pin.sym} 1000 330 0 0 {name=l26 lab=tn4}
C {sg13g2_pr/rppd.sym} 1250 300 0 0 {name=Rn5 w=2e-6 l=31.560e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 270 0 0 {name=l27 lab=tn4}
C {lab_pin.sym} 1250 330 0 0 {name=l28 lab=tn5}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=Rn6 w=2e-6 l=39.805e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l29 lab=tn5}
C {lab_pin.sym} 1500 330 0 0 {name=l30 lab=tn6}
C {sg13g2_pr/rppd.sym} 1750 300 0 0 {name=Rn7 w=2e-6 l=50.180e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 270 0 0 {name=l31 lab=tn6}
C {lab_pin.sym} 1750 330 0 0 {name=l32 lab=tn7}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l34 lab=tap0}
C {lab_pin.sym} 20 830 0 0 {name=l35 lab=gb0}
C {lab_pin.sym} 20 800 0 0 {name=l36 lab=vdd}
T {local inverter} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l37 lab=gb0}
C {lab_pin.sym} -20 900 0 0 {name=l38 lab=tap0}
C {lab_pin.sym} 20 930 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MSNp0 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l41 lab=xsp}
C {lab_pin.sym} -20 1100 0 0 {name=l42 lab=tap0}
C {lab_pin.sym} 20 1130 0 0 {name=l43 lab=tp0}
C {lab_pin.sym} 20 1100 0 0 {name=l44 lab=vss}
T {L=0.5u: most g per junction, carries vcm} 40 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MSPp0 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l45 lab=tp0}
C {lab_pin.sym} -20 1200 0 0 {name=l46 lab=gb0}
C {lab_pin.sym} 20 1230 0 0 {name=l47 lab=xsp}
C {lab_pin.sym} 20 1200 0 0 {name=l48 lab=vdd}
T {sense 10k at ss_cold, 5 off load X} 40 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MENp0 l=0.5u w=7.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 0 {name=l49 lab=tp2}
C {lab_pin.sym} -20 1350 0 0 {name=l50 lab=tap0}
C {lab_pin.sym} 20 1380 0 0 {name=l51 lab=pp}
C {lab_pin.sym} 20 1350 0 0 {name=l52 lab=vss}
T {entry 2.5k at ss_cold, wider on tap 0 for its 3.7k Ra} 40 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1450 0 0 {name=MEPp0 l=0.15u w=10.1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1420 0 0 {name=l53 lab=pp}
C {lab_pin.sym} -20 1450 0 0 {name=l54 lab=gb0}
C {lab_pin.sym} 20 1480 0 0 {name=l55 lab=tp2}
C {lab_pin.sym} 20 1450 0 0 {name=l56 lab=vdd}
T {L=0.15u: pmos helps above vcm} 40 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MSNn0 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l57 lab=xsn}
C {lab_pin.sym} -20 1600 0 0 {name=l58 lab=tap0}
C {lab_pin.sym} 20 1630 0 0 {name=l59 lab=tn0}
C {lab_pin.sym} 20 1600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MSPn0 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l61 lab=tn0}
C {lab_pin.sym} -20 1700 0 0 {name=l62 lab=gb0}
C {lab_pin.sym} 20 1730 0 0 {name=l63 lab=xsn}
C {lab_pin.sym} 20 1700 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=MENn0 l=0.5u w=7.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1820 0 0 {name=l65 lab=tn2}
C {lab_pin.sym} -20 1850 0 0 {name=l66 lab=tap0}
C {lab_pin.sym} 20 1880 0 0 {name=l67 lab=pn}
C {lab_pin.sym} 20 1850 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1950 0 0 {name=MEPn0 l=0.15u w=10.1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1920 0 0 {name=l69 lab=pn}
C {lab_pin.sym} -20 1950 0 0 {name=l70 lab=gb0}
C {lab_pin.sym} 20 1980 0 0 {name=l71 lab=tn2}
C {lab_pin.sym} 20 1950 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l74 lab=tap1}
C {lab_pin.sym} 420 830 0 0 {name=l75 lab=gb1}
C {lab_pin.sym} 420 800 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l77 lab=gb1}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=tap1}
C {lab_pin.sym} 420 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MSNp1 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l81 lab=xsp}
C {lab_pin.sym} 380 1100 0 0 {name=l82 lab=tap1}
C {lab_pin.sym} 420 1130 0 0 {name=l83 lab=tp1}
C {lab_pin.sym} 420 1100 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MSPp1 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l85 lab=tp1}
C {lab_pin.sym} 380 1200 0 0 {name=l86 lab=gb1}
C {lab_pin.sym} 420 1230 0 0 {name=l87 lab=xsp}
C {lab_pin.sym} 420 1200 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1350 0 0 {name=MENp1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1320 0 0 {name=l89 lab=tp3}
C {lab_pin.sym} 380 1350 0 0 {name=l90 lab=tap1}
C {lab_pin.sym} 420 1380 0 0 {name=l91 lab=pp}
C {lab_pin.sym} 420 1350 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1450 0 0 {name=MEPp1 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1420 0 0 {name=l93 lab=pp}
C {lab_pin.sym} 380 1450 0 0 {name=l94 lab=gb1}
C {lab_pin.sym} 420 1480 0 0 {name=l95 lab=tp3}
C {lab_pin.sym} 420 1450 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MSNn1 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l97 lab=xsn}
C {lab_pin.sym} 380 1600 0 0 {name=l98 lab=tap1}
C {lab_pin.sym} 420 1630 0 0 {name=l99 lab=tn1}
C {lab_pin.sym} 420 1600 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1700 0 0 {name=MSPn1 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l101 lab=tn1}
C {lab_pin.sym} 380 1700 0 0 {name=l102 lab=gb1}
C {lab_pin.sym} 420 1730 0 0 {name=l103 lab=xsn}
C {lab_pin.sym} 420 1700 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1850 0 0 {name=MENn1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1820 0 0 {name=l105 lab=tn3}
C {lab_pin.sym} 380 1850 0 0 {name=l106 lab=tap1}
C {lab_pin.sym} 420 1880 0 0 {name=l107 lab=pn}
C {lab_pin.sym} 420 1850 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1950 0 0 {name=MEPn1 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1920 0 0 {name=l109 lab=pn}
C {lab_pin.sym} 380 1950 0 0 {name=l110 lab=gb1}
C {lab_pin.sym} 420 1980 0 0 {name=l111 lab=tn3}
C {lab_pin.sym} 420 1950 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l114 lab=tap2}
C {lab_pin.sym} 820 830 0 0 {name=l115 lab=gb2}
C {lab_pin.sym} 820 800 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l117 lab=gb2}
C {lab_pin.sym} 780 900 0 0 {name=l118 lab=tap2}
C {lab_pin.sym} 820 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MSNp2 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l121 lab=xsp}
C {lab_pin.sym} 780 1100 0 0 {name=l122 lab=tap2}
C {lab_pin.sym} 820 1130 0 0 {name=l123 lab=tp2}
C {lab_pin.sym} 820 1100 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MSPp2 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l125 lab=tp2}
C {lab_pin.sym} 780 1200 0 0 {name=l126 lab=gb2}
C {lab_pin.sym} 820 1230 0 0 {name=l127 lab=xsp}
C {lab_pin.sym} 820 1200 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1350 0 0 {name=MENp2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1320 0 0 {name=l129 lab=tp4}
C {lab_pin.sym} 780 1350 0 0 {name=l130 lab=tap2}
C {lab_pin.sym} 820 1380 0 0 {name=l131 lab=pp}
C {lab_pin.sym} 820 1350 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1450 0 0 {name=MEPp2 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1420 0 0 {name=l133 lab=pp}
C {lab_pin.sym} 780 1450 0 0 {name=l134 lab=gb2}
C {lab_pin.sym} 820 1480 0 0 {name=l135 lab=tp4}
C {lab_pin.sym} 820 1450 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MSNn2 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l137 lab=xsn}
C {lab_pin.sym} 780 1600 0 0 {name=l138 lab=tap2}
C {lab_pin.sym} 820 1630 0 0 {name=l139 lab=tn2}
C {lab_pin.sym} 820 1600 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1700 0 0 {name=MSPn2 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 0 {name=l141 lab=tn2}
C {lab_pin.sym} 780 1700 0 0 {name=l142 lab=gb2}
C {lab_pin.sym} 820 1730 0 0 {name=l143 lab=xsn}
C {lab_pin.sym} 820 1700 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1850 0 0 {name=MENn2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1820 0 0 {name=l145 lab=tn4}
C {lab_pin.sym} 780 1850 0 0 {name=l146 lab=tap2}
C {lab_pin.sym} 820 1880 0 0 {name=l147 lab=pn}
C {lab_pin.sym} 820 1850 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1950 0 0 {name=MEPn2 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1920 0 0 {name=l149 lab=pn}
C {lab_pin.sym} 780 1950 0 0 {name=l150 lab=gb2}
C {lab_pin.sym} 820 1980 0 0 {name=l151 lab=tn4}
C {lab_pin.sym} 820 1950 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l154 lab=tap3}
C {lab_pin.sym} 1220 830 0 0 {name=l155 lab=gb3}
C {lab_pin.sym} 1220 800 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l157 lab=gb3}
C {lab_pin.sym} 1180 900 0 0 {name=l158 lab=tap3}
C {lab_pin.sym} 1220 930 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MSNp3 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l161 lab=xsp}
C {lab_pin.sym} 1180 1100 0 0 {name=l162 lab=tap3}
C {lab_pin.sym} 1220 1130 0 0 {name=l163 lab=tp3}
C {lab_pin.sym} 1220 1100 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MSPp3 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l165 lab=tp3}
C {lab_pin.sym} 1180 1200 0 0 {name=l166 lab=gb3}
C {lab_pin.sym} 1220 1230 0 0 {name=l167 lab=xsp}
C {lab_pin.sym} 1220 1200 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1350 0 0 {name=MENp3 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1320 0 0 {name=l169 lab=tp5}
C {lab_pin.sym} 1180 1350 0 0 {name=l170 lab=tap3}
C {lab_pin.sym} 1220 1380 0 0 {name=l171 lab=pp}
C {lab_pin.sym} 1220 1350 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1450 0 0 {name=MEPp3 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1420 0 0 {name=l173 lab=pp}
C {lab_pin.sym} 1180 1450 0 0 {name=l174 lab=gb3}
C {lab_pin.sym} 1220 1480 0 0 {name=l175 lab=tp5}
C {lab_pin.sym} 1220 1450 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MSNn3 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l177 lab=xsn}
C {lab_pin.sym} 1180 1600 0 0 {name=l178 lab=tap3}
C {lab_pin.sym} 1220 1630 0 0 {name=l179 lab=tn3}
C {lab_pin.sym} 1220 1600 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1700 0 0 {name=MSPn3 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l181 lab=tn3}
C {lab_pin.sym} 1180 1700 0 0 {name=l182 lab=gb3}
C {lab_pin.sym} 1220 1730 0 0 {name=l183 lab=xsn}
C {lab_pin.sym} 1220 1700 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1850 0 0 {name=MENn3 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1820 0 0 {name=l185 lab=tn5}
C {lab_pin.sym} 1180 1850 0 0 {name=l186 lab=tap3}
C {lab_pin.sym} 1220 1880 0 0 {name=l187 lab=pn}
C {lab_pin.sym} 1220 1850 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1950 0 0 {name=MEPn3 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1920 0 0 {name=l189 lab=pn}
C {lab_pin.sym} 1180 1950 0 0 {name=l190 lab=gb3}
C {lab_pin.sym} 1220 1980 0 0 {name=l191 lab=tn5}
C {lab_pin.sym} 1220 1950 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l194 lab=tap4}
C {lab_pin.sym} 1620 830 0 0 {name=l195 lab=gb4}
C {lab_pin.sym} 1620 800 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l197 lab=gb4}
C {lab_pin.sym} 1580 900 0 0 {name=l198 lab=tap4}
C {lab_pin.sym} 1620 930 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MSNp4 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l201 lab=xsp}
C {lab_pin.sym} 1580 1100 0 0 {name=l202 lab=tap4}
C {lab_pin.sym} 1620 1130 0 0 {name=l203 lab=tp4}
C {lab_pin.sym} 1620 1100 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MSPp4 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l205 lab=tp4}
C {lab_pin.sym} 1580 1200 0 0 {name=l206 lab=gb4}
C {lab_pin.sym} 1620 1230 0 0 {name=l207 lab=xsp}
C {lab_pin.sym} 1620 1200 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1350 0 0 {name=MENp4 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1320 0 0 {name=l209 lab=tp6}
C {lab_pin.sym} 1580 1350 0 0 {name=l210 lab=tap4}
C {lab_pin.sym} 1620 1380 0 0 {name=l211 lab=pp}
C {lab_pin.sym} 1620 1350 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1450 0 0 {name=MEPp4 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1420 0 0 {name=l213 lab=pp}
C {lab_pin.sym} 1580 1450 0 0 {name=l214 lab=gb4}
C {lab_pin.sym} 1620 1480 0 0 {name=l215 lab=tp6}
C {lab_pin.sym} 1620 1450 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MSNn4 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l217 lab=xsn}
C {lab_pin.sym} 1580 1600 0 0 {name=l218 lab=tap4}
C {lab_pin.sym} 1620 1630 0 0 {name=l219 lab=tn4}
C {lab_pin.sym} 1620 1600 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1700 0 0 {name=MSPn4 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1670 0 0 {name=l221 lab=tn4}
C {lab_pin.sym} 1580 1700 0 0 {name=l222 lab=gb4}
C {lab_pin.sym} 1620 1730 0 0 {name=l223 lab=xsn}
C {lab_pin.sym} 1620 1700 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1850 0 0 {name=MENn4 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1820 0 0 {name=l225 lab=tn6}
C {lab_pin.sym} 1580 1850 0 0 {name=l226 lab=tap4}
C {lab_pin.sym} 1620 1880 0 0 {name=l227 lab=pn}
C {lab_pin.sym} 1620 1850 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1950 0 0 {name=MEPn4 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1920 0 0 {name=l229 lab=pn}
C {lab_pin.sym} 1580 1950 0 0 {name=l230 lab=gb4}
C {lab_pin.sym} 1620 1980 0 0 {name=l231 lab=tn6}
C {lab_pin.sym} 1620 1950 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1980 800 0 0 {name=l234 lab=tap5}
C {lab_pin.sym} 2020 830 0 0 {name=l235 lab=gb5}
C {lab_pin.sym} 2020 800 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l237 lab=gb5}
C {lab_pin.sym} 1980 900 0 0 {name=l238 lab=tap5}
C {lab_pin.sym} 2020 930 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=MSNp5 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l241 lab=xsp}
C {lab_pin.sym} 1980 1100 0 0 {name=l242 lab=tap5}
C {lab_pin.sym} 2020 1130 0 0 {name=l243 lab=tp5}
C {lab_pin.sym} 2020 1100 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MSPp5 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l245 lab=tp5}
C {lab_pin.sym} 1980 1200 0 0 {name=l246 lab=gb5}
C {lab_pin.sym} 2020 1230 0 0 {name=l247 lab=xsp}
C {lab_pin.sym} 2020 1200 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1350 0 0 {name=MENp5 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1320 0 0 {name=l249 lab=tp7}
C {lab_pin.sym} 1980 1350 0 0 {name=l250 lab=tap5}
C {lab_pin.sym} 2020 1380 0 0 {name=l251 lab=pp}
C {lab_pin.sym} 2020 1350 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1450 0 0 {name=MEPp5 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1420 0 0 {name=l253 lab=pp}
C {lab_pin.sym} 1980 1450 0 0 {name=l254 lab=gb5}
C {lab_pin.sym} 2020 1480 0 0 {name=l255 lab=tp7}
C {lab_pin.sym} 2020 1450 0 0 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MSNn5 l=0.5u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l257 lab=xsn}
C {lab_pin.sym} 1980 1600 0 0 {name=l258 lab=tap5}
C {lab_pin.sym} 2020 1630 0 0 {name=l259 lab=tn5}
C {lab_pin.sym} 2020 1600 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1700 0 0 {name=MSPn5 l=0.15u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1670 0 0 {name=l261 lab=tn5}
C {lab_pin.sym} 1980 1700 0 0 {name=l262 lab=gb5}
C {lab_pin.sym} 2020 1730 0 0 {name=l263 lab=xsn}
C {lab_pin.sym} 2020 1700 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1850 0 0 {name=MENn5 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1820 0 0 {name=l265 lab=tn7}
C {lab_pin.sym} 1980 1850 0 0 {name=l266 lab=tap5}
C {lab_pin.sym} 2020 1880 0 0 {name=l267 lab=pn}
C {lab_pin.sym} 2020 1850 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1950 0 0 {name=MEPn5 l=0.15u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1920 0 0 {name=l269 lab=pn}
C {lab_pin.sym} 1980 1950 0 0 {name=l270 lab=gb5}
C {lab_pin.sym} 2020 1980 0 0 {name=l271 lab=tn7}
C {lab_pin.sym} 2020 1950 0 0 {name=l272 lab=vdd}
