# Model records

Runs of the real-number model rtl/pga_model.sv (make model_codes, model_burst, model_recover), with the
parameters the model bench (benches/model.py) took from block runs at corner tt. Every figure
here comes from the model, not from the transistors.

### Gain and phase over every code and section (model)

Figures from rtl/pga_model.sv, not from the transistors: run model_tt_93a29c8. Each gain code with every
section count pga_ctrl gives it for bw 1 to 15 (its Miller and Cpn codes), narrow offset loop on.

| Code | Units | Gain at 200 kHz (dB) | Phase at 1 MHz (deg) | -3 dB (MHz) | Peaking (dB) |
|---|---|---|---|---|---|
| 0 | 8 to 15 | -0.10 to -0.10 | -7.3 to -5.3 | 12.14 to 16.57 | 0.38 |
| 1 | 3 to 15 | 1.90 to 1.90 | -11.0 to -5.6 | 8.23 to 15.53 | 0.42 |
| 2 | 2 to 15 | 3.90 to 3.90 | -15.1 to -5.9 | 5.94 to 14.69 | 0.48 |
| 3 | 2 to 15 | 5.89 to 5.90 | -15.6 to -6.3 | 5.84 to 13.70 | 0.53 |
| 4 | 1 to 15 | 7.88 to 7.89 | -16.1 to -5.7 | 5.65 to 14.86 | 0.68 |
| 5 | 4 to 15 | 9.90 to 9.91 | -8.7 to -5.1 | 10.28 to 17.39 | 0.35 |
| 6 | 8 to 15 | 11.90 to 11.91 | -7.3 to -5.3 | 12.14 to 16.57 | 0.38 |
| 7 | 3 to 15 | 13.90 to 13.90 | -11.0 to -5.6 | 8.23 to 15.53 | 0.42 |
| 8 | 2 to 15 | 15.90 to 15.90 | -15.1 to -5.9 | 5.94 to 14.69 | 0.48 |
| 9 | 2 to 15 | 17.89 to 17.90 | -15.6 to -6.3 | 5.84 to 13.70 | 0.53 |
| 10 | 1 to 15 | 19.88 to 19.89 | -16.1 to -5.7 | 5.65 to 14.86 | 0.68 |

### The offset loop after a long burst (model)

Figures from rtl/pga_model.sv, not from the transistors: run model_tt_93a29c8. A 1 MHz tone of 0.04 V
differential peak in (0.396 V out) for 100 us, then silence for 100 us; 20 dB, full setting. The
tone starts and stops at a zero crossing, so the loop's integrator takes a step of the tone's
integral at each end; the output's offset is its mean over each tone period.

| Loop | Largest offset in the burst (mV) | Largest offset after it (mV) | Last above 1 mV after it (us) |
|---|---|---|---|
| narrow | 3.270 | 3.258 | 22.00 |
| wide | 46.135 | 46.135 | 3.00 |

### Recovery from clipping (model)

Figures from rtl/pga_model.sv, not from the transistors: run model_tt_93a29c8. A 1 MHz tone of 0.4 V
differential peak in for 20 us, the output clipped at 1.185 V (the swing from the bench), then the same tone at
a hundredth of it; 20 dB, full setting, narrow loop. Recovered: the small tone's peak within 1% of its
final one for every period from then on.

| Overdrive (V in) | Clipped at (V) | Small tone's final peak (mV) | Recovered after (us) | Largest offset after (mV) |
|---|---|---|---|---|
| 0.4 | 1.185 | 39.916 | 25.000 | 10.208 |
