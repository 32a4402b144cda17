"""Phase margin of every feedback loop of the stage: a command bench around benches/stab.sp.

It copies the cells ($SIGNOFF_NETLIST) and the stage, breaks each loop at one net with Tian's probe
(a 0 V source in series and a 0 A source into the driving side), runs the deck once for each setting,
and prints each loop's phase margin and gain margin and the worst phase margin, pm_min_deg.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "post"))
from measure import MeasureError, emit, read_columns  # noqa: E402

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# codes 0 and 10 at the smallest and full setting, and each single section at code 10
SETTINGS = [(0, 1), (0, 15), (10, 1), (10, 2), (10, 4), (10, 8), (10, 15)]
SWEEP = "dec 20 10 2g"


SUPPLIES = ("vdd", "vss")


class Break:
    """One cut: in subckt `cell`, `nets` (one, or a pair) leave the instance `which`; with which =
    "gates", every MOS gate on the net but those of diode-connected devices (with `channel`, only the
    gates of devices whose drain or source is that net); with which = "drivers", the terminal of every
    MOS between the net and a supply (an output stage)."""

    def __init__(self, name, cell, nets, which, channel=None, rhp=False):
        self.name, self.cell, self.nets, self.which, self.channel = name, cell, nets, which, channel
        # the cut leaves a positive loop closed, so that the cut circuit holds one real RHP pole
        self.rhp = rhp


# The main loop is cut at X, the FOA's inputs. The FOA's common-mode loops are cut at its output
# stage, through which each of them passes: the sense's, and the one through the string, X and the
# pairs' tails, which is positive and which the sense must overcome. That cut opens every path through
# the second stage, the Miller capacitors' local loop among them, so it crosses unity where the output
# stage does (some hundred MHz). The common-mode feedback itself is cut where it alone passes, at the
# gate of its sense device MC1 on vocm (the gate on vocm whose drain or source is cma: in the drawn core both nets
# carry labels), where its return ratio crosses unity at some ten MHz. That cut leaves the positive loop
# closed, and the cut circuit then holds its real RHP pole: T at DC is negative (see phase_margin); the
# closed circuit's own settling is shown by the transient benches (startup, settle, cm_sections).
BREAKS = {
    "x": Break("x", "pga_stage", ("xsp", "xsn"), "xfoa"),
    "out": Break("out", "pga_foa", ("outp", "outn"), "drivers"),
    "cmfb": Break("cmfb", "pga_foa", ("vocm",), "gates", channel="cma", rhp=True),
    "dc": Break("dc", "pga_stage", ("fp", "fn"), "xdcoc"),
    "ota": Break("ota", "pga_ota", ("vns",), "gates"),
    "int": Break("int", "pga_dcoc", ("cmn",), "gates"),
    "boost_a": Break("boost_a", "pga_ota", ("na",), "gates"),
    "boost_b": Break("boost_b", "pga_ota", ("nb",), "gates"),
}
# (loop, break, a pair driven differentially or in phase, dc_wide, dc_rst). The offset loop is cut
# where its Gm_dc meets the OTA, with the main loop closed. It passes through X and the FOA's outputs
# too, and with either cut it would close through the string alone, without the FOA's inversion, so
# the FOA's loops cut at X and at the outputs are read with the integrator held in reset. The sense cut
# at vocm is single and in common mode, and leaves the differential offset loop closed and narrow, as
# in use. Each gain-boost loop is cut at its booster's input, the NMOS cascode's source, one side at a time.
LOOPS = [("main", "x", "dm", 0, 1), ("offset_wide", "dc", "dm", 1, 0), ("offset_narrow", "dc", "dm", 0, 0),
         ("ota_cm", "ota", "dm", 0, 0), ("foa_cm", "out", "cm", 0, 1), ("foa_cmfb", "cmfb", "cm", 0, 0),
         ("int_cm", "int", "dm", 0, 0),
         ("boost_a", "boost_a", "dm", 0, 0), ("boost_b", "boost_b", "dm", 0, 0)]


def joined(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split(lines, cut):
    """The netlist with cut's nets parted and its probes placed before the subckt's .ends."""
    out, inside, moved, placed = [], False, {net: 0 for net in cut.nets}, False
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            inside = tokens[1] == cut.cell
        elif inside and tokens and tokens[0].lower() == ".ends":
            for k, net in enumerate(cut.nets):
                out.append(f"vstb_{cut.name}_{k} {net}_stb {net} dc 0 ac 0")
                out.append(f"istb_{cut.name}_{k} 0 {net} dc 0 ac 0")
            inside, placed = False, True
        elif inside and tokens and tokens[0][0] in "xXmM":
            if cut.which in ("gates", "drivers"):
                if len(tokens) > 5 and tokens[5] in MOS_MODELS:
                    drain, gate, source = tokens[1], tokens[2], tokens[3]
                    chosen = cut.channel is None or cut.channel in (drain, source)
                    if cut.which == "gates" and gate in moved and drain != gate and chosen:
                        tokens[2] = gate + "_stb"
                        moved[gate] += 1
                    elif cut.which == "drivers":
                        for i, other in ((1, source), (3, drain)):
                            if tokens[i] in moved and other in SUPPLIES:
                                moved[tokens[i]] += 1
                                tokens[i] += "_stb"
                    line = " ".join(tokens)
            elif tokens[0] == cut.which:
                for i, token in enumerate(tokens[1:], 1):
                    if token in moved:
                        tokens[i] = token + "_stb"
                        moved[token] += 1
                line = " ".join(tokens)
        out.append(line)
    if not placed:
        raise MeasureError(f"break {cut.name}: no subckt {cut.cell}")
    for net, count in moved.items():
        if count == 0 or (cut.which not in ("gates", "drivers") and count != 1):
            raise MeasureError(f"break {cut.name}: net {net} of {cut.cell} moved {count} terminals")
    return out


def instance_paths(stage_lines):
    """Instance path of each cell inside the bench, from the stage's instance lines."""
    paths = {"pga_stage": "xdut.xstage"}
    for line in stage_lines:
        tokens = [t for t in line.split() if "=" not in t]
        if tokens and tokens[0].lower().startswith("x") and len(tokens) > 2:
            paths[tokens[-1]] = "xdut.xstage." + tokens[0]
    return paths


def tian(v_run, i_run):
    """Return ratio T from the probe's two runs, each (v at the driven side, current from the driving
    side to the driven side through the 0 V source); 1 + T is the closed loop's characteristic."""
    vv, iv = v_run
    vi, ii = i_run
    return 1.0 / (2.0 * (iv * vi - vv * ii) + vv + ii) - 1.0


def unwrapped(t, rhp):
    """T's phase (deg), continuous, on the branch within 90 deg of 0 at DC, or of -180 deg with rhp."""
    phase = np.degrees(np.unwrap(np.angle(t)))
    return phase - 360.0 * round((phase[0] - (-180.0 if rhp else 0.0)) / 360.0)


def phase_margin(freq, t, rhp=False):
    """Least phase margin (deg) over the downward unity crossings of T, and the frequency of it.
    With rhp, the cut circuit holds one real right-half-plane pole (a positive loop that the cut leaves
    closed): T at DC is then negative, its phase starts at -180 deg, and the closed loop is stable when
    T's locus circles -1 once counter-clockwise, which is a crossing at a phase above -180 deg; the
    margin is again 180 deg plus the phase there."""
    if len(freq) < 3 or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(t)):
        raise MeasureError("loop gain sweep not rising or not finite")
    if (t[0].real >= 0) if rhp else (t[0].real <= 0):
        kind = "negative, from a cut with a positive loop left closed" if rhp else "positive: negative feedback"
        raise MeasureError(f"loop gain at {freq[0]:g} Hz is {t[0]:.3g}; it should be {kind}")
    mag = np.log10(np.abs(t))
    phase = unwrapped(t, rhp)
    worst = None
    for i in range(1, len(freq)):
        if mag[i - 1] >= 0 > mag[i]:
            share = mag[i - 1] / (mag[i - 1] - mag[i])
            f = 10 ** (math.log10(freq[i - 1]) + share * (math.log10(freq[i]) - math.log10(freq[i - 1])))
            pm = 180.0 + phase[i - 1] + share * (phase[i] - phase[i - 1])
            if worst is None or pm < worst[0]:
                worst = (pm, f)
    if worst is None:
        raise MeasureError("loop gain never falls through unity within the sweep")
    return worst


def gain_margin(freq, t, rhp=False):
    """Least gain margin (dB) over the crossings where the phase falls through -180 deg with |T| under
    unity, and the frequency of it; None when the phase does not reach -180 deg there within the sweep.
    With rhp the phase starts at -180 deg at DC, where |T| must stay above unity (printed by main)."""
    mag = np.log10(np.abs(t))
    phase = unwrapped(t, rhp)
    worst = None
    for i in range(1, len(freq)):
        if phase[i - 1] > -180.0 >= phase[i]:
            share = (phase[i - 1] + 180.0) / (phase[i - 1] - phase[i])
            level = mag[i - 1] + share * (mag[i] - mag[i - 1])
            f = 10 ** (math.log10(freq[i - 1]) + share * (math.log10(freq[i]) - math.log10(freq[i - 1])))
            if level < 0 and (worst is None or -20 * level < worst[0]):
                worst = (-20.0 * level, f)
    return worst


def probe_vectors(path, cut):
    names = []
    for k, net in enumerate(cut.nets):
        node = f"v({path}.{net}_stb)" if path else f"v({net}_stb)"
        current = f"i(v.{path}.vstb_{cut.name}_{k})"
        names += [f"real({node})", f"imag({node})", f"real({current})", f"imag({current})"]
    return names


def injection(path, cut, mode, kind, on):
    lines = []
    for k in range(len(cut.nets)):
        source = f"@{kind}.{path}.{kind}stb_{cut.name}_{k}"
        lines.append(f"alter {source}[acmag] = {1 if on else 0}")
        antiphase = on and k == 1 and mode == "dm"
        lines.append(f"alter {source}[acphase] = {180 if antiphase else 0}")
    return lines


def runs(paths, vdd):
    lines = []
    for loop, cut_name, mode, wide, reset in LOOPS:
        cut = BREAKS[cut_name]
        path = paths[cut.cell]
        lines.append(f"alter @vwide[dc] = {vdd * wide:g}")
        lines.append(f"alter @vrst[dc] = {vdd * reset:g}")
        for kind in ("v", "i"):
            lines += injection(path, cut, mode, kind, True)
            lines.append(f"ac {SWEEP}")
            lines.append(f"wrdata {loop}_{kind}.txt " + " ".join(probe_vectors(path, cut)))
            lines += injection(path, cut, mode, kind, False)
    return "\n".join(lines)


def read_run(folder, loop, kind, pairs, mode="dm"):
    table = read_columns(os.path.join(folder, f"{loop}_{kind}.txt"), 8 * pairs)
    freq = table[:, 0]
    values = [table[:, 2 * i + 1] for i in range(4 * pairs)]
    volts = [values[4 * k] + 1j * values[4 * k + 1] for k in range(pairs)]
    # ngspice gives the source's current from its + (driven) side to its - side
    amps = [-(values[4 * k + 2] + 1j * values[4 * k + 3]) for k in range(pairs)]
    if pairs == 2 and mode == "dm":
        return freq, ((volts[0] - volts[1]) / 2, (amps[0] - amps[1]) / 2)
    if pairs == 2:
        return freq, ((volts[0] + volts[1]) / 2, (amps[0] + amps[1]) / 2)
    return freq, (volts[0], amps[0])


def spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = joined(handle.read())
    with open(os.path.join(ROOT, "stage", "pga_stage.spice")) as handle:
        stage = joined(handle.read())
    for cut in BREAKS.values():
        if cut.cell == "pga_stage":
            stage = split(stage, cut)
        else:
            cells = split(cells, cut)
    paths = instance_paths(stage)
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    parts = [header, "\n".join(cells), "\n".join(stage)]
    for name in ("pga_fixture.spice", "ctrl_words.spice"):
        with open(os.path.join(HERE, name)) as handle:
            parts.append(handle.read())
    with open(os.path.join(folder, "stab_netlist.spice"), "w") as handle:
        handle.write("\n".join(parts) + "\n")
    spiceinit(folder)
    with open(os.path.join(HERE, "stab.sp")) as handle:
        template = handle.read()

    worst = None
    for code, bw in SETTINGS:
        setting = f"g{code}_bw{bw}"
        sub = os.path.join(folder, setting)
        os.makedirs(sub, exist_ok=True)
        for name in ("stab_netlist.spice", ".spiceinit"):
            target = os.path.join(sub, name)
            if not os.path.exists(target):
                os.symlink(os.path.join(folder, name), target)
        deck = template.replace("{words}", f"pga_words_{setting}").replace("{runs}", runs(paths, vdd))
        with open(os.path.join(sub, "deck.sp"), "w") as handle:
            handle.write(deck)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=sub, capture_output=True, text=True)
        with open(os.path.join(sub, "ngspice.log"), "w") as handle:
            handle.write(run.stdout + run.stderr)
        if run.returncode != 0:
            raise MeasureError(f"{setting}: ngspice exited with {run.returncode}")
        if re.search(r"transient op started|gmin stepping failed|source stepping failed", run.stdout, re.I):
            raise MeasureError(f"{setting}: the operating point did not converge directly (see ngspice.log)")
        for loop, cut_name, mode, _, _ in LOOPS:
            cut = BREAKS[cut_name]
            freq, v_run = read_run(sub, loop, "v", len(cut.nets), mode)
            freq_i, i_run = read_run(sub, loop, "i", len(cut.nets), mode)
            if len(freq_i) != len(freq):
                raise MeasureError(f"{setting} {loop}: the two runs differ in length")
            ratio = tian(v_run, i_run)
            pm, f = phase_margin(freq, ratio, cut.rhp)
            emit(f"pm_{loop}_{setting}_deg", pm)
            emit(f"fc_{loop}_{setting}_mhz", f / 1e6)
            margin = gain_margin(freq, ratio, cut.rhp)
            if cut.rhp:
                print(f"{loop} at {setting}: |T| at {freq[0]:g} Hz is {abs(ratio[0]):.3g}, where the phase is"
                      f" -180 deg: the loop gain may fall by {20 * math.log10(abs(ratio[0])):.1f} dB before it is unstable")
            if margin is None:
                print(f"gain margin of {loop} at {setting}: no -180 deg crossing under unity within the sweep")
            else:
                emit(f"gm_{loop}_{setting}_db", margin[0])
            if worst is None or pm < worst[0]:
                worst = (pm, loop, setting)
    emit("pm_min_deg", worst[0])
    print(f"worst loop: {worst[1]} at {worst[2]}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"stab.py: {error}", file=sys.stderr)
        sys.exit(1)
