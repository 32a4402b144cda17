# pga_stage datasheet

pga_stage is one differential gain stage of a zero-IF receiver baseband, a hard IP block on IHP SG13G2
at 1.2 V (1.08 to 1.32 V, -20 to 85 C), built from sg13_lv devices only. Its gain runs from 0 to
20 dB in 2 dB steps. A boost OTA (pga_ota) turns the input into a current at node P and drives the
feedback network (pga_rnet) of a flexible op-amp (pga_foa, four switchable Miller sections of 1, 2, 4
and 8 units). The op-amp's input impedance Ra + Rb/A looks inductive and resonates with a switched
capacitor Cpn at P, so the bandwidth at 20 dB comes from that resonance and not from op-amp current.
A continuous-time offset loop (pga_dcoc) with a wide and a narrow cut-off removes the output offset,
pga_bias derives every bias from one 10 uA input, and the synthesisable controller pga_ctrl
sequences power-up and the offset loop and decodes the gain and bandwidth codes. The technique follows
"A low power flexible PGA for software defined radio systems" (Li Guofeng, Wu Nanjian), sections 2
and 3. The flexible op-amp core is drawn (layout/pga_foa.tcl). Every figure of the whole stage below
comes from the stage with that core extracted from its layout, and a figure of a block alone says so.

## Pins

### pga_stage

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | differential input; the benches drive it at vdd/2 from 100 ohm per side |
| outp, outn | out | differential output, common mode vdd/2; the benches load each side with 1 pF |
| ibias | in | 10 uA bias current into the pin |
| en | in | powers every block; low is power-down |
| dc_rst | in | holds the offset loop's integrator at vcm |
| dc_wide | in | switches in the offset loop's wide path |
| att | in | the OTA's input attenuator (x0.2512, -12 dB) |
| tap[5:0] | in | one-hot tap of the feedback string, Rb = 6.325 kOhm x 10^(tap/10) |
| sec[3:0] | in | flexible op-amp sections of 1, 2, 4 and 8 units |
| cc[3:0] | in | Miller code: cc + 1 Miller units, one always on |
| cpn[3:0] | in | Cpn code of the capacitor array at P |
| vdd, vss | supply | 1.08 to 1.32 V |

The logic inputs are CMOS levels and are driven by pga_ctrl through sg13g2_buf_2 cells.

### pga_ctrl

| Port | Direction | Function |
|---|---|---|
| clk | in | 26 MHz reference |
| rst_n | in | asynchronous reset, active low; every output is 0 in reset |
| rx_en | in | receive enable, synchronised by two flip-flops |
| gain[3:0] | in | gain code, 2 dB per step; codes above 10 are taken as 10 |
| bw[3:0] | in | requested flexible op-amp units; 0 is taken as 1 |
| wide_cnt[7:0] | in | clock cycles of the wide offset-loop phase; 0 skips the phase |
| en | out | to pga_stage en |
| dc_rst | out | to pga_stage dc_rst |
| dc_wide | out | to pga_stage dc_wide |
| att | out | to pga_stage att, high for codes 0 to 4 |
| tap[5:0] | out | to pga_stage tap[5:0] |
| sec[3:0] | out | to pga_stage sec[3:0] |
| cc[3:0] | out | to pga_stage cc[3:0] |
| cpn[3:0] | out | to pga_stage cpn[3:0] |

gain, bw and wide_cnt are taken as static register-bank values on clk. Every output is registered.

## Modes

### Power-down

With rx_en low, en, dc_rst and dc_wide are low and the stage draws 10.04 uA from vdd at tt with the
10 uA bias input counted (10.00 to 11.68 uA over the five corners; startup bench, extracted core, CI run
of 38e96e8). att, tap, sec, cc and cpn keep following gain and bw.

### Power-up and reset

The two synchroniser flip-flops and the output register put en and dc_rst high on the third clock
edge after rx_en rises. dc_rst then stays high for 70 clocks (2.69 us, POWERUP_CYCLES = 69 in
rtl/pga_ctrl.sv), which holds the integrator at vcm while the blocks start. The slowest start-up on the
extracted core is 0.90 us (ss_cold, row startup), so the count is three times that; it was set at 1.5
times the 1.75 us of an earlier OTA bias.

### Wide and narrow offset-loop phases

After the reset, dc_wide is high for wide_cnt clocks (the sequenced benches use 160, which is 6.15 us),
and the loop corrects a 20 mV input offset through the wide path. The wide path then fades out over about
5 us (the glide in pga_dcoc) so that the hand-over does not freeze signal ripple as offset, and the
narrow loop remains, with its high-pass corner at 5.9 to 12.3 kHz (row hpf_narrow). Every change of
the clamped gain code restarts the wide phase for wide_cnt clocks; dc_rst is not asserted again.

### Gain codes

Codes 5 to 10 use taps 0 to 5 directly. Codes 0 to 4 switch in the -12 dB attenuator ahead of the OTA
and reuse taps 1 to 5. The words below are the ones that pga_ctrl gives for bw = 1 and bw = 15
(benches/ctrl_words.spice, written from the RTL by `make words`).

| Code | Gain (dB) | att | tap | Rb (kOhm) | Least units | Units, cc, cpn at bw = 1 | Units, cc, cpn at bw = 15 |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 1 | 1 | 7.96 | 8 | 8, 14, 5 | 15, 15, 6 |
| 1 | 2 | 1 | 2 | 10.02 | 3 | 3, 9, 0 | 15, 15, 5 |
| 2 | 4 | 1 | 3 | 12.62 | 2 | 2, 8, 0 | 15, 15, 4 |
| 3 | 6 | 1 | 4 | 15.89 | 2 | 2, 8, 0 | 15, 15, 3 |
| 4 | 8 | 1 | 5 | 20.00 | 1 | 1, 3, 0 | 15, 15, 1 |
| 5 | 10 | 0 | 0 | 6.33 | 4 | 4, 10, 0 | 15, 15, 8 |
| 6 | 12 | 0 | 1 | 7.96 | 8 | 8, 14, 5 | 15, 15, 6 |
| 7 | 14 | 0 | 2 | 10.02 | 3 | 3, 9, 0 | 15, 15, 5 |
| 8 | 16 | 0 | 3 | 12.62 | 2 | 2, 8, 0 | 15, 15, 4 |
| 9 | 18 | 0 | 4 | 15.89 | 2 | 2, 8, 0 | 15, 15, 3 |
| 10 | 20 | 0 | 5 | 20.00 | 1 | 1, 3, 0 | 15, 15, 1 |

### Section count, Cc and Cpn

The number of units on is the larger of bw and the least count for the tap (4, 8, 3, 2, 2 and 1 units
for taps 0 to 5). Each unit's class-A output sinks 11.4 uA a side, and an output sink shared by every
setting adds 22.9 uA a side. The least count lets the output stages carry the feedback current of a
0.8 Vpp differential output, 0.2 V / Rb(tap) a side plus about 3 uA for the load and the common-mode
sense; at tap 5 one unit sinks 34.3 uA a side against about 13 uA needed. Tap 1 takes 8 units, because
3 units with their Miller capacitance left too large an input error at 1 MHz for code 0's HD3. The
Miller code is 3 for one unit (4 Miller units, so that its degenerated first stage carries the Miller
current of a full-scale 1 MHz output), else cc = units + 6, at most 15 (pga_ctrl_pkg::miller_for).

The Cpn code depends on the tap and on the group of the unit count:

| tap | 1 unit | 2 to 3 units | 4 to 7 units | 8 to 14 units | 15 units |
|---|---|---|---|---|---|
| 0 | not used | not used | 0 | 8 | 8 |
| 1 | not used | not used | not used | 5 | 6 |
| 2 | not used | 0 | 0 | 5 | 5 |
| 3 | not used | 0 | 14 | 4 | 4 |
| 4 | not used | 0 | 12 | 3 | 3 |
| 5 | 0 | 0 | 0 | 0 | 1 |

Every entry comes from the cpn_search bench on the extracted core at all five corners, through
scripts/cpn_pick.py (docs/cpn_table.md): for each tap and group, the widest worst-corner bandwidth whose
peaking stays under 0.8 dB (0.6 dB at tap 5, 15 units) at every corner and at both ends of the group, or
else the least peaking. Taps 0 to 4 are from the whole search on commit 4e2b68a, made on the earlier core,
and tap 5 from its part of the search on the present core (commit d66b467). Four groups meet only the
least-peaking rule: tap 2 at 4 to 7 units (0.80 dB), tap 3 at 4 to 7 units (0.83 dB), tap 4 at 2 to 3
units (0.82 dB), each on the earlier core, and tap 5 at one unit, which peaks 1.27 dB at ff_hot with
Cpn 0, its least code (no row of the specification covers it; bw_min holds).

### Power-up sequence

1. Release rst_n with clk running, and set gain, bw and wide_cnt.
2. Raise rx_en. en and dc_rst go high on the third clock edge.
3. After 70 clocks dc_rst falls and dc_wide rises for wide_cnt clocks.
4. dc_wide falls, the wide path fades out, and the narrow loop holds the offset.

With a 20 mV input offset of either sign the output offset is within 10 mV 4.36 to 5.65 us after
rx_en (row settle), and within 10 mV averaged over whole periods of a full-scale 1 MHz tone after 4.63 to
5.88 us (row settle_tone), both well inside the wide phase of 160 clocks.

## Electrical characteristics

Conditions unless stated: the five corners below, a 100 ohm source per input side, 1 pF load per output
side, 10 uA bias input, full setting (15 units) and the narrow offset loop.

| Corner | Process | vdd (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss_hot | ss | 1.08 | 85 | wcs |
| ss_cold | ss | 1.08 | -20 | wcs |
| ff_cold | ff | 1.32 | -20 | bcs |
| ff_hot | ff | 1.32 | 85 | bcs |

The rows below are from the CI run of 38e96e8: `.ci/run` on a clean clone, which ran `signoff run
signoff/pga.toml` at every corner and passed every one of its 34 spec items (its per-corner values are
spec/values.csv of that run). "Extracted core" means the stage with pga_foa extracted from its layout (Magic,
parallel fingers merged, 168 MOS instances) and the other four blocks from their schematics, as every
stage bench simulates it. "Schematic" means the block alone from its schematic. signoff's own table
labels every row of this configuration "on the schematic"; the netlists of the runs hold the extracted
pga_foa for every stage bench. Min and max are over the five corners, with the corner in parentheses;
typ is tt.

### Rows of the specification (signoff/pga.limits.toml)

| Row | Parameter | Min | Typ | Max | Limit | Unit | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| gain_error | gain error from nominal at 200 kHz, worst of the 11 codes | 0.0786 (tt) | 0.0786 | 0.368 (ss_cold) | at most 0.5 | dB | extracted core | CI, 38e96e8 |
| bw_full | -3 dB bandwidth at 20 dB | 11.2 (ss_hot) | 14.0 | 17.4 (ff_cold) | at least 8 | MHz | extracted core | CI, 38e96e8 |
| peak_full | peaking above the 200 kHz gain at 20 dB | 0.277 (ss_cold) | 0.488 | 0.562 (ff_hot) | at most 1 | dB | extracted core | CI, 38e96e8 |
| bw_min | -3 dB bandwidth at 20 dB, one unit on | 4.69 (ss_hot) | 6.08 | 7.66 (ff_cold) | at least 0.4 | MHz | extracted core | CI, 38e96e8 |
| idd_full | supply current, bias input included, from a transient (tt only) |  | 1.13 |  | at most 2.2 | mA | extracted core | CI, 38e96e8 |
| offset | differential output offset at 20 dB, 30 fixed-seed mismatch samples at tt: mean - 3 sigma, mean, mean + 3 sigma | -1.56 | 0.04 | 1.63 | within +-15 at 3 sigma | mV | extracted core | CI, 38e96e8 |
| settle | from rx_en until the output offset stays within 10 mV, 20 mV input offset of either sign, pga_ctrl in d_cosim | 4.40 (ff_cold) | 4.97 | 5.74 (ss_hot) | at most 10 | us | extracted core | CI, 38e96e8 |
| hd3 | third harmonic at 0.8 Vpp differential output, 1 MHz, 20 dB | -70.8 (tt) | -70.8 | -56.1 (ss_cold) | at most -40 | dBc | extracted core | CI, 38e96e8 |
| noise (stretch) | input-referred noise at 1 MHz, 20 dB, from .noise | 25.5 (ff_cold) | 28.8 | 32.5 (ss_hot) | at most 15, not met | nV/rtHz | extracted core | CI, 38e96e8 |
| hpf_narrow (stretch) | narrow offset-loop cut-off at 20 dB | 4.59 (ss_hot) | 6.97 | 10.5 (ff_cold) | 4 to 20 | kHz | extracted core | CI, 38e96e8 |
| function_tt | gain error of a 1 MHz tone after rx_en and a gain change, pga_ctrl in d_cosim (tt only) |  | 0.556 |  | at most 1 | dB | extracted core | CI, 38e96e8 |
| function | the same at every corner | 0.162 (ff_cold) | 0.556 | 0.772 (ss_hot) | at most 1 | dB | extracted core | CI, 38e96e8 |
| stability | worst phase margin over every loop and setting | 46.9 (ff_cold) | 51.5 | 53.7 (ss_hot) | at least 45 | deg | extracted core | CI, 38e96e8 |
| startup | from en until supply current and output common mode settle | 0.652 (ff_cold) | 0.763 | 0.898 (ss_cold) | at most 2 | us | extracted core | CI, 38e96e8 |
| model_bw | model's -3 dB bandwidth at 20 dB against the transistors, absolute | 0.0573 (ff_hot) | 0.582 | 7.67 (ss_cold) | at most 10 | % | model against extracted core | CI, 38e96e8 |
| ctrl_bench | failed checks of the control logic's self-checking bench (pga_ctrl with the model) |  | 0 |  | 0 |  | RTL | CI, 38e96e8 |
| ctrl_checks | checks made by that bench |  | 1766 |  | at least 100 |  | RTL | CI, 38e96e8 |
| ctrl_reset | outputs unknown after reset, in Icarus |  | 0 |  | 0 |  | RTL | CI, 38e96e8 |
| flow_violations | routing and DRC violations through the kit's OpenROAD flow |  | 0 |  | 0 |  | routed pga_ctrl | CI, 38e96e8 |
| flow_setup | worst setup slack, slow and fast corners, 5% derate |  | 28.60 |  | at least 0 | ns | routed pga_ctrl | CI, 38e96e8 |
| flow_hold | worst hold slack, slow and fast corners, 5% derate |  | 0.243 |  | at least 0 | ns | routed pga_ctrl | CI, 38e96e8 |

For stability the minimum is the integrator's common-mode loop at ff_cold; the main loop's worst is
50.5 deg at ff_hot, the op-amp's common-mode feedback 54.7 deg (ff_cold, code 0, 15 units), and the OTA's
gain-boost loops read 61.4 deg at worst (ff_cold). model_bw at ss_cold (7.67%) is inside its limit but
well above the other corners (0.06 to 1.56%); it was 1.02% before the
OTA's and the op-amp's second cut, and was not investigated further.

### Rows of the design review (signoff/pga.toml)

| Row | Parameter | Min | Typ | Max | Limit | Unit | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| sense_ron | gain network sense switch, worst on-resistance over vcm +- 0.15 V | 1.34 (ff_cold) | 2.55 | 9.45 (ss_cold) | at most 10 | kOhm | schematic | CI, 38e96e8 |
| entry_ron | gain network entry switch, the same | 0.404 (ff_cold) | 0.751 | 2.51 (ss_cold) | at most 3 | kOhm | schematic | CI, 38e96e8 |
| wide_ron | offset loop's wide path, tap and glide switches in series over vcm +- 75 mV | 0.804 (ff_cold) | 1.16 | 3.17 (ss_cold) | at most 4.5 | kOhm | schematic | CI, 38e96e8 |
| ota_rout | boost OTA output resistance at P, per side | 2.25 (ss_hot) | 2.93 | 3.06 (ff_cold) | at least 2 | MOhm | schematic | CI, 38e96e8 |
| cm_sections | output common-mode error with each single section on, 20 dB | 2.42 (ff_cold) | 4.23 | 15.8 (ff_hot) | at most 25 | mV | extracted core | CI, 38e96e8 |
| offset_range | worst output offset with -50 to +50 mV input offset, 20 dB | 0.574 (ss_cold) | 0.739 | 1.11 (ss_hot) | at most 10 | mV | extracted core | CI, 38e96e8 |
| offset_in_pos | output offset with +20 mV input offset added to 30 mismatch samples at tt: mean - 3 sigma, mean, mean + 3 sigma | -1.29 | 0.32 | 1.92 | within +-15 at 3 sigma | mV | extracted core | CI, 38e96e8 |
| offset_in_neg | the same with -20 mV | -1.97 | -0.35 | 1.27 | within +-15 at 3 sigma | mV | extracted core | CI, 38e96e8 |
| hd3_code0 | HD3 at 0.8 Vpp, 1 MHz, code 0, full setting | -62.0 (ff_hot) | -59.5 | -48.7 (ss_cold) | at most -40 | dBc | extracted core | CI, 38e96e8 |
| hd3_codes | worst HD3 over the 11 codes, 0.8 Vpp, 1 MHz | -58.6 (ff_hot) | -55.3 | -46.8 (ss_cold) | at most -40 | dBc | extracted core | CI, 38e96e8 |
| hd3_code0_bw1 | HD3 at 0.8 Vpp, 1 MHz, code 0, bw = 1 | -62.0 (ff_hot) | -59.1 | -48.6 (ss_cold) | at most -40 | dBc | extracted core | CI, 38e96e8 |
| hd3_loop | the offset loop's share of HD3 at 20 dB | -102 (ss_hot) | -94.5 | -78.6 (ff_cold) | at most -60 | dBc | extracted core | CI, 38e96e8 |
| settle_tone | from rx_en until the period-averaged output offset stays within 10 mV, full-scale 1 MHz tone at 20 dB, +20 mV input offset, worst of four tone phases | 4.66 (ff_cold) | 5.21 | 5.97 (ss_hot) | at most 10 | us | extracted core | CI, 38e96e8 |
| gain_cross | gain error at 200 kHz, worst of the 11 codes, where transistors and passives move apart: ss with bcs at 1.08 V, 85 C, and ff with wcs at 1.32 V, -20 C | | 0.263 (ss with bcs; 0.202 ff with wcs) | | at most 0.5 | dB | extracted core | CI, 38e96e8 |
| hd3_units | worst HD3 at 0.8 Vpp, 1 MHz, 20 dB with pga_ctrl's words for bw = 1 to 4 | -53.9 (ff_cold) | -48.6 | -44.0 (ss_cold) | at most -40 | dBc | extracted core | CI, 38e96e8 |

### Other figures of the same runs

| Parameter | Figure | Netlist | Run |
|---|---|---|---|
| gain at 200 kHz, codes 0 to 10, tt | -0.07, 1.95, 3.96, 5.99, 8.01, 9.92, 11.93, 13.95, 15.96, 17.99, 20.01 dB | extracted core | CI, 38e96e8 (gain bench) |
| gain at 200 kHz, codes 0 to 10, ss transistors with bcs passives, 1.08 V, 85 C | -0.24, 1.77, 3.78, 5.80, 7.82, 9.74, 11.75, 13.76, 15.77, 17.78, 19.80 dB | extracted core | CI, 38e96e8 (gain_cross bench) |
| gain at 200 kHz, codes 0 to 10, ff transistors with wcs passives, 1.32 V, -20 C | 0.09, 2.11, 4.13, 6.16, 8.20, 10.09, 12.10, 14.12, 16.14, 18.17, 20.20 dB | extracted core | CI, 38e96e8 (gain_cross bench) |
| supply current in power-down, bias input included | 10.04 (tt), 10.00 (ss_cold) to 11.68 (ff_hot) uA | extracted core | CI, 38e96e8 (startup bench) |
| supply current, full setting, 20 dB, integrator held in reset | 0.973 (ss_cold), 1.152 (tt), 1.369 (ff_hot) mA | extracted core | CI, 38e96e8 (startup bench) |
| supply current, 20 dB, one unit, integrator held in reset, tt | 0.734 mA | extracted core | CI, 38e96e8 (startup bench) |
| noise at 1 MHz, 20 dB, tt, by block (input-referred) | OTA 27.7, offset loop 7.07, gain network 2.85, op-amp 2.08 nV/rtHz | extracted core | CI, 38e96e8 (noise bench) |
| pga_foa DRC and LVS | no violation; 204 devices and 23 ports match | layout | CI, 38e96e8 (signoff run signoff/pga_foa.toml) |
| pga_foa area | 45409 um2 | layout | CI, 38e96e8 |
| pga_foa open-loop unity-gain frequency, extracted, every section on | 17.3 (ss_hot), 21.9 (tt), 27.9 (ff_cold) MHz, row foa_gbw at least 15 | extracted | CI, 38e96e8 |

## Typical curves

Each curve below is from the stage at tt with pga_foa extracted from its layout and the other blocks from
their schematics. `make -j2 datasheet` runs each bench with `signoff sim signoff/pga.toml BENCH --corner
tt` into build/datasheet/ and then draws the pictures (scripts/plot_sweep.py, scripts/plot_datasheet.py,
scripts/layout_png.py); every picture names the bench and the commit that it was run on. The pictures
here are from `make -j2 datasheet` on commit 38e96e8, whose circuit and control tables are those of the
CI run named above. These are records of single runs at tt, not sign-off figures.

### Gain against frequency

![Gain against frequency of every code](gain_curves.png)

Every gain code at the full setting (sweep bench). At tt the gain error is at most 0.08 dB and the
bandwidth is 14.0 MHz at 20 dB with 0.49 dB of peaking; over the codes the bandwidth runs from 13.6 MHz
(code 3) to 16.8 MHz (code 5) and the peaking is at most 0.49 dB. No row of the specification covers
peaking below 20 dB. docs/sweep_tt.md lists the gain, bandwidth and peaking of every code from the same
run.

### Bandwidth and supply current against section count

![Bandwidth and supply current against units](sections.png)

Code 10 (20 dB) at 1, 2, 4, 8 and 15 units (sections bench, five stages on separate supplies, supply
current from the operating point with the 10 uA bias input counted). The bandwidth runs from 6.08 MHz
at one unit to 14.0 MHz at 15 units, and the supply current from 0.717 to 1.134 mA. One unit peaks
0.11 dB here at tt; at ff_hot it peaks 1.27 dB (the Cpn search, docs/cpn_table.md).

### HD3 against gain code

![HD3 against gain code](hd3_codes.png)

Third harmonic at 0.8 Vpp differential output and 1 MHz for every code at the full setting, offset loop
on (hd3_codes bench). The worst code at tt is code 5 (tap 0, no attenuator) at -55.3 dBc; the worst over
the corners is row hd3_codes in the table above.

### Input-referred noise

![Input-referred noise against frequency](noise.png)

Input-referred noise density from 1 kHz to 100 MHz at codes 10, 5 and 0, full setting (noise_sweep
bench, .noise with the 100 ohm source resistors noiseless). At 1 MHz it reads 28.8, 29.9 and
123 nV/rtHz, and the stretch limit of 15 nV/rtHz is not met.
Below the offset loop's corner the input-referred noise rises because the gain falls. The integrated
output noise from 1 kHz to 1.92 MHz is 420 uV rms at code 10, 141 uV at code 5 and 182 uV at code 0.

### Output offset over mismatch

![Output offset over 30 mismatch samples](offset.png)

Differential output offset at 20 dB with the narrow loop, for each of the 30 fixed-seed mismatch samples
at tt (offset bench, `--samples 30`): mean 0.04 mV, sigma 0.53 mV, mean +- 3 sigma -1.56 to 1.63 mV
against the limit of +-15 mV.

### Settling with the sequencer

![Offset settling after receive-enable](settle.png)

Four stages, each from a cold power-down, with pga_ctrl in d_cosim driving code 10's lines (the other
stages take the static words of their codes): code 10 with +20 mV, code 5 with -20 mV, code 2 with
-20 mV and code 0 with +20 mV of input offset (settle bench, wide_cnt = 160). dc_wide rises after the
70 reset clocks and falls 160 clocks later. Every case is within 10 mV 4.97 us after rx_en or sooner,
during the wide phase, and the hand-over leaves at most 0.27 mV.

### The drawn core

![pga_foa layout](pga_foa_layout.png)

pga_foa as drawn by layout/pga_foa.tcl (Magic), 45409 um2, DRC clean and LVS matched in the CI run of
38e96e8; the picture is drawn from build/layout/pga_foa.gds by scripts/layout_png.py.

## Note: receiver gain for WCDMA and this stage's share

"A low power flexible PGA for software defined radio systems" (Li Guofeng, Wu Nanjian), section 2, sets
the receiver's gain from the level that the ADC needs at sensitivity:

    Gmax = QN + Mqn + SNRmin - Smin

With an ADC full scale of 2 dBm and 50 dB of dynamic range, the quantisation noise QN is -48 dBm. A
margin Mqn of 10 dB keeps QN negligible against the receiver's thermal noise. The minimum signal-to-noise
ratio SNRmin is 10 dB and the WCDMA sensitivity Smin is -117 dBm (the same section, with the 3.84 MHz
channel in its Table 1). Then

    Gmax = -48 dBm + 10 dB + 10 dB - (-117 dBm) = 89 dB

and the same section leaves more than 60 dB of it to the baseband, the rest to the front end (about
29 dB). No other document on this machine gives WCDMA figures, so none of the standard's own figures is
used beyond these.

Gain. This stage gives 0 to 20 dB, one third of the baseband's 60 dB in decibels, so three such stages
make the baseband, as in the paper's three-stage PGA (section 2, Fig. 1). The gain error is at most
0.37 dB per stage over the corners (row gain_error, CI run of 38e96e8), and 0.26 dB where transistors and
passives move apart (row gain_cross).

Noise. The paper's budget puts the receiver's noise at the ADC at QN + Mqn = -38 dBm when the signal
sits at Smin + Gmax = -28 dBm. The paper gives powers, not an impedance; referred to 50 ohm, -38 dBm is
2.8 mV rms and the 2 dBm full scale is 0.80 Vpp. At 20 dB this stage's output noise over one zero-IF
branch (1 kHz to 1.92 MHz, half the 3.84 MHz channel) is 420 uV rms at tt (noise_sweep bench, the
datasheet run on 38e96e8), -54.5 dBm in 50 ohm, which is 16.5 dB under that budget when the stage is the last
of the chain. With 20 dB after it the stage would be 3.5 dB over the budget, and first of three, with
40 dB after it, 23.5 dB over. The input-referred density behind these figures is 28.8 nV/rtHz at 1 MHz
(32.5 at ss_hot, row noise, CI run of 38e96e8), twice the stretch limit of 15. Taken at the antenna, the budget is
-38 dBm - 89 dB = -127 dBm in the channel, below the thermal floor of a 3.84 MHz channel
(kTB = -174 dBm/Hz + 65.8 dB = -108.2 dBm), so SNRmin can only hold after the standard's despreading,
whose gain no document on this machine gives. The comparison above is therefore the paper's budget
taken literally, and it shows that this stage's noise fits the chain only as its last stage, or behind
a lower-noise first stage.

Offset. The output offset at 20 dB is within -1.56 to 1.63 mV at 3 sigma over 30 mismatch samples (row
offset, CI run of 38e96e8), and at most 1.11 mV with an input offset anywhere from -50 to +50 mV (row
offset_range). Against the ADC's full scale of 0.80 Vpp in 50 ohm (0.40 V peak) that is 0.41% of the peak,
or -48 dB, and it costs less than 0.05 dB of headroom. The next stage's own loop removes this stage's
output offset, since a stage at 20 dB corrects up to 50 mV at its input (row offset_range), so the
chain's offset at the ADC is that of its last stage.
