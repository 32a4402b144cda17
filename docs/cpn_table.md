# Cc and Cpn table

Written by scripts/cpn_pick.py from the cpn_search bench (`make cpn`) on the stage as signoff/pga.toml simulates it (pga_foa extracted), at tt, ss_hot, ss_cold, ff_cold, ff_hot. The Miller code is the unit count plus 6, at most 15 (pga_ctrl_pkg::miller_for); the Cpn code of each tap and section group is the one with the widest bandwidth, worst over the corners and the group's end counts, whose peaking stays under the limit given. Taps and groups missing below were not in the run read, and keep the codes that rtl/pga_ctrl_pkg.sv gives them.

| tap | units | cpn | worst bandwidth (MHz) | at | worst peaking (dB) | at | peaking limit (dB) |
|---|---|---|---|---|---|---|---|
| 5 | 8-14 | 3 | 8.08 | ss_hot, 8 units | 0.78 | ff_hot, 8 units | 0.8 |
| 5 | 15 | 4 | 9.91 | ss_hot, 15 units | 0.46 | ff_hot, 15 units | 0.6 |
