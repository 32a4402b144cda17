v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {junction areas left to the kit (as/ad/ps/pd unset)} -400 -750 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=en}
C {opin.sym} -400 -540 0 0 {name=p3 lab=vcm}
C {opin.sym} -400 -510 0 0 {name=p4 lab=ib_ota}
C {opin.sym} -400 -480 0 0 {name=p5 lab=ib_foa}
C {opin.sym} -400 -450 0 0 {name=p6 lab=ib_dc}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vss}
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
C {lab_pin.sym} 620 -530 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 580 -500 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 620 -470 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 -500 0 1 {name=l12 lab=vss}
T {off: mirror to vss} 645 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 -500 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 -470 0 1 {name=l15 lab=pref}
C {lab_pin.sym} 920 -500 0 1 {name=l16 lab=vdd}
T {off: pmos mirror to vdd} 945 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MN0 l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} -20 -250 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 -220 0 1 {name=l19 lab=sn0}
C {lab_pin.sym} 20 -250 0 1 {name=l20 lab=vss}
T {ibias diode, 10 ua} 45 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -250 0 0 {name=RN0 w=0.5e-6 l=28.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -280 0 1 {name=l21 lab=sn0}
C {lab_pin.sym} 300 -220 0 1 {name=l22 lab=vss}
T {15k: 0.15 v degeneration} 345 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MN1 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l23 lab=pref}
C {lab_pin.sym} 580 -250 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 620 -220 0 1 {name=l25 lab=sn1}
C {lab_pin.sym} 620 -250 0 1 {name=l26 lab=vss}
T {5 ua to pmos master} 645 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -250 0 0 {name=RN1 w=0.5e-6 l=57.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -280 0 1 {name=l27 lab=sn1}
C {lab_pin.sym} 900 -220 0 1 {name=l28 lab=vss}
T {30k: keeps 1:2 despite dibl} 945 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l30 lab=pref}
C {lab_pin.sym} 20 30 0 1 {name=l31 lab=pref}
C {lab_pin.sym} 20 0 0 1 {name=l32 lab=vdd}
T {pmos master, 5 ua} 45 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l34 lab=pref}
C {lab_pin.sym} 320 30 0 1 {name=l35 lab=ib_ota}
C {lab_pin.sym} 320 0 0 1 {name=l36 lab=vdd}
T {1:2, 10 ua each} 345 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=pref}
C {lab_pin.sym} 620 30 0 1 {name=l39 lab=ib_foa}
C {lab_pin.sym} 620 0 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP3 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=pref}
C {lab_pin.sym} 920 30 0 1 {name=l43 lab=ib_dc}
C {lab_pin.sym} 920 0 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MST l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 20 280 0 1 {name=l47 lab=dtop}
C {lab_pin.sym} 20 250 0 1 {name=l48 lab=vdd}
T {divider switch} 45 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=R1 w=0.5e-6 l=288e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 1 {name=l49 lab=dtop}
C {lab_pin.sym} 300 280 0 1 {name=l50 lab=vcm}
T {150k: 4 ua divider} 345 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=R2 w=0.5e-6 l=288e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 220 0 1 {name=l51 lab=vcm}
C {lab_pin.sym} 600 280 0 1 {name=l52 lab=dbot}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l53 lab=dbot}
C {lab_pin.sym} 880 250 0 0 {name=l54 lab=en}
C {lab_pin.sym} 920 280 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l56 lab=vss}
T {divider switch} 945 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MSV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l57 lab=vcm}
C {lab_pin.sym} 1180 250 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 1220 280 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l60 lab=vss}
T {off: vcm to vss} 1245 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 250 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 220 0 1 {name=l61 lab=vcm}
C {lab_pin.sym} 1500 280 0 1 {name=l62 lab=vss}
T {0.6 pf: tau 45 ns with 75k} 1545 290 0 0 0.2 0.2 {}
