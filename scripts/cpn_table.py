"""Sweeps the Cc and Cpn codes at each gain code and section group, and picks the widest flat response.

cpn_table.py [--corner tt] [--jobs 4]: writes docs/cpn_table.md and prints the case table for
rtl/pga_ctrl_pkg.sv. Each deck holds 16 stages, one for each Cpn code; a deck whose text and
cells are unchanged since its last run is not run again.
"""

import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import ngspice_run  # noqa: E402
from measure import MeasureError, bandwidth, read_columns  # noqa: E402

ROOT = ngspice_run.ROOT
MIN_SECTIONS = [10, 8, 7, 5, 4, 4, 3, 3, 2, 2, 1]
GROUPS = [(1, 1), (2, 3), (4, 7), (8, 14), (15, 15)]
PEAK_MAX_DB = 0.5
BITS = ["g10", "g9", "g8", "g7", "g6", "g5", "g4", "g3", "g2", "g1", "g0",
        "sec3", "sec2", "sec1", "sec0", "cc3", "cc2", "cc1", "cc0", "cpn3", "cpn2", "cpn1", "cpn0"]


def cc_first(sections):
    """The Miller code that keeps the FOA near 25 MHz."""
    return sections - 1 if sections >= 3 else 1


def cc_more(sections):
    """Other Miller codes, tried where the first leaves every Cpn code peaking."""
    first = cc_first(sections)
    more = {min(first + 4, 15), min(2 * first + 4, 15), 15}
    if sections == 1:
        more.add(0)
    return sorted(more - {first})


def deck(code, sections, cc, path):
    lines = [f"cpn sweep: code {code}, {sections} units, cc {cc}",
             f".include {ROOT}/stage/pga_stage.spice",
             f".include {ROOT}/benches/pga_fixture.spice",
             "vdd vdd 0 {vdd}", "vcm cm 0 {vdd/2}",
             "vsp sp cm dc 0 ac 0.5", "vsn sn cm dc 0 ac -0.5",
             "ren en vdd 1k", "rrst dc_rst 0 1k", "rwide dc_wide 0 1k"]
    for cpn in range(16):
        word = (1 << (12 + code)) | (sections << 8) | (cc << 4) | cpn
        nodes = [f"{bit}_{cpn}" for bit in BITS]
        for i, node in enumerate(nodes):
            level = "vdd" if word >> (22 - i) & 1 else "0"
            lines.append(f"r{node} {node} {level} 1k")
        lines.append(f"xdut{cpn} sp sn outp{cpn} outn{cpn} en dc_rst dc_wide " + " ".join(nodes) + " vdd 0 pga_tb")
    lines += [".control", "set num_threads=1", "op", "ac dec 20 100k 200meg",
              "wrdata sweep.txt " + " ".join(f"mag(v(outp{c})-v(outn{c}))" for c in range(16)),
              ".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def stamp(path):
    cells = [os.path.join(ROOT, "cells", cell + ".spice") for cell in ngspice_run.CELLS]
    cells.append(os.path.join(ROOT, "stage", "pga_stage.spice"))
    return max(os.path.getmtime(cell) for cell in cells) < os.path.getmtime(path)


def sweep(task):
    code, sections, cc, corner = task
    out = os.path.join(ROOT, "build", "design", f"cpn.{corner}.g{code}.n{sections}.cc{cc}")
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, "deck.sp")
    old = open(path).read() if os.path.isfile(path) else None
    deck(code, sections, cc, path + ".new")
    new = open(path + ".new").read()
    result = os.path.join(out, "sweep.txt")
    if old != new or not os.path.isfile(result) or not stamp(result):
        os.replace(path + ".new", path)
        ngspice_run.run(path, corner, out)
    else:
        os.remove(path + ".new")
    table = read_columns(os.path.join(out, "sweep.txt"), 32)
    results = []
    for cpn in range(16):
        try:
            bw, peak = bandwidth(table[:, 0], table[:, 2 * cpn + 1])
        except MeasureError:
            bw, peak = math.nan, math.nan
        results.append((bw, peak))
    return code, sections, cc, results


def group_of(sections):
    return next(i for i, (low, high) in enumerate(GROUPS) if low <= sections <= high)


def systemverilog(table_path):
    """The case table of rtl/pga_ctrl_pkg.sv, from the table that a sweep wrote."""
    rows = []
    with open(table_path) as handle:
        for line in handle:
            fields = [field.strip() for field in line.strip().strip("|").split("|")]
            if len(fields) == 6 and fields[0].isdigit():
                rows.append(tuple(int(field) for field in fields[:4]))
    if not rows:
        raise SystemExit(f"{table_path}: no table rows")
    text = [f"    // {{cc, cpn}}: from {os.path.relpath(table_path, ROOT)}", "    case ({code, group})"]
    for code, units, cc, cpn in rows:
        text.append(f"      {{4'd{code}, 3'd{group_of(units)}}}: tune = {{4'd{cc}, 4'd{cpn}}};")
    text += ["      default: tune = 8'd0;", "    endcase"]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--sv", action="store_true", help="print the case table from docs/cpn_table.md")
    args = parser.parse_args()
    if args.sv:
        print(systemverilog(os.path.join(ROOT, "docs", "cpn_table.md")))
        return
    groups = []
    for code in range(11):
        for low, high in GROUPS:
            sections = max(low, MIN_SECTIONS[code])
            if sections <= high:
                groups.append((code, sections))
    with ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(sweep, [(code, n, cc_first(n), args.corner) for code, n in groups]))
        peaking = [(code, n) for code, n, _, sweep_result in results
                   if not any(peak <= PEAK_MAX_DB and not math.isnan(bw) for bw, peak in sweep_result)]
        results += list(pool.map(sweep, [(code, n, cc, args.corner) for code, n in peaking for cc in cc_more(n)]))
    points = {}
    for code, sections, cc, sweep_result in results:
        for cpn, (bw, peak) in enumerate(sweep_result):
            if not math.isnan(bw):
                points.setdefault((code, sections), []).append((bw, peak, cc, cpn))
    choice = {}
    lines = [f"Cc and Cpn codes against gain code and section count, schematic, {args.corner}; written by "
             "scripts/cpn_table.py. The pick is the widest -3 dB bandwidth with at most "
             f"{PEAK_MAX_DB} dB of peaking, or else the least peaking.", "",
             "| code | units | cc | cpn | bandwidth (MHz) | peaking (dB) |", "|---|---|---|---|---|---|"]
    for (code, sections), candidates in sorted(points.items()):
        flat = [point for point in candidates if point[1] <= PEAK_MAX_DB]
        if flat:
            bw, peak, cc, cpn = max(flat)
        else:
            bw, peak, cc, cpn = min(candidates, key=lambda point: (point[1], -point[0]))
        choice[(code, sections)] = (cc, cpn)
        lines.append(f"| {code} | {sections} | {cc} | {cpn} | {bw / 1e6:.2f} | {peak:.2f} |")
    with open(os.path.join(ROOT, "docs", "cpn_table.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    for (code, sections), (cc, cpn) in sorted(choice.items()):
        print(f"code {code} units {sections}: cc {cc} cpn {cpn}")


if __name__ == "__main__":
    main()
