"""Sweeps the Cpn code at each gain code and section group, and picks the widest flat response.

cpn_table.py [--corner tt] [--jobs 4]: writes docs/cpn_table.md and prints the case table for
rtl/pga_ctrl_pkg.sv. Each deck holds 16 stages, one for each Cpn code.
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


def cc_for(sections):
    return sections - 1 if sections >= 3 else 1


def deck(code, sections, path):
    lines = [f"cpn sweep: code {code}, {sections} units",
             f".include {ROOT}/stage/pga_stage.spice",
             f".include {ROOT}/benches/pga_fixture.spice",
             "vdd vdd 0 {vdd}", "vcm cm 0 {vdd/2}",
             "vsp sp cm dc 0 ac 0.5", "vsn sn cm dc 0 ac -0.5",
             "ren en vdd 1k", "rrst dc_rst 0 1k", "rwide dc_wide 0 1k"]
    for cpn in range(16):
        word = (1 << (12 + code)) | (sections << 8) | (cc_for(sections) << 4) | cpn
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


def sweep(task):
    code, sections, corner = task
    out = os.path.join(ROOT, "build", "design", f"cpn.{corner}.g{code}.n{sections}")
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, "deck.sp")
    deck(code, sections, path)
    ngspice_run.run(path, corner, out)
    table = read_columns(os.path.join(out, "sweep.txt"), 32)
    results = []
    for cpn in range(16):
        try:
            bw, peak = bandwidth(table[:, 0], table[:, 2 * cpn + 1])
        except MeasureError:
            bw, peak = math.nan, math.nan
        results.append((bw, peak))
    return code, sections, results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    tasks = []
    for code in range(11):
        for low, high in GROUPS:
            sections = max(low, MIN_SECTIONS[code])
            if sections <= high:
                tasks.append((code, sections, args.corner))
    with ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(sweep, tasks))
    choice = {}
    lines = [f"Cpn code against gain code and section count, schematic, {args.corner}; written by "
             "scripts/cpn_table.py. The pick is the widest -3 dB bandwidth with at most "
             f"{PEAK_MAX_DB} dB of peaking.", "",
             "| code | units | cpn | bandwidth (MHz) | peaking (dB) |", "|---|---|---|---|---|"]
    for code, sections, sweep_result in results:
        flat = [(bw, cpn) for cpn, (bw, peak) in enumerate(sweep_result) if peak <= PEAK_MAX_DB]
        bw, cpn = max(flat) if flat else (math.nan, 0)
        choice[(code, sections)] = cpn
        lines.append(f"| {code} | {sections} | {cpn} | {bw / 1e6:.2f} | {sweep_result[cpn][1]:.2f} |")
    with open(os.path.join(ROOT, "docs", "cpn_table.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    for (code, sections), cpn in sorted(choice.items()):
        print(f"code {code} units {sections}: cpn {cpn}")


if __name__ == "__main__":
    main()
