# Cc and Cpn table

The Cpn code of each tap and section group is the one with the widest bandwidth, worst over the five
corners and the group's end counts, whose peaking stays under the limit given, or else the one with the
least peaking. scripts/cpn_pick.py chooses it from the cpn_search bench (`make cpn`) on the stage as
signoff/pga.toml simulates it (pga_foa extracted), and rtl/pga_ctrl_pkg.sv (tuning_for) takes it.

Tap 5 comes from its part of the search on the present core (`signoff sim signoff/pga.toml cpn_search -j 5
--at first_run=28` on commit d66b467 with the deck's Miller rule of commit c895ce0, which is pga_ctrl_pkg::miller_for's: 3 for one unit, else the unit count plus 6, at most 15). One unit at tap 5 peaks 1.27 dB at ff_hot with Cpn 0, and every
larger Cpn code peaks more there; no row of the specification covers it (bw_min holds).

Taps 0 to 4 come from the whole search on commit 4e2b68a, on the earlier core (first stage undegenerated,
no shared output sink, Miller code units + 6 at every count). They were not searched again on the present
core; the sweep bench at tt on it (commit c073190, before tap 5's new codes) reads at most 0.49 dB of peaking over the codes at the full setting.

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
| 5 | 1 | 0 | 4.74 | ss_hot, 1 units | 1.27 | ff_hot, 1 units | 0.8 (not met) |
| 5 | 2-3 | 0 | 4.78 | ss_hot, 2 units | 0.53 | ff_hot, 3 units | 0.8 |
| 5 | 4-7 | 0 | 6.86 | ss_hot, 4 units | 0.68 | ff_hot, 7 units | 0.8 |
| 5 | 8-14 | 0 | 8.96 | ss_hot, 8 units | 0.67 | ff_hot, 14 units | 0.8 |
| 5 | 15 | 1 | 11.20 | ss_hot, 15 units | 0.52 | ff_hot, 15 units | 0.6 |
