# Design failures

Each failure met while building the first cut, with its cause and the fix. Runs are named by their bench
(benches/blocks/ for block benches, benches/ for stage benches).

## pga_ota

| Failure | Cause | Fix |
|---|---|---|
| inp drove pn in the first netlist | the cascode drains were crossed | drains swapped, so that inp pulls pp down (ota_gm) |
| R_P of 0.26 to 0.95 MOhm with plain cascodes | the intrinsic gain of sg13_lv NMOS is only 20 to 30 at these drain voltages | gain-boosted NMOS and PMOS cascodes (ota_rout) |
| R_P negative (-3 MOhm) | a resistor load on the NMOS boost amplifier returned its current into the tail node | PMOS current-source load on that amplifier |
| load or cascode in triode at ss_cold and ff_hot | the PMOS boost with a current-source load left its gate spread at 0.24 to 0.36 V | resistor load whose current tracks the gate, wider loads (ota_sat) |
| 22 uA drawn with en = 0 | the boost resistors kept a path to vss | series switch MS8 (ota_en) |
| tail mirror ratio 14.9 instead of 18 | diode and tail fingers had different widths | equal finger width |
| common-mode loop rang, 100% overshoot at ss_cold | CMFB trim devices at L = 2 um | L = 1 um (ota_cmstep) |
| R_P read half its value | the bench's 1 kH open was only 6 MOhm at 1 kHz | 1/Re(Y) with 1 MH (ota_rout) |
| stage HD3 -34 dBc at 20 dB (limit -40) | the telescopic output current compressed while P swung +-0.12 V per side: the current through Ra carried -33 dB of third harmonic, -54 dB with P held at vcm | folded cascode: PMOS sources and cascodes above P, a gain-boosted NMOS cascode and sinks below it (ota_hd3_p: -69 dBc) |
| folded cascode with R_P of 0.5 to 0.7 MOhm | NMOS gm*ro is 20 to 45 even at L = 8 um | gain boost on the NMOS cascode only (ota_rout) |
| sink in triode at ff_hot | a one-transistor booster set the sink's drain to its own 0.07 V gate-source voltage | a PMOS-pair booster referred to 12 uA in 17.5 kOhm (ota_sat) |
| common-mode loop oscillated | the CMFB drove the whole sink through about 3 pF of gate, a 20 MHz pole inside the loop | the sink split into a fixed part from ib and a short CMFB-driven part (ota_cmstep) |
| 2.6 uA with en = 0 at ff_hot | the ib mirrors leaked into nodes that the off switches pull to vdd | series switches MS8 to MS11 (ota_en) |
| common mode -79 mV off at ss_hot | the ratio of the top sources to the tails drifted over corners beyond the CMFB's range | the fixed sink tracks the tails, sources and CMFB sink re-centred (ota_cm) |
| R_P 1.9 MOhm at ss_hot | the PMOS source and cascode needed 0.45 V above P where 0.42 V was left | source L 3 um, cascode 40/1 um, cascode-bias diode resized |
| input capacitance 208 fF | a 160/1 um pair | back to 80/0.5 um (64 fF) |
| HD3 -15 dBc at 0 dB, 0.8 Vpp | each folded branch carries 48 uA, under the 100 uA peak that 0 dB needs; at ss_cold the tail also falls to 44 mV | open: the first cut traded the 0 dB range for 20 dB linearity (pending row hd3_code0) |
| gain codes 0 to 4 read 12 dB high | the stage already reused taps 1 to 5 for them, but the OTA had no attenuator yet | switched rppd attenuator ahead of the gates: three 4.0 kOhm units in series per side, a 8.09 kOhm shunt with a 200/0.5 um switch at its midpoint (no swing there), 60/0.5 um bypass switches (ota_att: within 0.02 dB of x0.2512 at every corner) |
| hd3 -37.5 dBc at 20 dB at ss_hot | the output common mode sat 100 mV below vcm (44 to 76 mV at three other corners): after the offset loop's 18 uA at the folding node, the fold current fell below the fixed sink plus the least current of the common-mode loop, which ran out of range, and the NMOS cascode left saturation on the down swing (ota_op) | fixed sink cut to 15 uA and an integrating path added to the common-mode loop: P within 11 mV of vcm at every corner, hd3 -56.6 dBc at ss_hot |
| common-mode loop phase margin -8 deg at ff_cold | a loop gain of 9 with P as its only low pole put the crossover at 50 MHz, beside the common-mode resonance of P with the FOA's own common-mode loop | the fast path cut to a quarter; the DC gain comes from a second path that integrates the sense's imbalance on 0.5 pF and hands over below 2 MHz (80 deg at ff_cold, stab) |
| a constant-gm reference for the tails spread the gain further (-0.66 to +0.56 dB at code 5) | its current moved from 5.8 to 11.5 uA over the corners, since at L = 0.5 um in moderate inversion gm*R is not constant, and at ff_hot the doubled tail current left the pair with too little drain voltage | half of ib from the reference, half from the bias block's current (ota_gm) |
| widening the pair four times narrowed the gain spread only from 0.86 to 0.78 dB | 1/gm is a third of 1/Gm, but the body effect and the pair's output conductance scale the degeneration by 1.14 to 1.19, and the tails' 15 kOhm output resistance sits beside the 1.45 kOhm half of Rs | kept together with the blended bias and 0.08 V more drain voltage for the pair (gk) |
| hd3 -21 dBc at gain code 5 at ss_hot (-38.6 at tt), every other code below -41 | tap 0 (Rb 6.3 kOhm) needs 32 uA peak per side at 0.8 Vpp, and the fold current was 28 to 33 uA, so each folded branch cut off on one half-cycle (hd3_codes) | PMOS sources 600/3 um and fixed sinks 37 uA: fold 40 to 76 uA over the corners |
| ota_rout 1.10 MOhm at ss_hot against at least 2 (CI run of 1ee9c29; 2.33 before) | the folded branches were widened to 40 to 76 uA so that code 5 (32 uA peak) no longer cuts them off; more current through the PMOS sources and the sinks lowers their output resistance at P | see the rows below; mended in the last of them |
| ota_rout 1.48 MOhm at ss_hot with the PMOS cascode at 80/2 um (tt 2.27, ff_hot 1.77; OTA alone, scratch run of ota_rout) | R_P split by side: 1.40 MOhm above P and 5.0 below it at ss_hot; the PMOS source sat only 0.04 V over its vdss (0.185 V), so its output resistance at the fold, not the cascode's gm*ro, held the upper side | not taken; the fold's headroom had to be split anew (below) |
| ota_rout 1.45 MOhm at ss_hot with longer PMOS sources, 800/4 um and their mirror scaled, on top of the 80/2 um cascode (scratch run) | the same: a longer source at 0.04 V over vdss gains no output resistance; 1.5 to 2 times the width at L = 3 um gave 1.28 to 1.36 MOhm for twice the gate area | not taken |
| ota_rout 0.96 MOhm at ss_hot with the NMOS booster's pair at 16/4 um (8/4 um: 1.05; scratch run) | the booster's PMOS pair sat in triode (vsd 0.23 V, vdss 0.23 V at ss_hot; ota_sat read -0.004 V there on the first cut): its drain is the cascode's gate, vgs(MNC) = 0.40 V above na, higher than the pair's own threshold allows; a wider pair lowers its vsg and its drain room with it | the cascode's vgs lowered instead (last row) |
| the OTA's common-mode loop lost its integrator with the slow path's output device at 1/4 um instead of 4/2 um (aim: a third of the slow path's gain; stab, ota_cm at ff_cold) | at 28 uA that device needs more gate voltage than w has: w fell to ground, the loop gain fell to 0.47 and never crossed unity | not taken (next rows) |
| OTA common-mode loop 58.0 deg at ff_cold, code 10, one unit, with the slow path's capacitor doubled to 1 pF (stab, narrowed to that loop) | a half of the slow path's gain-bandwidth moves the hand-over from about 11 MHz only to about 6 MHz; three times the capacitor (1.5 pF) gave 65.6 deg for three times the area | not taken; the slow path's mirrors at l = 3 um gave the same third for no area (next row) |
| startup 2.04 us at ss_cold (limit 2; 1.75 before) with the slow path's mirrors MCW1/2 at 0.8/3 um, which had lifted the OTA's common-mode loop to 65.6 deg at ff_cold (stab over every setting) | the slow path integrates on w, which starts at vdd after power-down and must fall about 0.7 V before its output device conducts; at 1:24 it fell 2.4 times slower, and its output device's current is part of idd, which settled last | not taken; the fast path's gain doubled instead (last row) |
| with the fast path doubled alone (MCM 8/1 um, slow path back at 1:10), the slow path's output carried only 1.4 uA at ss_hot (stage operating point): 67 deg at ff_cold, startup 1.61 us at ss_cold, but no range left below | the fast path's current doubles with its gain, and at ss_hot the fold needs only 11 uA from the loop, which the fast path alone nearly gave | the fixed sinks cut from 37 to 33 uA, so the loop's share rises by 4 uA at every corner (last row) |
| gain_error 0.59 dB at ff_cold (limit 0.5; 0.29 at ss_hot) after R_P rose (gain) | the fold lost less of the signal current into the PMOS source's output conductance: the cascode's gm was 17 times the source's gds at tt before (about 6% lost), 36 times after (about 3%): Gm rose 2.6% at tt (ota_gm), the same +0.18 dB at every corner, so the gain spread (0.89 dB over the corners) sat off centre | Rs between the pair's sources 2.4% longer (rppd l = 11.55 um): gain_error 0.44 dB at ss_hot and ff_cold, 0.07 at tt, 0.04 at ss_cold |
| R_P 1.10 MOhm at ss_hot and the OTA's common-mode loop at 40.5 deg at ff_cold (code 10, one unit, extracted core) | (1) at ss_hot the PMOS source and cascode held only 0.04 and 0.08 V over their vdss and the booster's pair was in triode; (2) the loop's slow (integrating) path handed over to the fast one only at about 11 MHz: with the extracted core the fast path reads a gain of 2.1 with P's common-mode pole at 2 MHz, so the crossover at 8.7 MHz carried the slow path's pole and P's (phase -139 deg) | PMOS cascodes 100/1 um (vdss 0.18 V) with the cascode-bias diode at 3.2/2 um, so fp falls to 0.82 V and the source keeps 0.07 V; NMOS cascodes 40/1 um (vgs 0.34 V) and booster pairs 8/4 um, in saturation at every corner (ota_sat >= 0.030 V): ota_rout 2.39 MOhm at ss_hot (tt 2.87, ss_cold 2.93, ff_cold 2.84, ff_hot 2.63), C at P 198 fF against 133 at ss_hot; the fast path's mirror MCM at 8/1 um (twice the gain, so it takes over from the slow path at about 6 MHz instead of 11) and the fixed sinks at 33 uA (84.375/1.8 um) so that the slow path keeps 7 uA of range at ss_hot: the loop reads 61.1 deg at ff_cold and 66.2 at ff_hot over every setting of stab, startup 1.71 us at ss_cold |
| gain-boost loops at 25.1 to 33.4 deg of phase margin and 2.6 to 4.8 dB of gain margin (code 10, full setting, every corner, extracted core); 28.2 deg at tt over every setting (stab, commit 52cf13b) | the boosters had no compensation: gna and gnb carried only the cascodes' gates and the boosters' own devices, so each loop crossed unity at 23 to 33 MHz, above its PMOS pair's own gm/Cgg (14 MHz at tt) | an 11x11 um cap_cmim (0.18 pF) from gna and from gnb to vss sets each booster's dominant pole: boost loops 61.1 deg at ff_cold (63.4 ff_hot, 65.8 tt, 68.0 ss_cold, 70.3 ss_hot), gain margin at least 12.6 dB, crossover 7.7 to 13.2 MHz (stab at every corner, extracted core, commit 76265a2); at their worst corners ota_rout 2.39 MOhm, gain_error 0.44 dB, bw_full 10.15 MHz (12.93 at tt; 10.32 and 13.17 in the CI run of 39e783b), peak_full 0.41 dB, hd3 -54.2 dBc and startup 1.69 us (signoff sim at every corner, same commit); hd3_codes -49.6 dBc and settle 5.66 us (ss_hot and ss_cold only) |
| attempt: an 8x8 um cap_cmim (0.10 pF) at each booster's output | boost loop 55.9 deg at tt, code 10, full setting (scratch copy of stab, schematic), against 66.2 with 0.18 pF; ff_cold reads about 5 deg under tt | not taken: too little left for the wiring of the undrawn OTA |
| gain error -0.72 dB at ss transistors with bcs passives, 1.08 V, 85 C (code 5) and +0.62 dB at ff with wcs passives, 1.32 V, -20 C (code 10), while the five corners held 0.44 dB (signoff sim gain_cross, schematic, on f252831) | the pair runs at 0.17 uA a square, in weak to moderate inversion, so gm times Rs holds only while the tail current follows T/R (the string's corner and temperature); half of ib was pga_bias's fixed 10 uA, and the other half came from a beta multiplier whose MRA and MRB had unequal fingers (4 and 8 um) and unequal drain voltages (MRB at vdd - vsg): at equal resistors and temperature it gave 18% less current at ss, 1.08 V, than at ff, 1.32 V, where the tails needed more at ss | the tails, and an equal share of the PMOS sources (MPS1B, MPS2B from vpt), from tg, fed by a beta multiplier with equal fingers and equal drain voltages (MRA 8/2 um, MRB 32/2 um, cascode diode MCA and cascode MCB, RB 8.0 kOhm); ib (the fold's share of the sources, sinks, biases, boosters, common-mode loop) from pga_bias's 10 uA alone; Rs 1.6% shorter to centre the spread: gain_cross 0.25 dB (ss_bcs_hot; ff_wcs_cold 0.24), gain_error 0.36 dB (ss_cold; tt 0.07, ff_cold 0.32), the same on the extracted core; the other crossings 0.33 dB at most (ss with bcs at -20 C, ff with wcs at 85 C, each process at the other supply); ota_rout 2.25 MOhm at ss_hot; the fold 50 uA at ss_cold against 40; hd3_codes -46.7 dBc at ss_cold against -49.6 (the tails carry 65 uA there against 81); noise 32.4 nV/rtHz at ss_hot, 28.7 at tt against 29.0 before (schematic core); stability 47.1 deg at ff_cold; startup 0.92 us (ss_hot) (signoff sim on 58519e8) |
| attempt 1 at the crossings: the whole of ib from the cascoded reference, pga_bias's 10 uA only starting it | gain at the crossings 0.14 dB (ss_bcs_hot) and 0.29 dB (ff_wcs_cold), gain_error 0.37 dB (ff_cold) (gain at the five corners and four crossings, scratch copy of the cell, schematic), but ota_rout 1.76 MOhm at ss_hot and 1.81 at ff_hot, and the fold at ss_cold 34 uA against 40 (ota_op in the stage): every current of the OTA rose 18% at ss_hot and fell 12% at ss_cold, and R_P's upper side fell from 3.2 to 2.3 MOhm at ss_hot | not taken; only the tails and their share of the sources follow the reference (row above) |
| attempt 2 at the crossings: a shunt rppd in the reference (60 to 150 kOhm from ng, 150 and 250 kOhm from nc) to add a current falling with temperature and weaken its slope | the start-up held the reference in a second operating point, the shunt carrying the current with MRA nearly off (0.2 to 5 uA; the OTA's code-5 gain 0.2 to 4 dB low at every corner and crossing, OTA alone, scratch, schematic) | not taken |
| a beta multiplier at the pair's current density (MRA 24/0.5 um), and one at l = 2 um without cascodes (OTA alone at the five corners and four crossings, scratch) | MRA's gate sat 80 mV lower and the start-up's sense MSN no longer turned off, so MSU injected up to 15 uA; with MSN widened, the 2 um reference still moved +10% from 1.08 to 1.32 V and +9% from ss to ff, through MRB's drain-induced threshold shift | not taken; MCB holds MRB's drain at MRA's (the crossing's first row above) |
| tails and their diode at l = 3 and 4 um to steady the tails' mirror ratio (OTA alone, scratch) | the ratio still moved from 4.8 to 5.85 over the corners: the drain-induced shift of sg13_lv at a few uA per square persists at long channels (an l = 8 um mirror moved 10% from 0.2 to 0.45 V at tt) | not taken |

## pga_bias

| Failure | Cause | Fix |
|---|---|---|
| ib outputs settled in 0.55 us and read 9.5% high at ff | drain-induced barrier lowering in short PMOS mirrors | L = 2 um PMOS, 5 uA reference branch, rppd source degeneration (bias_settle, bias_ib) |

## pga_foa

| Failure | Cause | Fix |
|---|---|---|
| first-stage gain 26 dB, A0 48 dB | NMOS gm/gds is about 20 even at L = 1 um | cascode in each section with replica bias (foa_ol) |
| an all-off state at ss_cold | the cascode bias took its current from the CMFB node | its own PMOS bias from the ib mirror |
| open-loop bench converged to a false state | DC feedback through an inductor tied the input common mode to the output's, and the failed operating point fell back silently to a transient one | DC-only differential feedback with the input common mode at vcm |
| GBW 215 MHz and no phase margin at ss_cold | the Cc and second-stage switches did not conduct with the first-stage node at 0.54 V | switch PMOS well tied to the first-stage side, 3 um PMOS per unit, second stage widened to 12 um |
| 37 mV common-mode error at ff_hot | the second-stage gate switch's well sat on the first-stage node and was forward biased in off sections | well moved to the gate side (foa_cm) |
| common-mode margin 27 deg and ringing | load gates switched through 0.3 um PMOS from the CMFB node made a slow pole | PMOS switch in the load source, matching dummy at the CMFB diode |
| outputs latched at 0 V | a fixed current into the CMFB diode, meant to lower the loop gain | removed |
| sec = 0001 at a rail at ff_hot | wide tails (W/L 8) leaked with their gate at 0 V | W/L 1 tails on the sink mirror |
| 486 uA at full setting | sink mirror at L = 1 um gave 14.8 uA a unit | L = 2 um, 8 fingers (foa_idd) |
| gear integration stopped with 'timestep too small' at ff | the kit's MOS models at fast edges | foa_swing integrates with trap |
| outputs held at ground after enable at ss_cold, code 0, full setting (startup) | the first-stage CMFB can only turn its loads off; with X below the pairs' threshold nothing pulls n1 down | start-up path MU1 to MU4 pulls n1 down while the output common mode is below about 0.35 V |
| first start-up path too weak: outputs took 1.5 us to rise at ss_cold | a PMOS pull-down cannot take n1 below its threshold, so the second stage barely conducted | NMOS pull-downs driven high |
| start-up path fired at full swing with one section at ff_cold: 1 mA spikes, output common mode +630 mV | it compared the CMFB load current with a fixed share of its nominal value, and overload dips reached that share | the path senses the output common-mode level itself, with an NMOS threshold about 0.2 V below vcm |
| output common mode crawled at 0.4 V/us after start-up; FOA start-up 1.27 us at ff_cold | off Cc units' floating plates, equalised to vdd in power-down, were lifted by the rising outputs and emptied into n1 through the switch PMOS's drain-to-well junction | hold switches MTH tie an off unit's plates to its output (start-up 0.18 to 0.36 us) |
| common-mode loop margin fell from 48 to 44 deg at ff_cold | the first start-up sense device doubled the gate capacitance on vocm | a 2/0.25 um sense device |
| the common-mode loop read as positive feedback (return ratio -39 at low frequency) when cut at the sense | the output common mode reaches the pairs' tails through the string and X, and the tails' output resistance closes a positive loop of gain above 1 around the second stage, which the sense loop overcomes; cut at the sense, the rest latches | the loop is cut at the output stage, which every common-mode loop passes (benches/stab.py); a probe resistor added to the cell for the cut was taken out again |
| main-loop margin 31 deg at ff_hot with one section (stab bench, cut at X), 46.7 deg at the full setting | the output stage's second pole falls with the unit count while its load (1 pF, the string, the offset loop) stays; the Miller code at units - 1 left one unit with one Miller unit. Doubling Miller (cc = units) gave only 37 deg; Cpn codes 0 to 13 moved it 18 to 31 deg | cc = units + 6, at most 15 (pga_ctrl_pkg::miller_for): one unit 50.3 deg, full setting 46.1 to 46.7 deg at the fast corners (stab, schematic) |
| HD3 at 20 dB with one to four units (row hd3_units: code 10, bw = 1 to 4, 0.8 Vpp, 1 MHz): one unit stopped at 0.59 Vpp with -20.6 dBc at tt and at 0.50 Vpp with -19.0 dBc at ss_cold, two units read -31.6 dBc at tt and 0.76 Vpp with -24.8 dBc at ss_cold (hd3_units, schematic, commit 55884d8) | one unit's first stage (0.71 uA a side) had to drive 1.0 uA peak into its 8 Miller units and slewed, and its class-A sink (11.4 uA a side) cut off under about 13 uA of peak load; no bench had run 20 dB below 15 units | each pair on a tail per side at the old whole tail's current (1.43 uA a side a unit) with an rppd between the sources (0.5/88 um a unit), so gm stays near the old pair's while the Miller current is a smaller share of the tail; a sink shared by every setting (32/2 um, 22.9 uA a side); one unit at Miller code 3 (pga_ctrl_pkg::miller_for). hd3_units on commit c073190: -48.6 dBc at worst on the schematic (ss_cold; tt -55.9, ss_hot -54.7, ff_cold -62.8, ff_hot -65.1), -44.1 dBc on the extracted core (ss_cold, one unit; tt -48.2), every output within 0.3% of 0.8 Vpp; the main loop at one unit 49.6 deg at ff_hot on the extracted core |
| attempt: sinks twice as wide in every section, Miller codes as before | one unit still 0.61 Vpp at -20.3 dBc (tt): its first stage slewed as before (scratch copy of hd3_units, schematic) | not taken |
| attempt: sinks twice as wide and fewer Miller units for one unit | cc 3: 0.794 Vpp at -33.2 dBc, cc 1: -56.1 dBc, cc 0: -74.4 dBc (tt); the main loop at one unit 49.4, 36.7 and 25.0 deg at ff_hot: with the weak-inversion pair (linear over about 2 n kT/q) no Miller code gave both | not taken; the pair degenerated (first row) |
| attempt: the degenerated pair at twice the current with the pairs at l 0.25 um (the old length) | the tail sat 6 mV over its vdss at ss_cold (25 mV before): the pair's vgs rose by 19 mV with its current; at l 0.13 um vgs rose by another 66 mV (reverse short-channel effect) | pairs at l 0.35 um, the replica MD1 at 0.5 um: tail 30 mV, pair 21 mV over vdss at ss_cold (stage operating point, schematic) |
| attempt: every section's sink twice (2.5 times) as wide, with the degenerated pair and one unit at cc 3 | one unit -51.0 dBc at ss_cold and the main loop 46.8 (48.1) deg at ff_hot, but 343 (514) uA more at the full setting, whose -135 deg point moved from 167 to 360 MHz at ff_hot | a shared sink of two units: the one unit's figures within 1 deg, 46 uA more, the full setting's -135 deg point +6 to +23% over the corners (scratch runs, schematic) |
| attempt: one unit at cc 4 | main loop 52.8 deg at ff_hot but -44.6 dBc at ss_cold (schematic) | cc 3: 48.8 deg, -50.0 dBc |
| attempt: loads at 1/0.5 um a unit instead of 2/1 um (half the drain area on the first-stage node) | the main loop at one unit rose by 0.3 deg | not taken |
| peaking at code 10 with one unit 1.36 dB at ff_hot (tt 0.13; ac_min, extracted core, commit c073190) against the Cpn table's aim of 0.8 dB (0.58 with Miller code 7) | Miller code 3 nearly doubles one unit's unity-gain frequency, which raises the boost network's Q, and Cpn 0 is already the least capacitance at P | open: no row bears on it (bw_min 4.86 MHz at ss_hot, 3.50 before); tap 5's part of the cpn_search on the present core (d66b467) reads 1.27 dB at ff_hot with Cpn 0 and more with every larger code; a Miller code between 3 and 7 trades it against one unit's HD3 (cc 4: -44.6 dBc at ss_cold on the schematic) |
| the op-amp's output common-mode loop rang: 35.3 deg at 14.1 MHz at tt (code 10, 15 units, schematic) and 9.4 to 24.2 deg on the extracted core (code 0, 15 units; 9.4 at ff_cold, 15.7 MHz), and after a 2 uA common-mode step into each output at ff_cold each swing was 0.77 of the one before (16.4 MHz) | c073190 made the first-stage loads, whose gates are cma, twice as wide at twice the current: the feedback's transconductance into n1 doubled, and at 15 units the loads' gates put a pole at cma near the crossing; in the drawn core cma's wiring (128 fF) and the sense string's (45 fF, 9 fF of it to vcas) cost 13 deg more | attempts, each read by signoff sim stab (scratch runs) on the extracted core at ff_cold (code 0, 15 units): (1) the sense pair at 20 uA into diode loads and dummy source switches twice as wide, so that 1/gm at cma halves at the same bias, and sense resistors of 75 kOhm: 42.0 deg; (2) 0.6 um beside vocm's and cma's tracks and spines (cma 90 fF, vocm 21 fF): 46.4 deg; (3) an rppd of 60 kOhm from cma to cmb: 53.0 deg, but drawn in 16 segments it left cm_sections' operating point to ngspice's transient fallback at tt and ss_cold, and in the CI run of b09d131 the planted fault dcoc_tail_wide went uncaught, its model bench stopping on a singular matrix at ss_hot (with 8 segments, or an ideal 60 kOhm, the same deck converged directly); dropped; (4) in place of (3), the pair at 30 uA into loads and dummies three times the old width (MC3 42/2 um, MC4 and MC5 21/1 um, MC7 and MC8 10.5/0.5 um), so that 1/gm at cma is a third of the old one with the gain to cma near the old: 54.7 deg, and at least 54.7 deg at every corner and setting (tt 59.0); after the step at ff_cold the first swing back is 39 uV after 469 uV (scratch deck); cm_sections 15.8 mV at ff_hot, every corner's operating point direct. A 10 kOhm shunt alone read 52.9 deg but left 41 mV of common-mode error at ff_hot (cm_sections), and was not taken |

## pga_rnet and pga_dcoc

| Failure | Cause | Fix |
|---|---|---|
| 23 uA into pp, shorted nets | two devices placed on the same point merged their pin labels | a label-clash check in the schematic placer, rows moved |
| integrator DC gain 15 to 27 | plain NMOS pair with a low Early voltage, and a resistive common-mode sense loading the output | self-cascoded input pair; the common-mode loop holds the Gm_dc source midpoint at vdd/4 with no resistive load (gain about 60) |
| Gm_dc output resistance 2 MOhm, then cascodes off or in triode | no cascodes; then a 0.3 V PMOS cascode bias and an NMOS cascode in triode at ff_hot | bias diode density fixed, source common mode at vdd/4, L = 4 um cascodes (dcoc_rout; still 11.8 MOhm against 20) |
| wide cut-off at code 0 half its aim | the OTA's 1/gm (7.7 kOhm) adds to the 13 kOhm wide resistor | taps calibrated at tt (dcoc_ol) |
| sense switch 11.8 kOhm at ss_cold near vcm + 0.06 V | crossover of the NMOS and PMOS halves | NMOS L = 0.5 um, wider PMOS (switch_ron) |
| stage HD3 -36.9 dBc at tt after the OTA was folded | the Gm_dc output of the offset loop sits on P and its output devices lose headroom while P swings +-0.12 V per side; the stage with pga_dcoc removed reads -66.8 dBc (scratch run of the hd3 deck) | open: move the injection to a quiet node (the OTA's folding nodes) or give Gm_dc a folded output |
| settle gives no figure at ss_cold | at gain code 2 the offset loop does not pull the output in during the wide phase and 26.5 mV is left (codes 10 settles in 4.1 us) | open: the wide path of pga_dcoc at low codes and ss_cold |
| Ra/Rb of 0.96 at code 0 | entry switch resistance against a 1.17 kOhm Ra | entry switches twice as wide on codes 0 to 3 (rnet_ra) |
| MOS resistors in moderate inversion | units too wide for the current | 1/2 um units, weak inversion |
| function 1.12 dB at tt (func): the sequenced stage read 21.1 dB where a stage never powered down read 20.0 | the glide ramped the wide-path switch off at 25 mV/us, so the wide path faded over about 25 us; the wide loop's gain at 1 MHz (about -0.12, past -180 deg through the path's filter) raised the in-band gain by 1.1 dB until then, and both of func's windows fell inside a glide | ramp current 4 times larger (MWR 0.15/7.5 um, about 100 mV/us); func's wide_cnt 96 so that each glide ends before its window: 0.14 dB at tt, settle_tone 4.60 us at tt (schematic) |
| settle_tone 10.88 us at ff_cold (CI run of 3504434, extracted core; limit 10 us); the other four corners read between 4.83 and 10 us | at the hand-over each tone phase left a burst of 11 to 30 mV in the output's period means (signoff sim settle_tone at ff_cold: wg ramped at 146 mV/us there, where 100 was meant at tt), which took about 2 us to come back within 10 mV: the faster the wide path fades, the more of the integrator's ripple it freezes | attempt 1, MWR 0.15/10 um (ramp x0.75): 11.1 mV after the hand-over, 10.94 us at ff_cold; attempt 2, MWR 0.15/15 um (ramp x0.5, 78 mV/us at ff_cold): 6.7 mV, 4.43 us at ff_cold, and func at most 0.50 dB (ss_hot; tt 0.47, ff_hot 0.40, ss_cold 0.24, ff_cold 0.23), all from signoff sim with the merged extracted core |

## Stage, logic and benches

| Failure | Cause | Fix |
|---|---|---|
| netlists started with `**.subckt` | xschem applied only the last of two `--tcl` options | one `--tcl` option holding both settings (make netlists) |
| the control-logic wiring test saw no gain step | the test's gain word went from 12 to 15, and both clamp to 10 | the test steps from 12 to 7 (tests/ctrl_wiring.sp) |
| the sequenced benches took 6 minutes for 21 us | the 26 MHz pulse clock put four breakpoints a period into the whole analog run | the reference is a sine squared at the logic's input threshold, 2.5 times faster (benches/ctrl_sources.spice) |
| a post script's window ran past the end of the run | the 14 dB window ended exactly at the last time point | windows end 0.5 us before the run (benches/post/figures.py) |
| Icarus refused a second pga_ctrl in one deck ("This VVP simulation has already run and can not be reused") | d_cosim's Icarus runtime serves one instance per ngspice run | settle runs one sequencer, which also sets code 10's lines; the other three stages take pga_ctrl's static lines for their codes (benches/ctrl_words.spice) |
| the stability bench read the main loop at X as positive feedback (return ratio -678 at 10 Hz) | with X cut, the offset loop closes from P through the string to the output without the FOA's inversion, a positive loop with the integrator's gain | the main loop and the FOA's common-mode loop are read with the integrator held in reset (benches/stab.py) |
| one Cc and Cpn search at one corner took 1.5 hours | each of its 39 runs re-solves the operating point of 16 stages by gmin stepping (about 6 s a stage); direct Newton iteration does not converge even with 1000 iterations | the search runs as a make target at every corner in parallel, not in CI; the Miller code follows the unit count, so only Cpn is searched |
| hd3 took 5.5 minutes for four stages at one corner | a 1 ns step over 7 us | a 4 ns step over 5.5 us (the same HD3 within 0.04 dB at -37 dBc, tt); the amplitude is set in two steps, from the 1 MHz gain and then from a short run |
| the Cpn search died at run 15 of 39 at three corners | ngspice kept every node of every run's sixteen stages ("approaching max data size: 6346 MB") | the deck keeps only the outputs and drops each run's plot after writing it; it can start at a later run (`--at first_run=N`) |
| the search on the extracted core took about 7 minutes a run, 25 minutes for one run at tt | the operating point of sixteen extracted stages needs gmin stepping, slower with the helpers' runs sharing the cores | this session searched tap 5 at 8 to 15 units only (runs 36 to 38); the whole table stays a make target, pending |
| stability 40.1 deg at ff_cold (the OTA's common-mode loop, code 10, one unit, extracted core; 45.4 at ff_hot) | the OTA's own loop: its slow path handed over to the fast one only at about 11 MHz, where P's common-mode pole (2 MHz on the extracted core) had already turned the phase (pga_ota table above) | pga_ota's fast path at twice its gain (MCM 8/1 um, fixed sinks 33 uA): 61.1 deg at ff_cold, 66.2 at ff_hot; those figures came from the first merged extraction, which overstated the junction areas (row below: the main loop then read 41.7 to 42.5 deg); in the CI run of 783b027 the OTA's loop reads 60.7 deg at ff_cold and stability is met, 47.1 deg at worst |
| hd3's stage d (code 0, bw 1: 3 units, 10 Miller units) stopped at 0.78 Vpp at ss_hot and ss_cold, and read -36.8 dBc at tt (extracted core) | the FOA's input error at 1 MHz, vout * 2 pi f Cc / gm1: with Cc at 10 units against 3 units of gm1, X carried 175 mVpp at tt and the pairs compressed; the same 3 units read -55.0 dBc (X 59 mVpp) with the old Miller code 2, so the class-A sinks were not the limit (scratch stage-d bench, extracted core) | tap 1 takes the 8-unit section at its smallest setting (pga_ctrl_pkg::min_sections), Miller code 14, Cpn 6: hd3_code0_bw1 -54.0 dBc at tt, -49.7 ss_hot, -47.0 ss_cold, -58.2 ff_cold, -59.2 ff_hot; main loop at g0_bw1 49.9, 47.9 and 48.6 deg at tt, ff_cold, ff_hot (hd3, stab) |
| attempt (its margins read on the first merged extraction, about 6 deg low at the fast corners; see the merged-extraction row): a lower Miller code at tap 1's 3 units (codes 2 to 6) | HD3 -48.7, -43.7, -38.2 dBc at ss_hot for codes 2, 4, 6, but the main loop at g0_bw1 fell to 32.4 to 41.3 deg at ff_hot and 33.1 to 41.1 at ff_cold (scratch copy of stab at one word): tap 1's higher feedback factor needs the Miller units | not taken |
| attempt (its margins read on the first merged extraction, about 6 deg low at the fast corners; see the merged-extraction row): more units at tap 1 with the Miller code held at 9 (5, 7, 8 units) | HD3 -44.7, -49.2, -50.1 dBc at ss_hot, main loop 43.8, 43.8, 45.0 deg at ff_hot (44.0, 44.7, 46.1 at ff_cold): more units raise the crossover as fast as gm1, so the margin stays short | not taken; with 8 units the rule's code 14 holds 48.6 deg |
| attempt (its margins read on the first merged extraction, about 6 deg low at the fast corners; see the merged-extraction row): 8 units at tap 1 with fewer Miller units (code 6) and with Cpn 15 | code 6: -51.2 dBc at ss_hot but 43.8 deg at ff_hot; Cpn 15 with code 14: 48.3 to 48.6 deg but -46.5 dBc at ss_hot and -43.9 at ss_cold, against -49.7 and -47.0 with Cpn 6 | not taken; codes 11 and 13 (Cpn 15) read -49.0 and -47.5 dBc at ss_hot with 46.5 and 47.6 deg at ff_hot; code 14 is the rule's own |
| CI took 6085 s (CI run of 3504434): each stage transient on the extracted core took four to five times its schematic time | Magic extracts one device per finger, 779 transistors for the schematic's 162 | the stage simulates Magic's extraction with parallel fingers merged (scripts/pex_merged.tcl, signoff's `extracted` key): startup at tt in 1 min 45 s against 4 min 49 s, the same 1.434 us |
| on the first merged extraction stab's main loop at code 10, one unit, read 42.8 deg at ff_hot against 48.7 finger by finger | Magic gives the whole junction area of a shared drain or source to one finger, and the merged instance multiplied that by its M (the kit's models also add their pre-layout overlap estimate unless pre_layout=0) | ext2spice -d spreads each node's junction area over its devices, and every MOS carries pre_layout=0: 49.1 deg |
| ctrl_flow: the detailed router kept one Metal3 spacing violation (clk against VDD at the die's right edge) through 16 iterations and more, and was stopped | the pin placer had put Metal3 pins on the left and right edges, beside the via stacks that join each row's Metal1 rail to the TopMetal ring, which the platform's 17.5 um margin leaves about 1 um inside the die edge | pins on the top and bottom edges only (flow/config.mk, PLACE_PINS_ARGS): no violation left, detailed routing in 48 s |
| .ci/run failed in a clone under /tmp/ci.7wfH: tests/test_ctrl_wiring.py read every control line at 0 V (on commit ac20b45) | ngspice lowercases the d_cosim model's sim_args, so the compiled logic's absolute path lost its capital and Icarus found no file; the landing CI's paths had none | the test copies the compiled logic beside its deck and names it there; the stage benches were not touched, since signoff already copies it into each run folder under a relative name |
| ctrl_tb stopped Icarus 13 with a segmentation fault at its first trace look-up | a return from inside a begin-end block that declares its own variable, in a for loop of an automatic function (a five-line reproducer crashes the same way; without the return, or without the block's variable, it runs) | the trace is read through a small function and the loop body declares nothing (benches/ctrl/ctrl_tb.sv) |
| CI took 4090 s (CI run of 783b027): hd3_codes 43 minutes at ff_cold, gain 6 to 12 minutes a corner | each operating point of eleven stages took gmin stepping about 3 minutes at tt, and at ff_cold dynamic and true gmin stepping failed into source stepping; the stages shared one 1 kOhm for each of en, dc_rst and dc_wide, which coupled their Newton iterations (one stage alone converges in 5 to 7 s); hd3 and hd3_codes made four operating points (op, AC, and a transient after each reset) and a 3 us trim transient | each stage takes its lines through its own resistor; the AC makes the only operating point before it; hd3 and hd3_codes set the input from the 1 MHz AC gain and alter the sources without a reset (the trim had moved the output by at most 1.1%): gain at tt 2 min 14 s (0.067 dB, as before), hd3_codes at ff_cold 12 min 21 s (-57.2 dBc against -57.1), one 16-stage Cpn search run 3 min 12 s against about 8 (signoff sim, with other runs sharing the cores) |
| attempt: source stepping alone (`.option gminsteps=0`) for the eleven-stage decks | gain's operating point at ff_cold in 136 s, but at tt source stepping failed and ngspice fell back to its transient operating point (987 s), and so did hd3_codes' transient at ff_cold (scratch op runs) | not taken |
| attempt: the KLU solver (`.option klu`) | one stage's operating point in 5.0 s against 6.2, but for eleven stages at tt dynamic and true gmin stepping failed (scratch op run) | not taken |
| peaking 1.09 dB at code 9 and 1.06 dB at code 3 at tt (tap 4, 15 units; make -j2 datasheet on f226f62), over the table's aim of 1 dB, with Cpn already at its least code | every entry but tap 5's at 8 to 15 units was the first cut's pick at tt, made with the Miller code at units - 1; with the Miller code at units + 6 the resonance at tap 4 wants more Cpn, not less | the whole cpn_search at all five corners (make cpn on 4e2b68a, 107 minutes on 5 cores, each stage on its own control resistors): tap 4 at 15 units takes Cpn 3, worst peaking 0.76 dB (ff_hot); every entry's worst peaking is under 1 dB |
| planted fault dcoc_tail_wide not caught in the CI run of 39e783b: the patched copy's model bench read model_bw 24.9% at tt (limit 10) but exited 1 at ss_hot and ss_cold, which signoff counts as no catch; 3.8% and 2.7% at ff_cold and ff_hot | with the tails three times too wide the OTA's NMOS branch below P carries almost no current, and at the slow corners the FOA block deck (the FOA read in place in the stage) finds no operating point, not even through ngspice's transient fallback; two times too wide moved the model bench by only 1% (tt) | not mended in the fault or the bench; with the second cut's OTA and FOA (CI run of 70a9ebd) the patched copy's block decks converge at every corner and the fault is caught, model_bw 127% at ss_hot, 14.3% at tt, 13.9% at ss_cold, so its pending row was removed |
| stability read 47.1 deg over every loop and setting (CI run of 39e783b) while the gain-boost loops had 25 to 33 deg | benches/stab.py cut the main loop, the offset loop and the common-mode loops, but not the two gain-boost loops | stab cuts each booster's input (MXA1's gate on na, MXA2's on nb) at every setting and prints every loop's gain margin: pm_min_deg 28.2 deg at tt on the unmended OTA (extracted core, commit 52cf13b) |
| stability read 47.1 deg over every loop and setting (CI run of 70a9ebd) while the op-amp's common-mode feedback had 9.4 to 24.2 deg on the extracted core | benches/stab.py cut that loop at the op-amp's output drivers, which opens every path through the second stage and crosses unity near 150 MHz; a cut at the sense alone leaves the positive loop through the string, X and the tails closed, so that T at DC is negative, and the bench refused such a T as positive feedback | stab also cuts MC1's gate on vocm, in common mode, with the offset loop narrow and running, and reads that cut as a circuit with one real RHP pole (the phase starts at -180 deg, the margin is 180 deg plus the phase at the crossing); the drawn core labels vocm and cma, and scripts/pex_merged.tcl keeps only the schematic's ports as ports. pm_min_deg 9.4 deg at ff_cold on the circuit of 9af0f20 (signoff sim stab, extracted core) |

## Drawn core (layout/pga_foa.tcl)

| Failure | Cause | Fix |
|---|---|---|
| a dummy of the input array stood 0.5 um above its row and its outer drains were open (LVS) | Tcl divided the integer width 3 by 2 as integers when placing the generator's cell | widths and lengths are made doubles where an element is built |
| 85 contacts of the substrate and well ties failed M1.c1 | the tie's contact row had Metal1 of the contact's own width, with no end cap | a 0.26 um Metal1 strip over each tie |
| TopMetal1 of the two Cpn sheets 1.2 um apart (TM1.b) | the arrays sat 0.6 um either side of the centre line | the arrays start 1.5 um from the centre |
| a right-hand row's tracks shorted to the left-hand row's at the spines, and sec0 to 3 lost their left gates (LVS) | both sides at one height wrote one entry per spine point, so the later (Metal4) one dropped the other's Via2 | each spine point keeps the list of the layers that land on it |
| Metal3 pads and one-point spines below the 0.144 um2 minimum area (M3.d) | 0.3 x 0.2 um pads, 0.6 um spines | 0.72 um pads, spines 0.4 um past their last via |
| X coupled 8.5 fF to its mirror, P carried 100 fF inside the core | X's two tracks ran side by side in the input array's gate channel; a TopMetal1 sheet over the whole Cpn array coupled to the switched plates and Metal4 tracks under it | vss runs between xsp and xsn (2.5 fF left); TopMetal1 straps join the Cpn tops and pp leaves at the inner end (47 fF) |
| the stage lost 8% of its bandwidth on the extracted core (tt 16.5 against 17.9 MHz) | Miller nodes coupled 17 to 27 fF to each other and to n1p through neighbouring tracks and spines at 0.22 um; n1p carried 166 fF | 0.6 um beside X, n1p/n1n and the Miller nodes: n1p 119 fF, tt 16.9 MHz (still 5% under the schematic; the Cc/Cpn table was chosen on the schematic) |
| LU.a (P+ active more than 20 um from an n-well tie) at four places after the first-stage loads doubled (signoff run signoff/pga_foa.toml) | the row of loads ran about 44 um between its two well ties | a well tie between section 3's loads and the others' |
| DRC LU.a and LU.b on the redrawn core (signoff run signoff/pga_foa.toml, scratch): n-well P+ and p-well N+ more than 20 um from a tie | the common-mode feedback's loads and dummies (21 fingers each) and its tail MC3 (21 fingers of 2 um) grew past 20 um between taps in their rows | the loads and dummies in two rows with n-taps between the devices, MC3 drawn in two pieces (11 and 10 fingers) with a substrate tap between; DRC clean in the CI run of 38e96e8 |

## pga_model and the model bench (rtl/pga_model.sv, benches/model.py)

| Failure | Cause | Fix |
|---|---|---|
| the model read 62 dB of gain with a parameter file | Icarus 13 matched a `case` on a string wrongly, so the parameters landed in the wrong variables | an if-else chain on the names (tests: the bench's file is read whole) |
| the model's -3 dB point 2.2% above the stage's at tt | Cp taken as linear in the Cpn code: code 4 read 778 fF at the FOA's P pins against 727 fF from the step 0 to 15, since the off units' bottom plates do not scale with their weight | each Cpn bit's share from pga_foa alone (benches/model/cpn.sp; 777.6 against 778.3 fF in place): -0.47% at tt |
| the one-unit FOA fit gave p2 at 3.8 THz and a section exponent of -8.9 | the fit band was 1 to 100 MHz for both settings, almost all above the one unit's 3 MHz unity-gain frequency | fit from a tenth to five times each setting's unity-gain frequency: p2 8.9 MHz, exponent 1.02 |
| the model bench stopped at ff_cold | the offset loop alone reached its operating point only through ngspice's transient fallback, which the bench refused | kept, with a note in the bench's output; its figures sit where tt's and the other corners' do |
| planted fault not caught: tap 5's sense switches ten times too narrow (or too long) | the stage's bandwidth moved 2.6% (peaking 0.27 to 0.89 dB) while the model's moved 1.9% the other way: 4.2 to 7.0% apart, under the row's 10% | fault moved to the offset loop's Gm_dc tails drawn three times too wide (26% at tt; tests/cases/faults/dcoc_tail_wide.patch) |
| the FOA's unit-count exponent fu_exp read 0.08 at tt with one unit at Miller code 3 (model bench, extracted core, /work/runs13/f_model; model_bw 2.84%, which uses the full setting alone) | model.py took the one unit's Miller factor inverted, as (cc + 1)/16 for 16/(cc + 1) of the model's law; with the old code 7 the exponent had read about 0.5 for about 1.05 | unit_exponent, with both Miller codes read from the words and a known-answer test (1.10 at tt from the same run's figures) |
