# Model records

Runs of the real-number model rtl/pga_model.sv (make model_codes, model_burst, model_recover), with the
parameters the model bench (benches/model.py) took from block runs at corner tt. Every figure
here comes from the model, not from the transistors.

### Gain and phase over every code and section (model)

Figures from rtl/pga_model.sv, not from the transistors: run model_tt_489ace3. Each gain code with every
section count pga_ctrl gives it for bw 1 to 15 (its Miller and Cpn codes), narrow offset loop on.

| Code | Units | Gain at 200 kHz (dB) | Phase at 1 MHz (deg) | -3 dB (MHz) | Peaking (dB) |
|---|---|---|---|---|---|
| 0 | 8 to 15 | -0.12 to -0.12 | -6.0 to -4.6 | 15.61 to 20.21 | 0.68 |
| 1 | 3 to 15 | 1.87 to 1.88 | -8.2 to -4.7 | 12.22 to 19.44 | 1.32 |
| 2 | 2 to 15 | 3.87 to 3.87 | -9.9 to -4.8 | 10.33 to 18.82 | 1.83 |
| 3 | 2 to 15 | 5.86 to 5.87 | -9.6 to -4.8 | 10.54 to 18.35 | 2.07 |
| 4 | 1 to 15 | 7.86 to 7.86 | -14.6 to -7.0 | 7.17 to 12.85 | 2.69 |
| 5 | 4 to 15 | 9.88 to 9.88 | -5.9 to -4.3 | 15.89 to 22.98 | 1.34 |
| 6 | 8 to 15 | 11.88 to 11.88 | -6.0 to -4.6 | 15.61 to 20.21 | 0.68 |
| 7 | 3 to 15 | 13.87 to 13.88 | -8.2 to -4.7 | 12.22 to 19.44 | 1.32 |
| 8 | 2 to 15 | 15.87 to 15.87 | -9.9 to -4.8 | 10.33 to 18.82 | 1.83 |
| 9 | 2 to 15 | 17.86 to 17.87 | -9.6 to -4.8 | 10.54 to 18.35 | 2.07 |
| 10 | 1 to 15 | 19.86 to 19.86 | -14.6 to -7.0 | 7.17 to 12.85 | 2.69 |

### The offset loop after a long burst (model)

Figures from rtl/pga_model.sv, not from the transistors: run model_tt_c45fb11. A 1 MHz tone of 0.04 V
differential peak in (0.395 V out) for 100 us, then silence for 100 us; 20 dB, full setting. The
tone starts and stops at a zero crossing, so the loop's integrator takes a step of the tone's
integral at each end; the output's offset is its mean over each tone period.

| Loop | Largest offset in the burst (mV) | Largest offset after it (mV) | Last above 1 mV after it (us) |
|---|---|---|---|
| narrow | 3.261 | 3.249 | 22.00 |
| wide | 45.956 | 45.956 | 3.00 |

### Recovery from clipping (model)

Figures from rtl/pga_model.sv, not from the transistors: run model_tt_c45fb11. A 1 MHz tone of 0.4 V
differential peak in for 20 us, the output clipped at 1.185 V (the swing from the bench), then the same tone at
a hundredth of it; 20 dB, full setting, narrow loop. Recovered: the small tone's peak within 1% of its
final one for every period from then on.

| Overdrive (V in) | Clipped at (V) | Small tone's final peak (mV) | Recovered after (us) | Largest offset after (mV) |
|---|---|---|---|---|
| 0.4 | 1.185 | 39.797 | 25.000 | 9.757 |
