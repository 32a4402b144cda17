"""Chooses the Cpn code of each tap and section group from the cpn_search bench at every corner.

cpn_pick.py FOLDER: FOLDER is the --out folder of `signoff sim signoff/pga.toml cpn_search`, run at the
corners of signoff/pga.limits.toml, whole or from a later run (`--at first_run=N`, whose folders end in
_first_run_N). Writes docs/cpn_table.md for the taps and groups searched, and prints their lines for the
case in rtl/pga_ctrl_pkg.sv (tuning_for), which is edited from them.
"""

import glob

import os
import re
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
GROUPS = [(1, 1), (2, 3), (4, 7), (8, 14), (15, 15)]
# the most peaking allowed at any corner: 0.6 dB for 20 dB at the full setting, 0.8 dB elsewhere,
# which leaves room for the extracted core under the limit of 1 dB
PEAK_FULL_DB = 0.6
PEAK_DB = 0.8
FIGURE = re.compile(r"^(bw|peak)_t(\d+)_n(\d+)_c(\d+)_(mhz|db) = (\S+)$")


def corners():
    with open(os.path.join(ROOT, "signoff", "pga.limits.toml"), "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def read(folder, corner):
    path = os.path.join(folder, "spec", "cpn_search", corner, "post.log")
    if not os.path.isfile(path):
        partial = sorted(glob.glob(os.path.join(folder, "spec", "cpn_search", corner + "_first_run_*", "post.log")))
        if len(partial) != 1:
            raise SystemExit(f"{path}: missing; run the search at {corner} too")
        path = partial[0]
    points = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                kind, tap, units, cpn, _, value = match.groups()
                points.setdefault((int(tap), int(units), int(cpn)), {})[kind] = float(value)
    if not points:
        raise SystemExit(f"{path}: no figures")
    return points


def group_of(units):
    return next(i for i, (low, high) in enumerate(GROUPS) if low <= units <= high)


def pick(results):
    """For each (tap, group): the Cpn code with the widest worst-case bandwidth whose peaking holds at
    every corner and at both ends of the group; else the least peaking."""
    runs = sorted({(tap, units) for points in results.values() for tap, units, _ in points})
    table = {}
    for tap, units in runs:
        table.setdefault((tap, group_of(units)), set()).add(units)
    choice = {}
    for (tap, group), members in sorted(table.items()):
        limit = PEAK_FULL_DB if (tap, group) == (5, 4) else PEAK_DB
        candidates = []
        for cpn in range(16):
            worst_bw, worst_peak = None, None
            for corner, points in results.items():
                for units in members:
                    point = points.get((tap, units, cpn))
                    if point is None or "bw" not in point or "peak" not in point:
                        worst_bw = (0.0, corner, units)
                        worst_peak = (99.0, corner, units)
                        break
                    if worst_bw is None or point["bw"] < worst_bw[0]:
                        worst_bw = (point["bw"], corner, units)
                    if worst_peak is None or point["peak"] > worst_peak[0]:
                        worst_peak = (point["peak"], corner, units)
            candidates.append((cpn, worst_bw, worst_peak))
        flat = [c for c in candidates if c[2][0] <= limit]
        if flat:
            best = max(flat, key=lambda c: c[1][0])
        else:
            best = min(candidates, key=lambda c: (c[2][0], -c[1][0]))
        choice[(tap, group)] = (best, limit, bool(flat), sorted(members))
    return choice


def write(choice, corner_names):
    lines = ["# Cc and Cpn table", "",
             "Written by scripts/cpn_pick.py from the cpn_search bench (`make cpn`) on the stage as "
             "signoff/pga.toml simulates it (pga_foa extracted), at " + ", ".join(corner_names) + ". The Miller code is pga_ctrl_pkg::miller_for's "
             "(3 for one unit, else the unit count plus 6, at most 15); the Cpn code of each tap and section group is the one with the widest bandwidth, "
             "worst over the corners and the group's end counts, whose peaking stays under the limit given. Taps and groups missing below were not in the run "
             "read, and keep the codes that rtl/pga_ctrl_pkg.sv gives them.", "",
             "| tap | units | cpn | worst bandwidth (MHz) | at | worst peaking (dB) | at | peaking limit (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    cases = []
    for (tap, group), (best, limit, met, members) in sorted(choice.items()):
        cpn, bw, peak = best
        low, high = GROUPS[group]
        span = f"{max(low, members[0])}-{high}" if high != max(low, members[0]) else str(high)
        lines.append(f"| {tap} | {span} | {cpn} | {bw[0]:.2f} | {bw[1]}, {bw[2]} units | {peak[0]:.2f} | "
                     f"{peak[1]}, {peak[2]} units | {limit}{'' if met else ' (not met)'} |")
        cases.append(f"{{3'd{tap}, 3'd{group}}}: cpn {cpn}")
    with open(os.path.join(ROOT, "docs", "cpn_table.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    print("\n".join(cases))


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: cpn_pick.py FOLDER")
    names = corners()
    results = {corner: read(argv[1], corner) for corner in names}
    write(pick(results), names)


if __name__ == "__main__":
    main(sys.argv)
