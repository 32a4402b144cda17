"""The model bench: parameters of rtl/pga_model.sv from block runs at one corner, then the model's
-3 dB bandwidth at 20 dB, full setting, against the extracted stage's at the same corner (row model_bw).

signoff runs it once a corner in $SIGNOFF_DIR with $SIGNOFF_HEADER (models, options, corner) and
$SIGNOFF_NETLIST (the cells, pga_foa extracted). Each deck of benches/model/ (and benches/ac_full.sp for
the stage) is written out with the header, the netlist and its .include files in line, and run by ngspice
in its own folder:

    ota.sp    Gm (attenuator out and in), its phase at 10 MHz, R and C at P      -> gm_ms, att_gain, tgm_ns, rp_mohm
    rnet.sp   Ra and Rb on every tap at dc, C at P and at X on tap 5             -> ra*_kohm, rb*_kohm
    foa.sp    pga_foa in its place: out over X at the full setting and at one unit, the current into its
              X and P pins at the full setting                                   -> a0_db, fu_mhz, fp2_mhz, *_exp, cx_ff
    cpn.sp    pga_foa alone: C at P for Cpn codes 0, 1, 2, 4, 8 and 15           -> cp0_ff, cpn_bit*_ff
    dcoc.sp   Gm_dc and the integrator's unity-gain frequency, narrow and wide   -> gmdc_us, ri_*
    mim.sp    Ci and Cb, MIM capacitors of the netlists' sizes                  -> ci_pf, cb_ff
    swing.sp  the stage's dc transfer at 20 dB, offset loop in reset             -> vsw_v
    ac_full   the stage's bandwidth at 20 dB, full setting                       -> bw_stage_mhz

Cp = C of the OTA + C of the string + C of the Cpn array (per code) + the stage's wire estimate at P;
Cx = C of the string at X + the FOA's input capacitance (its pins' admittance less the lead capacitor's
current) + the stage's wire estimate at X. The FOA's A(s) = A0 / ((1 + s/wa)(1 + s/p2)) is fitted to
out over X from a tenth of its unity-gain frequency to five times it, with A0 from 1 kHz.

Prints bw_err_pct (|model - stage| / stage), bw_err_signed_pct, bw_model_mhz, bw_stage_mhz and every
parameter as name = value; exits non-zero when a simulation fails or a figure is missing.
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
sys.path.insert(0, HERE)
from measure import MeasureError, bandwidth, emit, read_columns  # noqa: E402
from stab import joined, spiceinit  # noqa: E402

DECKS = os.path.join(HERE, "model")
# the FOA's A(s) is fitted from a tenth of its unity-gain frequency to five times it
FIT_BAND = (0.1, 5.0)
# frequency at which the FOA's and the Cpn array's admittances are read as capacitances
F_CAP = 10e6
# the model's step for the bandwidth run (tests/test_model.py: 125 to 1000 ps agree within 0.03%)
DT_PS = 500.0

# the order of the parameter file
PARAMS = ["gm_ms", "att_gain", "tgm_ns", "rp_mohm", "cp0_ff"] + [f"cpn_bit{k}_ff" for k in range(4)] + \
    [f"ra{k}_kohm" for k in range(6)] + [f"rb{k}_kohm" for k in range(6)] + \
    ["cx_ff", "cb_ff", "a0_db", "fu_mhz", "fp2_mhz", "fu_exp", "fp2_exp", "a0_exp", "gmdc_us",
     "ri_narrow_mohm", "ri_wide0_kohm", "ri_wide5_kohm", "ci_pf", "vsw_v", "vocm_v", "dt_ps"]


# ---- parsing helpers (tests/test_model.py) ----

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_figures(text):
    """name = number lines of an ngspice log, as a dict; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, names, what):
    """The named figures, each finite; a missing or non-finite one raises."""
    values = []
    for name in names:
        if name not in figures:
            raise MeasureError(f"{what}: no figure {name}")
        value = figures[name]
        if not math.isfinite(value):
            raise MeasureError(f"{what}: {name} is not finite")
        values.append(value)
    return values


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(token):
    """A SPICE number with its scale suffix (5.39u, 9f, 1meg); anything else raises."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?[a-z]*", token.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {token!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subckt_lines(text, name):
    """The joined lines of subckt name in a netlist."""
    out, inside = [], False
    for line in joined(text):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            inside = tokens[1] == name
            continue
        if inside and tokens and tokens[0].lower() == ".ends":
            return out
        if inside:
            out.append(line)
    raise MeasureError(f"no subckt {name}")


def mim_size(text, cell, a, b):
    """(w, l) in metres of the one cap_cmim of subckt cell between nets a and b."""
    found = []
    for line in subckt_lines(text, cell):
        tokens = line.split()
        if len(tokens) >= 4 and tokens[3] == "cap_cmim" and {tokens[1], tokens[2]} == {a, b}:
            keys = dict(t.split("=", 1) for t in tokens[4:] if "=" in t)
            found.append((spice_number(keys["w"]), spice_number(keys["l"])))
    if len(found) != 1:
        raise MeasureError(f"{cell}: {len(found)} MIM capacitors between {a} and {b}, expected one")
    return found[0]


def miller_code(words_text, code, bw):
    """The Miller code cc of pga_ctrl's word for gain code and bw, from the words file's comment lines."""
    pattern = rf"^\* gain code {code}, bw {bw}: .* cc ([01]{{4}}), cpn [01]{{4}}$"
    found = re.findall(pattern, words_text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} words for gain code {code}, bw {bw}, expected one")
    return int(found[0], 2)


def unit_exponent(wu_full, wu_unit, cc_full, cc_unit):
    """fu_exp of wu = wu_full (n/15)^fu_exp (cc_full + 1)/(cc + 1), from the full setting and one unit."""
    return math.log((wu_full / wu_unit) * (cc_full + 1.0) / (cc_unit + 1.0)) / math.log(15.0)


def wire_cap(stage_text, name):
    """The value of the stage's wire estimate `name` at wire = 1 (e.g. cwire_pp pp vss {9f*wire})."""
    for line in subckt_lines(stage_text, "pga_stage"):
        tokens = line.split()
        if tokens and tokens[0] == name:
            match = re.fullmatch(r"\{(\S+?)\*wire\}", tokens[3])
            if not match:
                raise MeasureError(f"{name}: value {tokens[3]} is not {{C*wire}}")
            return spice_number(match.group(1))
    raise MeasureError(f"pga_stage has no {name}")


def probe_foa_pins(stage_text):
    """The stage with a 0 V source between each of the FOA's X and P pins and the stage's net."""
    out, done = [], False
    for line in joined(stage_text):
        tokens = line.split()
        if tokens and tokens[0] == "xfoa":
            if tokens[1:3] != ["xsp", "xsn"] or tokens[5:7] != ["pp", "pn"]:
                raise MeasureError("xfoa's first pins are not xsp xsn outp outn pp pn")
            tokens[1:3] = ["xsp_f", "xsn_f"]
            tokens[5:7] = ["pp_f", "pn_f"]
            line = " ".join(tokens)
            done = True
        if tokens and tokens[0].lower() == ".ends" and done:
            out += ["vfx_p xsp xsp_f 0", "vfx_n xsn xsn_f 0", "vfp_p pp pp_f 0", "vfp_n pn pn_f 0"]
        out.append(line)
    if not done:
        raise MeasureError("no xfoa in the stage")
    return "\n".join(out) + "\n"


def fit_two_pole(freq, a, a0):
    """wa and p2 (rad/s) of A0 / ((1 + s/wa)(1 + s/p2)) fitted to a (complex) by least squares on log(a)."""
    s = 2j * math.pi * np.asarray(freq)
    target = np.log(np.asarray(a))

    def residual(p):
        model = np.log(a0 / ((1 + s / math.exp(p[0])) * (1 + s / math.exp(p[1]))))
        r = model - target
        return np.concatenate([r.real, r.imag])

    # start from the unity crossing and the phase there
    mag = np.abs(a)
    k = int(np.argmin(np.abs(np.log(mag))))
    wu = 2 * math.pi * freq[k]
    p = np.array([math.log(wu / a0), math.log(3 * wu)])
    for _ in range(50):
        r = residual(p)
        jac = np.empty((len(r), 2))
        for j in range(2):
            dp = np.zeros(2)
            dp[j] = 1e-6
            jac[:, j] = (residual(p + dp) - r) / 1e-6
        step = np.linalg.lstsq(jac, -r, rcond=None)[0]
        p = p + np.clip(step, -1, 1)
        if np.max(np.abs(step)) < 1e-9:
            break
    wa, p2 = math.exp(p[0]), math.exp(p[1])
    if not (math.isfinite(wa) and math.isfinite(p2)) or wa <= 0 or p2 <= 0:
        raise MeasureError("the FOA's two-pole fit did not converge")
    rms = float(np.sqrt(np.mean(residual(p) ** 2)))
    return wa, p2, rms


def interp_complex(freq, values, f):
    """values at f, interpolated on a log frequency axis."""
    x = np.log10(freq)
    return complex(np.interp(math.log10(f), x, values.real), np.interp(math.log10(f), x, values.imag))


def unity_crossing(freq, a):
    """The first frequency where |a| falls through 1, interpolated on log axes."""
    mag = np.abs(a)
    for i in range(1, len(freq)):
        if mag[i - 1] >= 1 > mag[i]:
            x = np.log10(freq[i - 1:i + 1])
            y = np.log10(mag[i - 1:i + 1])
            return 10 ** (x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0]))
    raise MeasureError("the FOA's gain never falls through 1")


def swing(vod):
    """The differential swing the output reaches: the lesser of its two extremes."""
    high, low = float(np.max(vod)), float(np.min(vod))
    if high <= 0 or low >= 0:
        raise MeasureError(f"the output does not swing both ways ({low:g} to {high:g} V)")
    return min(high, -low)


def read_params(path):
    """The model's parameter file as a dict (the format rtl/pga_model.sv reads)."""
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            fields = line.split()
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: not 'name value'")
            try:
                params[fields[0]] = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    return params


def write_params(path, params, corner):
    with open(path, "w") as handle:
        handle.write(f"# pga_model parameters from the block runs of benches/model.py at corner {corner}\n")
        for name in PARAMS:
            handle.write(f"{name} {params[name]:.9g}\n")


# ---- runs ----

def inline(deck_path, replace_stage=None):
    """Deck text with its .include files in line (paths relative to the deck); the stage through
    replace_stage when given."""
    out = []
    with open(deck_path) as handle:
        lines = handle.read().splitlines()
    for line in lines[1:]:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".include":
            path = os.path.normpath(os.path.join(os.path.dirname(deck_path), tokens[1]))
            with open(path) as handle:
                text = handle.read()
            if replace_stage and os.path.basename(path) == "pga_stage.spice":
                text = replace_stage(text)
            out.append(text)
        else:
            out.append(line)
    return lines[0], "\n".join(out)


def run_deck(folder, name, deck_path, header, netlist, replace_stage=None):
    """Runs one deck in folder/name; returns (log text, folder)."""
    sub = os.path.join(folder, name)
    os.makedirs(sub, exist_ok=True)
    spiceinit(sub)
    title, body = inline(deck_path, replace_stage)
    with open(os.path.join(sub, "deck.sp"), "w") as handle:
        handle.write("\n".join([title, header, netlist, body]) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=sub, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(sub, "ngspice.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {run.returncode} (see {sub}/ngspice.log)")
    if re.search(r"^\s*error|transient op failed|measure .* failed|no such vector|singular matrix|"
                 r"timestep too small", log, re.I | re.M):
        raise MeasureError(f"{name}: the run reports an error (see {sub}/ngspice.log)")
    # an operating point reached only through the transient fallback (the offset loop alone at ff_cold) is
    # kept, and said
    fallbacks = len(re.findall(r"transient op finished successfully", log, re.I))
    if fallbacks:
        print(f"note: {name}: {fallbacks} operating point(s) through ngspice's transient fallback")
    return log, sub


def run_model(folder, params_path, args=()):
    """Builds tb_model with the model and pga_ctrl's package and runs it; returns its figures."""
    vvp = os.path.join(folder, "tb_model.vvp")
    sources = [os.path.join(ROOT, "rtl", "pga_ctrl_pkg.sv"), os.path.join(ROOT, "rtl", "pga_model.sv"),
               os.path.join(DECKS, "tb_model.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", vvp] + sources, capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", vvp, f"+params={params_path}"] + list(args), cwd=folder,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "tb_model.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise MeasureError(f"the model's run failed: {log.strip()[-400:]}")
    return parse_figures(log)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    with open(os.path.join(ROOT, "stage", "pga_stage.spice")) as handle:
        stage = handle.read()
    p = {}

    # the OTA
    log, _ = run_deck(folder, "ota", os.path.join(DECKS, "ota.sp"), header, netlist)
    fig = parse_figures(log)
    gm, gm_att, gm10, gm10_ph, rp, cp_ota = need(
        fig, ["gm_ms", "gm_att_ms", "gm10_ms", "gm10_ph_deg", "rp_mohm", "cp_ota_ff"], "ota")
    p["gm_ms"], p["att_gain"], p["rp_mohm"] = gm, gm_att / gm, rp
    # Gm's lag at 10 MHz as one time constant
    lag = -math.radians(gm10_ph)
    p["tgm_ns"] = max(0.0, math.tan(lag) / (2 * math.pi * 10e6) * 1e9) if lag < math.pi / 2 else 0.0

    # the string
    log, _ = run_deck(folder, "rnet", os.path.join(DECKS, "rnet.sp"), header, netlist)
    fig = parse_figures(log)
    for k in range(6):
        p[f"ra{k}_kohm"], p[f"rb{k}_kohm"] = need(fig, [f"ra{k}_kohm", f"rb{k}_kohm"], "rnet")
    cp_rnet, cx_rnet = need(fig, ["cp_rnet_ff", "cx_rnet_ff"], "rnet")

    # MIM capacitors of the netlists' sizes
    ci_w, ci_l = mim_size(netlist, "pga_dcoc", "ap", "yp")
    cb_w, cb_l = mim_size(netlist, "pga_foa", "xsp", "outp")
    sizes = f".param ci_w={ci_w:.6g} ci_l={ci_l:.6g} cb_w={cb_w:.6g} cb_l={cb_l:.6g}"
    log, _ = run_deck(folder, "mim", os.path.join(DECKS, "mim.sp"), header, netlist + "\n" + sizes)
    fig = parse_figures(log)
    p["ci_pf"], p["cb_ff"] = need(fig, ["ci_pf", "cb_ff"], "mim")

    # the FOA in its place
    log, sub = run_deck(folder, "foa", os.path.join(DECKS, "foa.sp"), header, netlist, probe_foa_pins)
    table = read_columns(os.path.join(sub, "model_foa.txt"), 16, min_rows=100)
    freq = table[:, 0]
    col = [table[:, 2 * i + 1] for i in range(8)]
    a_full, a_unit = col[0] + 1j * col[1], col[2] + 1j * col[3]
    y_x, y_p = col[4] + 1j * col[5], col[6] + 1j * col[7]
    fits = []
    for a in (a_full, a_unit):
        a0 = abs(interp_complex(freq, a, 1e3))
        f_unity = unity_crossing(freq, a)
        band = (freq >= FIT_BAND[0] * f_unity) & (freq <= FIT_BAND[1] * f_unity)
        wa, p2, rms = fit_two_pole(freq[band], a[band], a0)
        fits.append((a0, a0 * wa, p2, rms))
    (a0_full, wu_full, p2_full, rms_full), (a0_unit, wu_unit, p2_unit, rms_unit) = fits
    p["a0_db"] = 20 * math.log10(a0_full)
    p["fu_mhz"] = wu_full / (2 * math.pi) / 1e6
    p["fp2_mhz"] = p2_full / (2 * math.pi) / 1e6
    # the laws of rtl/pga_model.sv through the full setting (15 units) and one unit, each with its Miller code:
    # wu = wu_full (n/15)^fu_exp 16/(cc + 1), p2 = p2_full (n/15)^fp2_exp, A0 = A0_full (n/15)^a0_exp
    with open(os.path.join(HERE, "ctrl_words.spice")) as handle:
        words = handle.read()
    cc_full, cc_unit = miller_code(words, 10, 15), miller_code(words, 10, 1)
    p["fu_exp"] = unit_exponent(wu_full, wu_unit, cc_full, cc_unit)
    p["fp2_exp"] = math.log(p2_full / p2_unit) / math.log(15.0)
    p["a0_exp"] = math.log(a0_full / a0_unit) / math.log(15.0)
    w = 2 * math.pi * F_CAP
    # the FOA's X pins: y = jw (Cx_foa + Cb (1 + A)), A = out over X
    yx = interp_complex(freq, y_x, F_CAP)
    a_cap = interp_complex(freq, a_full, F_CAP)
    cx_foa = (yx / (1j * w)).real - p["cb_ff"] * 1e-15 * (1 + a_cap.real)
    c_insitu = interp_complex(freq, y_p, F_CAP).imag / w

    # the Cpn array: each bit's share
    log, _ = run_deck(folder, "cpn", os.path.join(DECKS, "cpn.sp"), header, netlist)
    fig = parse_figures(log)
    c0, c15 = need(fig, ["c_cpn0_ff", "c_cpn15_ff"], "cpn")
    bits = need(fig, [f"c_bit{k}_ff" for k in range(4)], "cpn")
    for k in range(4):
        p[f"cpn_bit{k}_ff"] = bits[k] - c0
    cp_wire = wire_cap(stage, "cwire_pp") + wire_cap(stage, "cwire_pxp")
    cx_wire = wire_cap(stage, "cwire_xsp") + wire_cap(stage, "cwire_pxp")
    p["cp0_ff"] = cp_ota + cp_rnet + c0 + cp_wire * 1e15
    p["cx_ff"] = cx_rnet + (cx_foa + cx_wire) * 1e15

    # the offset loop
    log, _ = run_deck(folder, "dcoc", os.path.join(DECKS, "dcoc.sp"), header, netlist)
    fig = parse_figures(log)
    fu_n, fu_w5, fu_w0, gmdc = need(fig, ["fu_narrow_khz", "fu_wide5_khz", "fu_wide0_khz", "gmdc_narrow_us"], "dcoc")
    ci = p["ci_pf"] * 1e-12
    p["gmdc_us"] = gmdc
    p["ri_narrow_mohm"] = 1 / (2 * math.pi * fu_n * 1e3 * ci) / 1e6
    p["ri_wide5_kohm"] = 1 / (2 * math.pi * fu_w5 * 1e3 * ci) / 1e3
    p["ri_wide0_kohm"] = 1 / (2 * math.pi * fu_w0 * 1e3 * ci) / 1e3

    # the output swing
    log, sub = run_deck(folder, "swing", os.path.join(DECKS, "swing.sp"), header, netlist)
    table = read_columns(os.path.join(sub, "model_swing.txt"), 2, min_rows=20)
    p["vsw_v"] = swing(table[:, 1])
    p["vocm_v"] = float(os.environ["SIGNOFF_VDD"]) / 2
    p["dt_ps"] = DT_PS

    for name in PARAMS:
        if name not in p or not math.isfinite(p[name]):
            raise MeasureError(f"parameter {name} missing or not finite")
    params_path = os.path.join(folder, "model_params.txt")
    write_params(params_path, p, corner)

    # the model and the stage at 20 dB, full setting
    fig = run_model(folder, params_path, ["+mode=bw", "+gain=10", "+bw=15"])
    bw_model, peak_model, gain_model = need(fig, ["bw_mhz", "peak_db", "gain_db"], "model")
    log, sub = run_deck(folder, "stage", os.path.join(ROOT, "benches", "ac_full.sp"), header, netlist)
    table = read_columns(os.path.join(sub, "ac_full.txt"), 2, min_rows=20)
    bw_stage, peak_stage = bandwidth(table[:, 0], table[:, 1])
    bw_stage /= 1e6

    err = 100.0 * (bw_model - bw_stage) / bw_stage
    emit("bw_err_pct", abs(err))
    emit("bw_err_signed_pct", err)
    emit("bw_model_mhz", bw_model)
    emit("bw_stage_mhz", bw_stage)
    emit("peak_model_db", peak_model)
    emit("peak_stage_db", peak_stage)
    emit("gain_model_db", gain_model)
    for name in PARAMS:
        emit(name, p[name])
    # the pieces behind Cp and Cx, and the quality of the FOA's fit
    emit("cp_ota_ff", cp_ota)
    emit("cp_rnet_ff", cp_rnet)
    emit("cp_cpn0_ff", c0)
    emit("cp_cpn15_ff", c15)
    # the full setting's (Cpn code 4) capacitance at the FOA's P pins in its place, against the bits' sum
    emit("cp_cpn4_insitu_ff", c_insitu * 1e15)
    emit("cp_cpn4_bits_ff", c0 + p["cpn_bit2_ff"])
    emit("cx_rnet_ff", cx_rnet)
    emit("cx_foa_ff", cx_foa * 1e15)
    emit("fu_unit_mhz", wu_unit / (2 * math.pi) / 1e6)
    emit("fp2_unit_mhz", p2_unit / (2 * math.pi) / 1e6)
    emit("a0_unit_db", 20 * math.log10(a0_unit))
    emit("foa_fit_rms", rms_full)
    emit("foa_fit_unit_rms", rms_unit)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
