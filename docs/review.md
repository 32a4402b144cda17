# Review table

The plan's review found DR1 to DR10 (doc/design_review.rst has the failing cases and fixes). This table
gives, for each, the run that shows the fix and what that run gave on the first cut. Every figure is from
the schematic with estimated wire loads, from `signoff run signoff/pga.toml` unless another command is
named; "every corner" means tt, ss_hot, ss_cold, ff_cold and ff_hot.

| Finding | Run that shows the fix | Result |
|---|---|---|
| DR1: the boost network peaks once the FOA's second pole and the capacitance at X count | ac_full at every corner; `make wires` (ac_full at tt with the wire loads of P, X and the outputs at x0.5, x1 and x2); scripts/cpn_table.py for the Cc and Cpn table | peaking 0 to 0.32 dB at every corner (limit 1); bandwidth 14.4 MHz at tt but 7.18 MHz at ss_hot, so bw_full is pending. `make wires` gives 14.42, 14.35 and 14.23 MHz with 0.33 to 0.32 dB of peaking at tt. The stability bench over all codes is not built yet |
| DR2: mid-rail switches barely conduct at ss_cold | switch_ron at every corner (sense and entry switches over vcm +- 0.15 V) | sense 9.45 kOhm at ss_cold (budget 10), entry 2.51 kOhm (budget 3); the offset loop's wide switch, 3.8 to 4.0 kOhm at ss_cold, was measured in a block scratch run only |
| DR3: the subthreshold MOS resistors distort at full swing | hd3 with the loop on and with the integrator held in reset (row hd3_loop) | the loop's share is -58.8 dBc at tt and -36.5 dBc at ss_hot against -60: not met; the narrow path's ripple into P in the block bench (dcoc_ripple) was -101.7 dB at 3 MHz at tt |
| DR4: the gain is no resistor ratio while R_P is low | ota_rout at every corner; gain at every corner | R_P 2.33 to 3.17 MOhm (at least 2); gain error 0.23 dB at tt, 0.70 dB at ff_cold, so gain_error is pending |
| DR5: the offset loop cannot reach its correction range | offset_range (input offset from -50 to +50 mV) at every corner; offset_in (+-20 mV added to 30 mismatch samples at tt) | residual 3.7 to 9.1 mV at four corners, 19.6 mV at ff_hot (pending); integrator swing 0.40 V differential at tt; offset_in 3 sigma 6.2 and -4.5 mV (limit 15) |
| DR6: off sections pin the output | cm_sections (each single section, code 10) at every corner; ac_min | common-mode error at most 5.8 mV (ff_hot); bw_min 5.2 to 11.7 MHz |
| DR7: no settling margin at the slow corners | settle at every corner, codes 10, 2 and 0, +-20 mV, with pga_ctrl in d_cosim | 3.52 us at tt, 4.51 us at ss_hot, hand-over residual at most 2.2 mV; at ss_cold the loop does not correct at code 2 (pending) |
| DR8: the noise budget referred the OTA's noise through gm | noise, with each block's contribution and a lone 5.6 kOhm rppd | 23.9 to 30.6 nV/rtHz over the corners, 27.0 at tt (OTA 25.6, offset loop 7.8, gain network 2.8, FOA 1.5); the stretch limit of 15 is not met; the lone rppd reads 9.61 nV/rtHz against 9.61 from 4kTR (`signoff sim signoff/pga.toml noise --corner tt`) |
| DR9: a second-order model misses the bandwidth | model_bw (benches/model.py: rtl/pga_model.sv on the fourth-order nodal network, parameters from block runs at each corner, against the extracted stage); tests/test_model.py (p2 removed, Cx = Cb = 0: the second-order formula within 0.5%) | CI run of 39e783b: 1.0 to 3.0% over the five corners (limit 10, target 5) |
| DR10: CI time | offset from the operating point; the CI time in the README | CI on a clean clone took 1005 s on 8 cores for the first cut (spec check 988 s); with the extracted core, every corner and the logic's flow, 3853 s in the CI run of 39e783b (spec check 3044 s, faults 668 s): over the aim of 30 minutes |

## Review of the first cut: DR11 to DR21

The first cut's review (DR11 to DR21) found it weak at start-up, with large signals, at mode changes and
at the hot, low-supply corner. Each row gives the fix and the run that shows it. "CI run" is `.ci/run` on a
clean clone of commit 783b027 (pga_foa extracted from layout/pga_foa.tcl with its parallel fingers merged,
every other block from its schematic), which ran every bench at every corner and ended SIGNOFF OPEN with
only the rows of parts not built yet failing; "signoff sim" names a single bench at named corners.

| Finding | Fix | Run that shows it | Result |
|---|---|---|---|
| DR11: the stage stays dead after enable at low codes | pga_foa's start-up path MU1 to MU4 pulls the first-stage node down while the output common mode is below about 0.35 V, off in normal operation; hold switches MTH keep an off Cc unit's plates at its output | startup (codes 0 and 10, bw 1 and 15, from the en = 0 operating point, en with a 1 kOhm source) | 1.40 us at tt, 1.62 ss_hot, 1.70 ss_cold, 1.23 ff_cold and ff_hot (CI run); row startup met |
| DR12: the settle bench cannot fail on a dead or warm stage | each of four stages starts from a cold power-down; the settled window also needs the output common mode within 50 mV of vdd/2; codes 10, 5, 2 and 0 with +20, -20, -20 and +20 mV | settle | 4.37 to 5.66 us (ss_hot) at every corner (CI run); row settle met |
| DR13: start-up outlasts the power-up count | the OTA's tails take their current from a beta-multiplier reference with its own start-up; POWERUP_CYCLES = 69 (2.65 us), 1.5 times the extracted core's slowest start-up, 1.75 us at ss_cold (CI run of 1ee9c29; 62 cycles before, from the schematic's 1.57 us) | startup; tests/test_ctrl_wiring.py (70 clocks of dc_rst) | slowest start-up 0.90 us at ss_cold (CI run of 38e96e8, the OTA's tails from the cascoded reference), three times under the count |
| DR14: the integrator rails during start-up | the integrator resets to vcm from a local divider while dc_rst is high; func compares the sequenced stage with one never powered down | func (gain_ref_20_db, sequence_loss_db) | gain error at most 0.65 dB (ss_hot; tt 0.62) against 1 (CI run); it rose from 0.15 at tt when the glide was halved for settle_tone and the power-up count raised (the wide path fades later into func's first window); 1.12 dB at tt before the glide was first shortened (docs/failures.md) |
| DR15: hd3 is not taken at 0.8 Vpp | hd3 and hd3_codes set the amplitude from the 1 MHz gain and then from a short run's output, and their post fails when the output is more than 2% from 0.8 Vpp | hd3, hd3_codes | every stage within 2% at every corner (CI run); stage d (code 0, bw 1) stopped at 0.78 Vpp at the ss corners until tap 1 took the 8-unit section (docs/failures.md) |
| DR16: the wide switch has no Ron row | the wide switch is sized and has its own bench and row | wide_ron (row wide_ron, at most 4.5 kOhm) | at most 3.17 kOhm (ss_cold, CI run) |
| DR17: hd3's operating point converges only by the transient fallback | every node held by 1 TOhm to ground (rshunt, signoff/pga.toml [spice]): an off Cpn unit's bottom plate had only its switch's junction; the posts of hd3 and hd3_codes fail on "Transient op started" | hd3, hd3_codes | no fallback at any corner in the CI run of 39e783b; each stage now takes its control lines through its own resistor and the bench makes two operating points, not four (hd3_codes at ff_cold 12 minutes in a signoff sim run, against 43 in the CI run of 783b027) |
| DR18: bandwidth ceiling at P and the collapse at ss_hot | Gm_dc injects into the OTA's folding nodes; the whole Cpn table from the cpn_search bench on the extracted core at all five corners (make cpn on 4e2b68a; docs/cpn_table.md) | ac_full (rows bw_full, peak_full, extracted core); cpn_search | bw_full 10.32 MHz at ss_hot (tt 13.17, ss_cold 11.05, ff_hot 14.94, ff_cold 16.80), peak_full at most 0.58 dB (ff_hot), CI run of 39e783b; in the search every entry's worst peaking is under 1 dB |
| DR19: the hand-over freezes the signal's ripple | the wide path fades out over about 5 us (the glide, MWR 0.15/15 um) instead of switching off | settle_tone (full-scale 1 MHz tone at code 10, four tone phases at the hand-over, row settle_tone at most 10 us) | 4.65 to 5.89 us (ss_hot) at every corner (CI run); 10.88 us at ff_cold with the glide twice as fast (CI run of 3504434; docs/failures.md) |
| DR20: HD3 misses at mid codes at ss_hot | the switched rppd attenuator ahead of the OTA on codes 0 to 4, Gm_dc off P, the OTA's common-mode loop holding P near vcm, 33 to 76 uA in each folded branch with wider cascodes (R_P 2.39 MOhm at ss_hot) | hd3_codes (every code, row hd3_codes at most -40 dBc); hd3 | worst -50.0 dBc at ss_cold, -53.6 at ss_hot (CI run) |
| DR21: the project wrote tools that the field and the sign-off command provide | cells/*.sch are the sources, edited in xschem; the Cc/Cpn search is the cpn_search bench through `signoff sim`, with no cache; one docs/ folder | the tree | scripts/schematics/, scripts/ngspice_run.py and the second documentation folder are gone |
| Crossings: the gain 0.74 dB off where transistors and passives move apart | the tails from a cascoded beta multiplier, about PTAT over rppd; the rest from pga_bias | gain_cross (ss with bcs, 1.08 V, 85 C; ff with wcs, 1.32 V, -20 C) | 0.25 dB, schematic (signoff sim on 58519e8) |

Stability: benches/stab.py cuts each loop with Tian's probe (a 0 V source in series and
a 0 A source into the driving side, which keeps the DC point) and prints each loop's phase margin at
codes 0 and 10, sections 1 and 15 and each single section at code 10. Each of the OTA's gain-boost loops
is cut at its booster's input, and the op-amp's common-mode feedback at its sense device's gate (MC1 on
vocm), where the positive loop through the string stays closed and the return ratio is read with its one
RHP pole. In the CI run of 38e96e8 (extracted core) pm_min reads 46.9 deg at ff_cold (the integrator's
common-mode loop), 49.9 at ff_hot, 51.5 at tt, 53.2 at ss_cold and 53.7 at ss_hot. Over every corner and
setting the main loop reads 50.5 to 64.2 deg, the gain-boost loops 61.4 (ff_cold) to 71.7, the OTA's
common-mode loop 73.1 to 105.2, the op-amp's common-mode feedback 54.7 (ff_cold, code 0, 15 units) to
79.6, and the op-amp's common-mode loops cut at its output drivers 71.6 and more (one reading, ss_hot at
code 0 with one unit, prints 450 deg: that return ratio's phase climbs 270 deg before its crossing near
130 MHz, which the bench does not fold back).
