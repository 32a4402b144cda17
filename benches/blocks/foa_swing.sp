foa_swing: pga_foa alone as an inverting amplifier per side (ra 11.7k, rb 20k rppd, 1 pF), 0.5 Vpp per output side at 1 MHz, full and least setting
.include ../ctrl_words.spice
.option method=trap
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ven en_s 0 {vdd}
* source amplitude for 0.25 V peak per side: 0.25 * ra / rb
vsp sp vcm sin(0 0.1465 1meg)
vsn sn vcm sin(0 -0.1465 1meg)

* a: full setting (code 10, bw 15); b: one unit (code 10, bw 1)
iiba vdd iba 10u
rena en_s ena 1k
xwa att_a tap5_a tap4_a tap3_a tap2_a tap1_a tap0_a sec3_a sec2_a sec1_a sec0_a cc3_a cc2_a cc1_a cc0_a
+ cpn3_a cpn2_a cpn1_a cpn0_a vdd 0 pga_words_g10_bw15
xrapa sp xpa 0 rppd w=1e-6 l=45.0e-6 b=0 m=1
xrana sn xna 0 rppd w=1e-6 l=45.0e-6 b=0 m=1
xrbpa xpa outpa 0 rppd w=1e-6 l=77.11e-6 b=0 m=1
xrbna xna outna 0 rppd w=1e-6 l=77.11e-6 b=0 m=1
copa outpa 0 1p
cona outna 0 1p
xfa xpa xna outpa outna vcm vcm sec3_a sec2_a sec1_a sec0_a cc3_a cc2_a cc1_a cc0_a cpn3_a cpn2_a cpn1_a cpn0_a
+ vcm iba ena vdd 0 pga_foa

iibb vdd ibb 10u
renb en_s enb 1k
xwb att_b tap5_b tap4_b tap3_b tap2_b tap1_b tap0_b sec3_b sec2_b sec1_b sec0_b cc3_b cc2_b cc1_b cc0_b
+ cpn3_b cpn2_b cpn1_b cpn0_b vdd 0 pga_words_g10_bw1
xrapb sp xpb 0 rppd w=1e-6 l=45.0e-6 b=0 m=1
xranb sn xnb 0 rppd w=1e-6 l=45.0e-6 b=0 m=1
xrbpb xpb outpb 0 rppd w=1e-6 l=77.11e-6 b=0 m=1
xrbnb xnb outnb 0 rppd w=1e-6 l=77.11e-6 b=0 m=1
copb outpb 0 1p
conb outnb 0 1p
xfb xpb xnb outpb outnb vcm vcm sec3_b sec2_b sec1_b sec0_b cc3_b cc2_b cc1_b cc0_b cpn3_b cpn2_b cpn1_b cpn0_b
+ vcm ibb enb vdd 0 pga_foa

.control
set num_threads=1
save outpa outna outpb outnb
tran 1n 8u 0 1n
wrdata foa_swing.txt v(outpa)-v(outna) v(outpa) v(outpb)-v(outnb) v(outpb)
.endc
.end
