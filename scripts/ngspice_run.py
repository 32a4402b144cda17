"""Runs a bench deck in plain ngspice at one corner, for design sweeps outside sign-off.

ngspice_run.py [--corner tt] [--out DIR] DECK: the deck's includes are inlined, the corner's
models, temperature and vdd are added, and the cells come from cells/*.spice.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(PDK, "libs.tech", "ngspice", "models")
STDCELLS = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
CELLS = ["pga_bias", "pga_ota", "pga_foa", "pga_rnet", "pga_dcoc"]

# the corners of the specification: process, vdd, temperature, passives
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_hot": ("ss", 1.08, 85, "wcs"),
    "ss_cold": ("ss", 1.08, -20, "wcs"),
    "ff_cold": ("ff", 1.32, -20, "bcs"),
    "ff_hot": ("ff", 1.32, 85, "bcs"),
}


def inline(path, seen=()):
    if path in seen:
        raise SystemExit(f"{path}: included twice")
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match:
                child = os.path.join(os.path.dirname(path), match.group(1).strip("\"'"))
                lines += inline(os.path.normpath(child), seen + (path,))
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return lines


def header(corner):
    process, vdd, temp, passives = CORNERS[corner]
    res = {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}[passives]
    cap = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}[passives]
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".lib {MODELS}/cornerRES.lib {res}",
             f".lib {MODELS}/cornerCAP.lib {cap}",
             f".temp {temp}",
             f".param vdd={vdd}",
             ".option method=gear reltol=1e-4",
             f".include {STDCELLS}"]
    lines += [f".include {os.path.join(ROOT, 'cells', cell + '.spice')}" for cell in CELLS]
    return [line + "\n" for line in lines]


def run(deck, corner="tt", out=None):
    deck = os.path.abspath(deck)
    name = os.path.splitext(os.path.basename(deck))[0]
    out = out or os.path.join(ROOT, "build", "design", f"{name}.{corner}")
    os.makedirs(out, exist_ok=True)
    shutil.copy(os.path.join(PDK, "libs.tech", "ngspice", ".spiceinit"), out)
    body = inline(deck)
    with open(os.path.join(out, "run.sp"), "w") as handle:
        handle.writelines(body[:1] + header(corner) + body[1:])
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(PDK))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, capture_output=True, text=True)
    with open(os.path.join(out, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", result.stdout, re.MULTILINE):
        raise SystemExit(f"ngspice failed on {deck} at {corner}: see {out}/run.log")
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out")
    args = parser.parse_args()
    print(run(args.deck, args.corner, args.out))


if __name__ == "__main__":
    sys.exit(main())
