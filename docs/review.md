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
| DR9: a second-order model misses the bandwidth | model_bw | not run yet: the model is not built |
| DR10: CI time | offset from the operating point; the CI time in the README | CI on a clean clone took 1005 s on 8 cores, the spec check 988 s of it |
