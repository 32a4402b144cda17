The stage at tt with pga_foa extracted from its layout (other blocks schematic), full setting, from `signoff sim signoff/pga.toml sweep --corner tt` on commit f226f62; written by scripts/plot_sweep.py (`make sim` or `make datasheet`).

| code | nominal (dB) | gain at 200 kHz (dB) | -3 dB bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|
| 0 | 0 | -0.06 | 20.00 | 0.73 |
| 1 | 2 | 1.96 | 18.91 | 0.80 |
| 2 | 4 | 3.98 | 18.42 | 0.91 |
| 3 | 6 | 6.01 | 18.16 | 1.06 |
| 4 | 8 | 8.05 | 12.13 | 0.25 |
| 5 | 10 | 9.93 | 21.08 | 0.74 |
| 6 | 12 | 11.95 | 20.17 | 0.77 |
| 7 | 14 | 13.96 | 19.06 | 0.83 |
| 8 | 16 | 15.99 | 18.55 | 0.94 |
| 9 | 18 | 18.01 | 18.28 | 1.09 |
| 10 | 20 | 20.05 | 12.18 | 0.27 |
