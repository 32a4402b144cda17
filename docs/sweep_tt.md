The stage at tt with pga_foa extracted from its layout (other blocks schematic), full setting, from `signoff sim signoff/pga.toml sweep --corner tt` on commit 93a29c8; written by scripts/plot_sweep.py (`make sim` or `make datasheet`).

| code | nominal (dB) | gain at 200 kHz (dB) | -3 dB bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|
| 0 | 0 | -0.06 | 16.01 | 0.33 |
| 1 | 2 | 1.96 | 14.99 | 0.34 |
| 2 | 4 | 3.98 | 14.25 | 0.34 |
| 3 | 6 | 6.01 | 13.62 | 0.34 |
| 4 | 8 | 8.05 | 13.94 | 0.44 |
| 5 | 10 | 9.93 | 16.83 | 0.37 |
| 6 | 12 | 11.95 | 16.11 | 0.35 |
| 7 | 14 | 13.96 | 15.09 | 0.36 |
| 8 | 16 | 15.99 | 14.33 | 0.36 |
| 9 | 18 | 18.01 | 13.69 | 0.36 |
| 10 | 20 | 20.05 | 14.01 | 0.46 |
