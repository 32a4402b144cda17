"""Gain error at the crossings of transistors against passives: a command bench around benches/gain.sp.

The project's corners pair slow transistors with high resistors and fast ones with low resistors. This
bench runs the gain deck (every code, full setting, 200 kHz) where they move apart:

    ss_bcs_hot    ss transistors, bcs resistors and capacitors, 1.08 V, 85 C
    ff_wcs_cold   ff transistors, wcs resistors and capacitors, 1.32 V, -20 C

Each crossing's header is signoff's ($SIGNOFF_HEADER) with its corner lines replaced: the MOS, resistor,
capacitor, bipolar and diode libraries, .temp and .param vdd. Each of those lines must be there exactly
once, or the bench fails. Prints each code's gain, err_db_NAME (worst |error| over the codes),
err_signed_db_NAME, worst_code_NAME, and err_db, the worst of both crossings.
"""

import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "post"))
sys.path.insert(0, HERE)
from measure import MeasureError, converged_directly, emit, read_columns  # noqa: E402
from model import inline  # noqa: E402
from stab import spiceinit  # noqa: E402

CODES = 11
STEP_DB = 2.0


class Crossing:
    def __init__(self, name, process, passives, vdd, temp):
        self.name, self.process, self.passives, self.vdd, self.temp = name, process, passives, vdd, temp
        # bipolars are transistors: they follow the MOS process as the project's corners pair them
        self.bipolar = {"ss": "wcs", "ff": "bcs"}[process]


CROSSINGS = [Crossing("ss_bcs_hot", "ss", "bcs", 1.08, 85), Crossing("ff_wcs_cold", "ff", "wcs", 1.32, -20)]

# corner library of the kit -> (section prefix, which of the crossing's settings it takes)
LIBRARIES = {"cornerMOSlv.lib": ("mos", "process"), "cornerMOShv.lib": ("mos", "process"),
             "cornerDIO.lib": ("dio", "process"), "cornerRES.lib": ("res", "passives"),
             "cornerCAP.lib": ("cap", "passives"), "cornerHBT.lib": ("hbt", "bipolar")}


def crossing_header(header, crossing):
    """signoff's header with the corner lines replaced by the crossing's; each must be there once."""
    found = {key: 0 for key in list(LIBRARIES) + [".temp", "vdd"]}
    out = []
    for line in header.splitlines():
        tokens = line.split()
        key = tokens[0].lower() if tokens else ""
        if key == ".lib" and len(tokens) == 3 and os.path.basename(tokens[1]) in LIBRARIES:
            library = os.path.basename(tokens[1])
            prefix, which = LIBRARIES[library]
            if not tokens[2].lower().startswith(prefix + "_"):
                raise MeasureError(f"header: {library} with section {tokens[2]}")
            line = f".lib {tokens[1]} {prefix}_{getattr(crossing, which)}"
            found[library] += 1
        elif key == ".temp":
            if len(tokens) != 2:
                raise MeasureError(f"header: unreadable line {line!r}")
            line = f".temp {crossing.temp:g}"
            found[".temp"] += 1
        elif key == ".param" and re.fullmatch(r"\.param\s+vdd\s*=\s*\S+", line.strip(), re.I):
            line = f".param vdd={crossing.vdd:g}"
            found["vdd"] += 1
        elif key == ".param" and re.search(r"\bvdd\s*=", line, re.I):
            raise MeasureError(f"header: vdd set in an unexpected line {line!r}")
        out.append(line)
    for key, count in found.items():
        if count != 1:
            raise MeasureError(f"header: {count} lines of {key}, expected one")
    return f"* crossing {crossing.name}\n" + "\n".join(out)


def gain_figures(path):
    """Gain of each code (dB) from the gain deck's wrdata file, and the worst error against 2k dB."""
    table = read_columns(path, 2 * CODES, min_rows=1)
    if table.shape[0] != 1:
        raise MeasureError(f"{path}: {table.shape[0]} rows, expected the one frequency")
    gains = {}
    for code in range(CODES):
        mag = table[0, 2 * code + 1]
        if not mag > 0:
            raise MeasureError(f"{path}: code {code} has gain {mag:g}")
        gains[code] = 20 * math.log10(mag)
    errors = {code: gains[code] - STEP_DB * code for code in gains}
    worst = max(errors, key=lambda code: abs(errors[code]))
    return gains, errors[worst], worst


def worst_crossing(results):
    """(name, signed error) of the crossing whose worst |error| is largest."""
    if not results:
        raise MeasureError("no crossing ran")
    name = max(results, key=lambda n: abs(results[n]))
    return name, results[name]


def run_crossing(folder, crossing, header, netlist):
    sub = os.path.join(folder, crossing.name)
    os.makedirs(sub, exist_ok=True)
    spiceinit(sub)
    title, body = inline(os.path.join(HERE, "gain.sp"))
    with open(os.path.join(sub, "deck.sp"), "w") as handle:
        handle.write("\n".join([title, crossing_header(header, crossing), netlist, body]) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=sub, capture_output=True, text=True)
    log = os.path.join(sub, "run.log")
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"{crossing.name}: ngspice exited with {run.returncode} (see {log})")
    if re.search(r"^\s*error|singular matrix|gmin stepping failed|source stepping failed", run.stdout + run.stderr,
                 re.I | re.M):
        raise MeasureError(f"{crossing.name}: the run reports an error (see {log})")
    converged_directly(log)
    return gain_figures(os.path.join(sub, "gain.txt"))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    results = {}
    for crossing in CROSSINGS:
        gains, signed, code = run_crossing(folder, crossing, header, netlist)
        for k, value in gains.items():
            emit(f"gain_{k}_{crossing.name}", value)
        emit(f"worst_code_{crossing.name}", code)
        emit(f"err_signed_db_{crossing.name}", signed)
        emit(f"err_db_{crossing.name}", abs(signed))
        results[crossing.name] = signed
    name, signed = worst_crossing(results)
    emit("err_db", abs(signed))
    print(f"worst crossing: {name}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"gain_cross.py: {error}", file=sys.stderr)
        sys.exit(1)
