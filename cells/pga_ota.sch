v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {junction areas left to the kit (as/ad/ps/pd unset)} -400 -750 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=pp}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=pn}
C {iopin.sym} -500 -600 0 0 {name=p10 lab=fp}
C {iopin.sym} -500 -570 0 0 {name=p11 lab=fn}
C {ipin.sym} -500 -540 0 0 {name=p12 lab=att}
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
T {off: sources to vdd} 945 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 -500 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1220 -470 0 1 {name=l19 lab=vgc}
C {lab_pin.sym} 1220 -500 0 1 {name=l20 lab=vdd}
T {off: cmfb to vdd} 1245 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -500 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l21 lab=vns}
C {lab_pin.sym} 1480 -500 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 1520 -470 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 -500 0 1 {name=l24 lab=vss}
T {off: cmfb sinks to vss} 1545 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 -500 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1820 -470 0 1 {name=l27 lab=vpc}
C {lab_pin.sym} 1820 -500 0 1 {name=l28 lab=vdd}
T {off: pcasc to vdd} 1845 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -500 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 1 {name=l29 lab=gna}
C {lab_pin.sym} 2080 -500 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 2120 -470 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2120 -500 0 1 {name=l32 lab=vss}
T {off: ncasc to vss} 2145 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -500 0 0 {name=MS7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 1 {name=l33 lab=gnb}
C {lab_pin.sym} 2380 -500 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 2420 -470 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2420 -500 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -500 0 0 {name=MS8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -530 0 1 {name=l37 lab=vpb}
C {lab_pin.sym} 2680 -500 0 0 {name=l38 lab=en}
C {lab_pin.sym} 2720 -470 0 1 {name=l39 lab=vpx}
C {lab_pin.sym} 2720 -500 0 1 {name=l40 lab=vss}
T {off: stack, leakage < 1 ua} 2745 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -500 0 0 {name=MS9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -530 0 1 {name=l41 lab=vpc}
C {lab_pin.sym} 2980 -500 0 0 {name=l42 lab=en}
C {lab_pin.sym} 3020 -470 0 1 {name=l43 lab=vcx}
C {lab_pin.sym} 3020 -500 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -500 0 0 {name=MS10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -530 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 3280 -500 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 3320 -470 0 1 {name=l47 lab=rkt}
C {lab_pin.sym} 3320 -500 0 1 {name=l48 lab=vdd}
T {off: no rk current} 3345 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -500 0 0 {name=MS11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -530 0 1 {name=l49 lab=gk}
C {lab_pin.sym} 3580 -500 0 0 {name=l50 lab=enb}
C {lab_pin.sym} 3620 -470 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 3620 -500 0 1 {name=l52 lab=vss}
T {off: pair cascode to vss} 3645 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MB0 l=1.8u w=22.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l53 lab=ib}
C {lab_pin.sym} -20 -250 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 20 -220 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l56 lab=vss}
T {ib diode: pga_bias's 10 ua} 45 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=MB1 l=1.8u w=22.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l57 lab=vpx}
C {lab_pin.sym} 280 -250 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 320 -220 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 320 -250 0 1 {name=l60 lab=vss}
T {12.2 ua at high vds} 345 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MPD l=3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 580 -250 0 0 {name=l62 lab=vpb}
C {lab_pin.sym} 620 -220 0 1 {name=l63 lab=vpb}
C {lab_pin.sym} 620 -250 0 1 {name=l64 lab=vdd}
T {source master, 1:6.25, 76 ua} 645 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 0 {name=MB2 l=1.8u w=22.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l65 lab=vcx}
C {lab_pin.sym} 880 -250 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 920 -220 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 920 -250 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=MPB l=2u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1180 -250 0 0 {name=l70 lab=vpc}
C {lab_pin.sym} 1220 -220 0 1 {name=l71 lab=vpc}
C {lab_pin.sym} 1220 -250 0 1 {name=l72 lab=vdd}
T {vsd ps 0.26, pc 0.28 at ss_hot;
ps 0.20, pc 0.34 at ss_cold} 1245 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -250 0 0 {name=MPR l=3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1480 -250 0 0 {name=l74 lab=vpb}
C {lab_pin.sym} 1520 -220 0 1 {name=l75 lab=vrn}
C {lab_pin.sym} 1520 -250 0 1 {name=l76 lab=vdd}
T {vrn = 12.2 ua * rn} 1545 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -250 0 0 {name=RN w=1e-6 l=67e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -280 0 1 {name=l77 lab=vrn}
C {lab_pin.sym} 1800 -220 0 1 {name=l78 lab=vss}
T {17.5k: vds(ns) 0.2 v} 1845 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -250 0 0 {name=MB3 l=1.8u w=22.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -280 0 1 {name=l79 lab=gk}
C {lab_pin.sym} 2080 -250 0 0 {name=l80 lab=ib}
C {lab_pin.sym} 2120 -220 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2120 -250 0 1 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 -250 0 0 {name=RK w=1e-6 l=50.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -280 0 1 {name=l83 lab=rkt}
C {lab_pin.sym} 2400 -220 0 1 {name=l84 lab=gk}
T {13k: gk = vdd - 0.19 v, room for the pair at ss_hot} 2445 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS1 l=3u w=250u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l86 lab=vpb}
C {lab_pin.sym} 20 30 0 1 {name=l87 lab=fp}
C {lab_pin.sym} 20 0 0 1 {name=l88 lab=vdd}
T {250/3, 76 ua from ib: the fold, 48 to 68 ua in the stage, above the 32 ua peak of tap 0} 45 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPS2 l=3u w=250u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l90 lab=vpb}
C {lab_pin.sym} 320 30 0 1 {name=l91 lab=fn}
C {lab_pin.sym} 320 0 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPC1 l=1u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l93 lab=fp}
C {lab_pin.sym} 580 0 0 0 {name=l94 lab=vpc}
C {lab_pin.sym} 620 30 0 1 {name=l95 lab=pp}
C {lab_pin.sym} 620 0 0 1 {name=l96 lab=vdd}
T {w/l=100: vdss 0.18 v at ss_hot, fp 0.82 v:
the source keeps 0.07 v over its vdss (r_p)} 645 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPC2 l=1u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l97 lab=fn}
C {lab_pin.sym} 880 0 0 0 {name=l98 lab=vpc}
C {lab_pin.sym} 920 30 0 1 {name=l99 lab=pn}
C {lab_pin.sym} 920 0 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MCI1 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l101 lab=fp}
C {lab_pin.sym} 1180 0 0 0 {name=l102 lab=gk}
C {lab_pin.sym} 1220 30 0 1 {name=l103 lab=ka}
C {lab_pin.sym} 1220 0 0 1 {name=l104 lab=vss}
T {pair cascode: rout at fold, no miller} 1245 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MCI2 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l105 lab=fn}
C {lab_pin.sym} 1480 0 0 0 {name=l106 lab=gk}
C {lab_pin.sym} 1520 30 0 1 {name=l107 lab=kb}
C {lab_pin.sym} 1520 0 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNC1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l109 lab=pp}
C {lab_pin.sym} -20 250 0 0 {name=l110 lab=gna}
C {lab_pin.sym} 20 280 0 1 {name=l111 lab=na}
C {lab_pin.sym} 20 250 0 1 {name=l112 lab=vss}
T {boosted ncasc 40/1: vgs 0.34 v at ss_hot,
so the booster pair stays saturated} 45 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MNC2 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l113 lab=pn}
C {lab_pin.sym} 280 250 0 0 {name=l114 lab=gnb}
C {lab_pin.sym} 320 280 0 1 {name=l115 lab=nb}
C {lab_pin.sym} 320 250 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNS1 l=1.8u w=84.375u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l117 lab=na}
C {lab_pin.sym} 580 250 0 0 {name=l118 lab=ib}
C {lab_pin.sym} 620 280 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l120 lab=vss}
T {33 ua fixed, tracks the tails; the cm loop's
slow path keeps 7 ua of range at ss_hot} 645 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MNS2 l=1.8u w=84.375u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l121 lab=nb}
C {lab_pin.sym} 880 250 0 0 {name=l122 lab=ib}
C {lab_pin.sym} 920 280 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MNF1 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l125 lab=na}
C {lab_pin.sym} 1180 250 0 0 {name=l126 lab=vns}
C {lab_pin.sym} 1220 280 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l128 lab=vss}
T {15 to 34 ua from the cm loop} 1245 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MNF2 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l129 lab=nb}
C {lab_pin.sym} 1480 250 0 0 {name=l130 lab=vns}
C {lab_pin.sym} 1520 280 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1520 250 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MXT1 l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l134 lab=vpb}
C {lab_pin.sym} 20 530 0 1 {name=l135 lab=tba}
C {lab_pin.sym} 20 500 0 1 {name=l136 lab=vdd}
T {boost amp: na held at vrn} 45 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MXA1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l137 lab=tba}
C {lab_pin.sym} 280 500 0 0 {name=l138 lab=na}
C {lab_pin.sym} 320 530 0 1 {name=l139 lab=gna}
C {lab_pin.sym} 320 500 0 1 {name=l140 lab=vdd}
T {pmos pair: input near vss;
8/4: vsd 0.22, vdss 0.19 at ss_hot} 345 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MXB1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l141 lab=tba}
C {lab_pin.sym} 580 500 0 0 {name=l142 lab=vrn}
C {lab_pin.sym} 620 530 0 1 {name=l143 lab=bda}
C {lab_pin.sym} 620 500 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MXL1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l145 lab=gna}
C {lab_pin.sym} 880 500 0 0 {name=l146 lab=bda}
C {lab_pin.sym} 920 530 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MXD1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l149 lab=bda}
C {lab_pin.sym} 1180 500 0 0 {name=l150 lab=bda}
C {lab_pin.sym} 1220 530 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MXT2 l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=l154 lab=vpb}
C {lab_pin.sym} 1520 530 0 1 {name=l155 lab=tbb}
C {lab_pin.sym} 1520 500 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MXA2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l157 lab=tbb}
C {lab_pin.sym} 1780 500 0 0 {name=l158 lab=nb}
C {lab_pin.sym} 1820 530 0 1 {name=l159 lab=gnb}
C {lab_pin.sym} 1820 500 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=MXB2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l161 lab=tbb}
C {lab_pin.sym} 2080 500 0 0 {name=l162 lab=vrn}
C {lab_pin.sym} 2120 530 0 1 {name=l163 lab=bdb}
C {lab_pin.sym} 2120 500 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=MXL2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l165 lab=gnb}
C {lab_pin.sym} 2380 500 0 0 {name=l166 lab=bdb}
C {lab_pin.sym} 2420 530 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2420 500 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 500 0 0 {name=MXD2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l169 lab=bdb}
C {lab_pin.sym} 2680 500 0 0 {name=l170 lab=bdb}
C {lab_pin.sym} 2720 530 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2720 500 0 1 {name=l172 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 500 0 0 {name=CGA model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 470 0 0 {name=l4001 lab=gna}
C {lab_pin.sym} 3000 530 0 0 {name=l4002 lab=vss}
T {0.18p: the booster's dominant pole,
loop crossover 8 to 13 mhz} 3045 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 500 0 0 {name=CGB model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 470 0 0 {name=l4003 lab=gnb}
C {lab_pin.sym} 3300 530 0 0 {name=l4004 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M1 l=0.5u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l173 lab=ka}
C {lab_pin.sym} -20 750 0 0 {name=l174 lab=gp}
C {lab_pin.sym} 20 780 0 1 {name=l175 lab=sa}
C {lab_pin.sym} 20 750 0 1 {name=l176 lab=vss}
T {320/0.5: 1/gm 350 ohm of the 2k of 1/Gm} 45 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M2 l=0.5u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l177 lab=kb}
C {lab_pin.sym} 280 750 0 0 {name=l178 lab=gn}
C {lab_pin.sym} 320 780 0 1 {name=l179 lab=sb}
C {lab_pin.sym} 320 750 0 1 {name=l180 lab=vss}
C {sg13g2_pr/rppd.sym} 600 750 0 0 {name=RS w=1e-6 l=11.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 720 0 1 {name=l181 lab=sa}
C {lab_pin.sym} 600 780 0 1 {name=l182 lab=sb}
T {2.92k: Gm 0.5 mS half-circuit with body effect; centres
the gain over the corners and the crossings} 645 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=MT1 l=1.8u w=225u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l183 lab=sa}
C {lab_pin.sym} 880 750 0 0 {name=l184 lab=tg}
C {lab_pin.sym} 920 780 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 920 750 0 1 {name=l186 lab=vss}
T {5x mbt, vds 0.21 v at ss_cold} 945 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MT2 l=1.8u w=225u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l187 lab=sb}
C {lab_pin.sym} 1180 750 0 0 {name=l188 lab=tg}
C {lab_pin.sym} 1220 780 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1220 750 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MQ1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l191 lab=vgc}
C {lab_pin.sym} -20 1000 0 0 {name=l192 lab=pp}
C {lab_pin.sym} 20 1030 0 1 {name=l193 lab=sca}
C {lab_pin.sym} 20 1000 0 1 {name=l194 lab=vss}
T {cmfb sense: gates only on p} 45 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MQ2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l195 lab=d1}
C {lab_pin.sym} 280 1000 0 0 {name=l196 lab=vcm}
C {lab_pin.sym} 320 1030 0 1 {name=l197 lab=sca}
C {lab_pin.sym} 320 1000 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MQ3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l199 lab=vgc}
C {lab_pin.sym} 580 1000 0 0 {name=l200 lab=pn}
C {lab_pin.sym} 620 1030 0 1 {name=l201 lab=scb}
C {lab_pin.sym} 620 1000 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MQ4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l203 lab=d1}
C {lab_pin.sym} 880 1000 0 0 {name=l204 lab=vcm}
C {lab_pin.sym} 920 1030 0 1 {name=l205 lab=scb}
C {lab_pin.sym} 920 1000 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MTA l=1.8u w=22.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l207 lab=sca}
C {lab_pin.sym} 1180 1000 0 0 {name=l208 lab=ib}
C {lab_pin.sym} 1220 1030 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l210 lab=vss}
T {10 ua} 1245 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MTB l=1.8u w=22.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l211 lab=scb}
C {lab_pin.sym} 1480 1000 0 0 {name=l212 lab=ib}
C {lab_pin.sym} 1520 1030 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MCD l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l216 lab=vgc}
C {lab_pin.sym} 1820 1030 0 1 {name=l217 lab=vgc}
C {lab_pin.sym} 1820 1000 0 1 {name=l218 lab=vdd}
T {p high: more sink current} 1845 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MCE l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 2080 1000 0 0 {name=l220 lab=d1}
C {lab_pin.sym} 2120 1030 0 1 {name=l221 lab=d1}
C {lab_pin.sym} 2120 1000 0 1 {name=l222 lab=vdd}
T {dummy load} 2145 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=MCM l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2380 1000 0 0 {name=l224 lab=vgc}
C {lab_pin.sym} 2420 1030 0 1 {name=l225 lab=vns}
C {lab_pin.sym} 2420 1000 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 0 0 {name=MND l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=l227 lab=vns}
C {lab_pin.sym} 2680 1000 0 0 {name=l228 lab=vns}
C {lab_pin.sym} 2720 1030 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 2720 1000 0 1 {name=l230 lab=vss}
T {fast path 8/1, 10 ua: twice the gain, so it
takes over from the slow path below P's cm pole} 2745 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -500 0 0 {name=MIA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -530 0 1 {name=l1001 lab=vdd}
C {lab_pin.sym} 3880 -500 0 0 {name=l1002 lab=att}
C {lab_pin.sym} 3920 -470 0 1 {name=l1003 lab=atb}
C {lab_pin.sym} 3920 -500 0 1 {name=l1004 lab=vdd}
T {att inverter} 3945 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -500 0 0 {name=MNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -530 0 1 {name=l1005 lab=atb}
C {lab_pin.sym} 4180 -500 0 0 {name=l1006 lab=att}
C {lab_pin.sym} 4220 -470 0 1 {name=l1007 lab=vss}
C {lab_pin.sym} 4220 -500 0 1 {name=l1008 lab=vss}
T {input attenuator, codes 0 to 4: x0.2512 (-12.0 dB) with the 100 ohm source per side} 0 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1250 0 0 {name=RA1 w=2e-6 l=30.680e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1220 0 1 {name=l1009 lab=inp}
C {lab_pin.sym} 0 1280 0 1 {name=l1010 lab=ap1}
T {4.00k unit} 45 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1250 0 0 {name=RA2 w=2e-6 l=30.680e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1220 0 1 {name=l1011 lab=ap1}
C {lab_pin.sym} 300 1280 0 1 {name=l1012 lab=ap2}
C {sg13g2_pr/rppd.sym} 600 1250 0 0 {name=RA3 w=2e-6 l=30.680e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1220 0 1 {name=l1013 lab=ap2}
C {lab_pin.sym} 600 1280 0 1 {name=l1014 lab=gp}
C {sg13g2_pr/rppd.sym} 900 1250 0 0 {name=RB1 w=2e-6 l=30.680e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1220 0 1 {name=l1015 lab=inn}
C {lab_pin.sym} 900 1280 0 1 {name=l1016 lab=an1}
C {sg13g2_pr/rppd.sym} 1200 1250 0 0 {name=RB2 w=2e-6 l=30.680e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1220 0 1 {name=l1017 lab=an1}
C {lab_pin.sym} 1200 1280 0 1 {name=l1018 lab=an2}
C {sg13g2_pr/rppd.sym} 1500 1250 0 0 {name=RB3 w=2e-6 l=30.680e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1220 0 1 {name=l1019 lab=an2}
C {lab_pin.sym} 1500 1280 0 1 {name=l1020 lab=gn}
C {sg13g2_pr/rppd.sym} 1800 1250 0 0 {name=RH1 w=2e-6 l=31.030e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1220 0 1 {name=l1021 lab=gp}
C {lab_pin.sym} 1800 1280 0 1 {name=l1022 lab=sh1}
T {4.045k: shunt 8.09k + switch 28 ohm} 1845 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1250 0 0 {name=MSH l=0.5u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1220 0 1 {name=l1023 lab=sh1}
C {lab_pin.sym} 2080 1250 0 0 {name=l1024 lab=att}
C {lab_pin.sym} 2120 1280 0 1 {name=l1025 lab=sh2}
C {lab_pin.sym} 2120 1250 0 1 {name=l1026 lab=vss}
T {at the shunt's midpoint: no swing, 16 to 48 ohm} 2145 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1250 0 0 {name=RH2 w=2e-6 l=31.030e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1220 0 1 {name=l1027 lab=sh2}
C {lab_pin.sym} 2400 1280 0 1 {name=l1028 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1250 0 0 {name=MBP l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1220 0 1 {name=l1029 lab=inp}
C {lab_pin.sym} 2680 1250 0 0 {name=l1030 lab=atb}
C {lab_pin.sym} 2720 1280 0 1 {name=l1031 lab=gp}
C {lab_pin.sym} 2720 1250 0 1 {name=l1032 lab=vss}
T {bypass: 90 ohm tt, 170 ohm ss_hot} 2745 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1250 0 0 {name=MBN l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1220 0 1 {name=l1033 lab=inn}
C {lab_pin.sym} 2980 1250 0 0 {name=l1034 lab=atb}
C {lab_pin.sym} 3020 1280 0 1 {name=l1035 lab=gn}
C {lab_pin.sym} 3020 1250 0 1 {name=l1036 lab=vss}
T {slow path: integrates the sense's imbalance on w} 3000 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1000 0 0 {name=MCW1 l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l2001 lab=vdd}
C {lab_pin.sym} 2980 1000 0 0 {name=l2002 lab=d1}
C {lab_pin.sym} 3020 1030 0 1 {name=l2003 lab=w}
C {lab_pin.sym} 3020 1000 0 1 {name=l2004 lab=vdd}
T {1:10 of the dummy side} 3045 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1000 0 0 {name=MCW2 l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 970 0 1 {name=l2005 lab=vdd}
C {lab_pin.sym} 3280 1000 0 0 {name=l2006 lab=vgc}
C {lab_pin.sym} 3320 1030 0 1 {name=l2007 lab=wn}
C {lab_pin.sym} 3320 1000 0 1 {name=l2008 lab=vdd}
T {1:10 of the sense side} 3345 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 0 0 {name=MNWD l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 970 0 1 {name=l2009 lab=wn}
C {lab_pin.sym} 3580 1000 0 0 {name=l2010 lab=wn}
C {lab_pin.sym} 3620 1030 0 1 {name=l2011 lab=vss}
C {lab_pin.sym} 3620 1000 0 1 {name=l2012 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1000 0 0 {name=MNW l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 970 0 1 {name=l2013 lab=w}
C {lab_pin.sym} 3880 1000 0 0 {name=l2014 lab=wn}
C {lab_pin.sym} 3920 1030 0 1 {name=l2015 lab=vss}
C {lab_pin.sym} 3920 1000 0 1 {name=l2016 lab=vss}
T {l=4u: w high impedance} 3945 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1000 0 0 {name=CW model=cap_cmim w=18.1e-6 l=18.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 970 0 0 {name=l2017 lab=vdd}
C {lab_pin.sym} 4200 1030 0 0 {name=l2018 lab=w}
T {0.5p: w pole} 4245 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1000 0 0 {name=MPW l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 970 0 1 {name=l2019 lab=vdd}
C {lab_pin.sym} 4480 1000 0 0 {name=l2020 lab=w}
C {lab_pin.sym} 4520 1030 0 1 {name=l2021 lab=vns}
C {lab_pin.sym} 4520 1000 0 1 {name=l2022 lab=vdd}
T {w low: more sink current} 4545 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -500 0 0 {name=MS12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -530 0 1 {name=l2023 lab=vdd}
C {lab_pin.sym} 4480 -500 0 0 {name=l2024 lab=en}
C {lab_pin.sym} 4520 -470 0 1 {name=l2025 lab=w}
C {lab_pin.sym} 4520 -500 0 1 {name=l2026 lab=vdd}
T {off: w to vdd} 4545 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 -500 0 0 {name=MS14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 -530 0 1 {name=l3005 lab=ng}
C {lab_pin.sym} 5080 -500 0 0 {name=l3006 lab=enb}
C {lab_pin.sym} 5120 -470 0 1 {name=l3007 lab=vss}
C {lab_pin.sym} 5120 -500 0 1 {name=l3008 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -500 0 0 {name=MS15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -530 0 1 {name=l3009 lab=vdd}
C {lab_pin.sym} 5380 -500 0 0 {name=l3010 lab=en}
C {lab_pin.sym} 5420 -470 0 1 {name=l3011 lab=pg}
C {lab_pin.sym} 5420 -500 0 1 {name=l3012 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -500 0 0 {name=MS16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -530 0 1 {name=l3013 lab=su}
C {lab_pin.sym} 5680 -500 0 0 {name=l3014 lab=enb}
C {lab_pin.sym} 5720 -470 0 1 {name=l3015 lab=vss}
C {lab_pin.sym} 5720 -500 0 1 {name=l3016 lab=vss}
T {reference for the tails: i*rb about ptat, so the pair's gm*rs holds over temperature and the resistors' corner} 2700 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -250 0 0 {name=MRA l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -280 0 1 {name=l3017 lab=ng}
C {lab_pin.sym} 2680 -250 0 0 {name=l3018 lab=ng}
C {lab_pin.sym} 2720 -220 0 1 {name=l3019 lab=vss}
C {lab_pin.sym} 2720 -250 0 1 {name=l3020 lab=vss}
T {8/2, fingers as mrb} 2745 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -250 0 0 {name=MRB l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -280 0 1 {name=l3021 lab=b1}
C {lab_pin.sym} 2980 -250 0 0 {name=l3022 lab=ng}
C {lab_pin.sym} 3020 -220 0 1 {name=l3023 lab=rs}
C {lab_pin.sym} 3020 -250 0 1 {name=l3024 lab=vss}
T {k = 4: i*rb = vgs(mra) - vgs(mrb)} 3045 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 -250 0 0 {name=RB w=1e-6 l=30.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -280 0 1 {name=l3025 lab=rs}
C {lab_pin.sym} 3300 -220 0 1 {name=l3026 lab=vss}
T {8.0k: 8.5 ua at tt} 3345 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -250 0 0 {name=MRPA l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -280 0 1 {name=l3027 lab=vdd}
C {lab_pin.sym} 3580 -250 0 0 {name=l3028 lab=pg}
C {lab_pin.sym} 3620 -220 0 1 {name=l3029 lab=nc}
C {lab_pin.sym} 3620 -250 0 1 {name=l3030 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -250 0 0 {name=MRPB l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -280 0 1 {name=l3031 lab=vdd}
C {lab_pin.sym} 3880 -250 0 0 {name=l3032 lab=pg}
C {lab_pin.sym} 3920 -220 0 1 {name=l3033 lab=pg}
C {lab_pin.sym} 3920 -250 0 1 {name=l3034 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -250 0 0 {name=MRPO l=2u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -280 0 1 {name=l3035 lab=vdd}
C {lab_pin.sym} 4180 -250 0 0 {name=l3036 lab=pg}
C {lab_pin.sym} 4220 -220 0 1 {name=l3037 lab=tg}
C {lab_pin.sym} 4220 -250 0 1 {name=l3038 lab=vdd}
T {into tg: 19 ua at tt} 4245 -210 0 0 0.2 0.2 {}
T {start-up: pulls pg down while ng is low} 4800 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -250 0 0 {name=MSP l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -280 0 1 {name=l3043 lab=vdd}
C {lab_pin.sym} 4780 -250 0 0 {name=l3044 lab=enb}
C {lab_pin.sym} 4820 -220 0 1 {name=l3045 lab=su}
C {lab_pin.sym} 4820 -250 0 1 {name=l3046 lab=vdd}
T {weak pull-up} 4845 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 -250 0 0 {name=MSN l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 -280 0 1 {name=l3047 lab=su}
C {lab_pin.sym} 5080 -250 0 0 {name=l3048 lab=ng}
C {lab_pin.sym} 5120 -220 0 1 {name=l3049 lab=vss}
C {lab_pin.sym} 5120 -250 0 1 {name=l3050 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -250 0 0 {name=MSU l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -280 0 1 {name=l3051 lab=pg}
C {lab_pin.sym} 5380 -250 0 0 {name=l3052 lab=su}
C {lab_pin.sym} 5420 -220 0 1 {name=l3053 lab=vss}
C {lab_pin.sym} 5420 -250 0 1 {name=l3054 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -250 0 0 {name=MCA l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -280 0 1 {name=l4001 lab=nc}
C {lab_pin.sym} 5680 -250 0 0 {name=l4002 lab=nc}
C {lab_pin.sym} 5720 -220 0 1 {name=l4003 lab=ng}
C {lab_pin.sym} 5720 -250 0 1 {name=l4004 lab=vss}
T {cascode diode on mra} 5745 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -250 0 0 {name=MCB l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -280 0 1 {name=l4005 lab=pg}
C {lab_pin.sym} 5980 -250 0 0 {name=l4006 lab=nc}
C {lab_pin.sym} 6020 -220 0 1 {name=l4007 lab=b1}
C {lab_pin.sym} 6020 -250 0 1 {name=l4008 lab=vss}
T {as mca: b1 at ng, mrb at mra's vds} 6045 -210 0 0 0.2 0.2 {}
T {the tails and their share of the sources, from the reference} 0 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MBT l=1.8u w=45u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l4009 lab=tg}
C {lab_pin.sym} -20 1500 0 0 {name=l4010 lab=tg}
C {lab_pin.sym} 20 1530 0 1 {name=l4011 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l4012 lab=vss}
T {tail master} 45 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MB5 l=1.8u w=22.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l4013 lab=vptx}
C {lab_pin.sym} 280 1500 0 0 {name=l4014 lab=tg}
C {lab_pin.sym} 320 1530 0 1 {name=l4015 lab=vss}
C {lab_pin.sym} 320 1500 0 1 {name=l4016 lab=vss}
T {12 ua at high vds} 345 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MS17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l4017 lab=vpt}
C {lab_pin.sym} 580 1500 0 0 {name=l4018 lab=en}
C {lab_pin.sym} 620 1530 0 1 {name=l4019 lab=vptx}
C {lab_pin.sym} 620 1500 0 1 {name=l4020 lab=vss}
T {off: no source current} 645 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=MPT l=3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l4021 lab=vdd}
C {lab_pin.sym} 880 1500 0 0 {name=l4022 lab=vpt}
C {lab_pin.sym} 920 1530 0 1 {name=l4023 lab=vpt}
C {lab_pin.sym} 920 1500 0 1 {name=l4024 lab=vdd}
T {tails' source master, 1:8.75} 945 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MS18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l4025 lab=tg}
C {lab_pin.sym} 1180 1500 0 0 {name=l4026 lab=enb}
C {lab_pin.sym} 1220 1530 0 1 {name=l4027 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l4028 lab=vss}
T {off: tg to vss} 1245 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MS19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l4029 lab=vdd}
C {lab_pin.sym} 1480 1500 0 0 {name=l4030 lab=en}
C {lab_pin.sym} 1520 1530 0 1 {name=l4031 lab=vpt}
C {lab_pin.sym} 1520 1500 0 1 {name=l4032 lab=vdd}
T {off: vpt to vdd} 1545 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=MPS1B l=3u w=350u ng=35 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l4033 lab=vdd}
C {lab_pin.sym} 1780 1500 0 0 {name=l4034 lab=vpt}
C {lab_pin.sym} 1820 1530 0 1 {name=l4035 lab=fp}
C {lab_pin.sym} 1820 1500 0 1 {name=l4036 lab=vdd}
T {350/3: the tail's current, 104 ua at tt} 1845 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=MPS2B l=3u w=350u ng=35 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l4037 lab=vdd}
C {lab_pin.sym} 2080 1500 0 0 {name=l4038 lab=vpt}
C {lab_pin.sym} 2120 1530 0 1 {name=l4039 lab=fn}
C {lab_pin.sym} 2120 1500 0 1 {name=l4040 lab=vdd}
T {as mps1b} 2145 1540 0 0 0.2 0.2 {}
