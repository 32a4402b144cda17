The stage at tt with pga_foa extracted from its layout (other blocks schematic), full setting, from `signoff sim signoff/pga.toml sweep --corner tt` on commit 38e96e8; written by scripts/plot_sweep.py (`make sim` or `make datasheet`).

| code | nominal (dB) | gain at 200 kHz (dB) | -3 dB bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|
| 0 | 0 | -0.07 | 16.00 | 0.34 |
| 1 | 2 | 1.95 | 14.99 | 0.36 |
| 2 | 4 | 3.96 | 14.26 | 0.36 |
| 3 | 6 | 5.99 | 13.62 | 0.37 |
| 4 | 8 | 8.01 | 13.95 | 0.47 |
| 5 | 10 | 9.92 | 16.82 | 0.38 |
| 6 | 12 | 11.93 | 16.11 | 0.36 |
| 7 | 14 | 13.95 | 15.08 | 0.37 |
| 8 | 16 | 15.96 | 14.33 | 0.38 |
| 9 | 18 | 17.99 | 13.69 | 0.38 |
| 10 | 20 | 20.01 | 14.02 | 0.49 |
