# Cc and Cpn table

Written by scripts/cpn_pick.py from the cpn_search bench (`make cpn`) on the stage as signoff/pga.toml simulates it (pga_foa extracted), at tt, ss_hot, ss_cold, ff_cold, ff_hot. The Miller code is the unit count plus 6, at most 15 (pga_ctrl_pkg::miller_for); the Cpn code of each tap and section group is the one with the widest bandwidth, worst over the corners and the group's end counts, whose peaking stays under the limit given. Taps and groups missing below were not in the run read, and keep the codes that rtl/pga_ctrl_pkg.sv gives them.

| tap | units | cpn | worst bandwidth (MHz) | at | worst peaking (dB) | at | peaking limit (dB) |
|---|---|---|---|---|---|---|---|
| 0 | 4-7 | 0 | 10.12 | ss_hot, 4 units | 0.46 | ff_cold, 7 units | 0.8 |
| 0 | 8-14 | 8 | 10.13 | ss_hot, 8 units | 0.77 | ff_hot, 14 units | 0.8 |
| 0 | 15 | 8 | 13.89 | ss_hot, 15 units | 0.79 | ff_hot, 15 units | 0.8 |
| 1 | 8-14 | 5 | 10.09 | ss_hot, 8 units | 0.80 | ff_hot, 14 units | 0.8 |
| 1 | 15 | 6 | 13.25 | ss_hot, 15 units | 0.77 | ff_hot, 15 units | 0.8 |
| 2 | 3 | 0 | 8.11 | ss_hot, 3 units | 0.50 | ff_cold, 3 units | 0.8 |
| 2 | 4-7 | 0 | 9.04 | ss_hot, 4 units | 0.80 | ff_cold, 7 units | 0.8 (not met) |
| 2 | 8-14 | 5 | 9.27 | ss_hot, 8 units | 0.77 | ff_hot, 14 units | 0.8 |
| 2 | 15 | 5 | 12.54 | ss_hot, 15 units | 0.77 | ff_hot, 15 units | 0.8 |
| 3 | 2-3 | 0 | 6.04 | ss_hot, 2 units | 0.66 | ff_cold, 3 units | 0.8 |
| 3 | 4-7 | 14 | 5.23 | ss_hot, 4 units | 0.83 | ff_hot, 4 units | 0.8 (not met) |
| 3 | 8-14 | 4 | 8.91 | ss_hot, 8 units | 0.76 | ff_hot, 14 units | 0.8 |
| 3 | 15 | 4 | 11.93 | ss_hot, 15 units | 0.75 | ff_hot, 15 units | 0.8 |
| 4 | 2-3 | 0 | 5.71 | ss_hot, 2 units | 0.82 | ff_cold, 3 units | 0.8 (not met) |
| 4 | 4-7 | 12 | 4.98 | ss_hot, 4 units | 0.80 | ff_hot, 4 units | 0.8 |
| 4 | 8-14 | 3 | 8.60 | ss_hot, 8 units | 0.79 | ff_hot, 8 units | 0.8 |
| 4 | 15 | 3 | 11.51 | ss_hot, 15 units | 0.76 | ff_hot, 15 units | 0.8 |
| 5 | 1 | 0 | 3.50 | ss_hot, 1 units | 0.58 | ff_hot, 1 units | 0.8 |
| 5 | 2-3 | 0 | 5.37 | ss_hot, 2 units | 0.98 | ff_cold, 3 units | 0.8 (not met) |
| 5 | 4-7 | 9 | 4.86 | ss_hot, 4 units | 0.77 | ff_hot, 4 units | 0.8 |
| 5 | 8-14 | 3 | 7.83 | ss_hot, 8 units | 0.78 | ff_hot, 8 units | 0.8 |
| 5 | 15 | 3 | 10.31 | ss_hot, 15 units | 0.58 | ff_hot, 15 units | 0.6 |
