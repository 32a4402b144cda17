"""rtl/pga_model.sv in Icarus through benches/model/tb_model.sv, against the nodal equations solved here,
and the parsing helpers of benches/model.py. Fails (never skips) when iverilog or vvp is missing."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import model as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

SOURCES = [os.path.join(ROOT, "rtl", "pga_ctrl_pkg.sv"), os.path.join(ROOT, "rtl", "pga_model.sv"),
           os.path.join(ROOT, "benches", "model", "tb_model.sv")]

# the worked point of the architecture document, section 1, one-pole FOA, nothing at X, no offset loop
SECOND_ORDER = {"gm_ms": 0.5, "rb5_kohm": 20.0, "ra5_kohm": 11.7, "cp0_ff": 1100.0, "cpn_bit0_ff": 0,
                "cpn_bit1_ff": 0, "cpn_bit2_ff": 0, "cpn_bit3_ff": 0, "cx_ff": 0, "cb_ff": 0, "fp2_mhz": 0,
                "a0_db": 300, "fu_mhz": 25.0, "rp_mohm": 1e12, "gmdc_us": 0, "tgm_ns": 0}
# the full setting as the bench runs it: tap 5, 15 units, Miller code 15, Cpn code 0
FULL = ["+tap=5", "+sec=15", "+cc=15", "+cpn=0", "+att=0"]


@pytest.fixture(scope="module")
def tb(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the model's tests need Icarus Verilog")
    folder = tmp_path_factory.mktemp("model")
    vvp = str(folder / "tb_model.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", vvp] + SOURCES, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return folder, vvp


def write(folder, name, params):
    path = folder / name
    path.write_text("".join(f"{k} {v}\n" for k, v in params.items()))
    return str(path)


def run(tb, params, args, name="p.txt"):
    folder, vvp = tb
    path = write(folder, name, params) if isinstance(params, dict) else params
    result = subprocess.run(["vvp", "-n", vvp, f"+params={path}"] + list(args), capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figures(tb, params, args):
    code, log = run(tb, params, args)
    assert code == 0 and "FATAL" not in log, log
    return bench.parse_figures(log)


# ---- the nodal equations, solved in the frequency domain ----

DEFAULTS = {"gm_ms": 0.5, "att_gain": 0.2512, "tgm_ns": 0.0, "rp_mohm": 2.4, "cp0_ff": 700.0, "cx_ff": 150.0,
            "cb_ff": 0.0, "a0_db": 60.0, "fu_mhz": 25.0, "fp2_mhz": 150.0, "gmdc_us": 80.0,
            "ri_narrow_mohm": 2.6, "ri_wide0_kohm": 41.0, "ri_wide5_kohm": 130.0, "ci_pf": 10.0}


def nodal(f, params, cpn=0, att=False, wide=False):
    """vout/vod of the nodal model at f (tap 5, 15 units, Miller code 15)."""
    p = dict(DEFAULTS, **params)
    bits = [p.get(f"cpn_bit{k}_ff", 100.0 * 2 ** k) for k in range(4)]
    cp = (p["cp0_ff"] + sum(b for k, b in enumerate(bits) if cpn >> k & 1)) * 1e-15
    ra, rb = p.get("ra5_kohm", 0.585 * 20.0) * 1e3, p.get("rb5_kohm", 6.325 * 10 ** 0.5) * 1e3
    cx, cb, rp = p["cx_ff"] * 1e-15, p["cb_ff"] * 1e-15, p["rp_mohm"] * 1e6
    s = 2j * math.pi * f
    gm = p["gm_ms"] * 1e-3 * (p["att_gain"] if att else 1.0) / (1 + s * p["tgm_ns"] * 1e-9)
    a0 = 10 ** (p["a0_db"] / 20)
    wu = 2 * math.pi * p["fu_mhz"] * 1e6
    a = a0 / (1 + s * a0 / wu)
    if p["fp2_mhz"] > 0:
        a /= 1 + s / (2 * math.pi * p["fp2_mhz"] * 1e6)
    ri = p["ri_wide5_kohm"] * 1e3 if wide else p["ri_narrow_mohm"] * 1e6
    loop = p["gmdc_us"] * 1e-6 / (s * ri * p["ci_pf"] * 1e-12)
    # unknowns vP, vX, vout; current -gm vod into P, gmdc y = loop vout out of the offset loop
    m = np.array([[s * cp + 1 / rp + 1 / ra, -1 / ra, -loop],
                  [-1 / ra, s * (cx + cb) + 1 / ra + 1 / rb, -(1 / rb + s * cb)],
                  [0, a, 1]], dtype=complex)
    return np.linalg.solve(m, np.array([-gm, 0, 0], dtype=complex))[2]


def bandwidth_of(h, f_ref=200e3):
    """-3 dB frequency above f_ref of |h(f)|, by bisection above the last point over the level."""
    ref = abs(h(f_ref))
    f = 1e6
    while abs(h(f)) >= ref / math.sqrt(2):
        f *= 1.05
    low, high = f / 1.05, f
    for _ in range(60):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(h(mid)) >= ref / math.sqrt(2) else (low, mid)
    return low


def second_order(f, gm, ra, rb, cp, wu):
    s = 2j * math.pi * f
    return -gm * rb / (1 + s * (1 / wu + cp * ra) + s * s * cp * (ra + rb) / wu)


# ---- the model against the equations ----

@pytest.mark.parametrize("cp_ff", [1100.0, 1600.0])
def test_second_order_bandwidth_dr9(tb, cp_ff):
    """p2 none, Cx = Cb = 0, A0 and Rp infinite: the model's -3 dB point is the second-order formula's."""
    params = dict(SECOND_ORDER, cp0_ff=cp_ff)
    fig = figures(tb, params, ["+mode=bw"] + FULL)
    wu = 2 * math.pi * 25e6
    expected = bandwidth_of(lambda f: second_order(f, 0.5e-3, 11.7e3, 20e3, cp_ff * 1e-15, wu))
    assert fig["bw_mhz"] * 1e6 == pytest.approx(expected, rel=0.005)
    assert fig["gain_db"] == pytest.approx(20 * math.log10(0.5e-3 * 20e3), abs=0.01)


def test_fourth_order_bandwidth_follows_the_nodal_equations(tb):
    """With p2, Cx, Cb, A0, Rp and the OTA's lag the model still meets the nodal equations."""
    params = {"cb_ff": 44.0, "tgm_ns": 1.5, "gmdc_us": 0}
    fig = figures(tb, params, ["+mode=bw"] + FULL)
    expected = bandwidth_of(lambda f: nodal(f, params))
    assert fig["bw_mhz"] * 1e6 == pytest.approx(expected, rel=0.005)


def test_step_is_small_enough(tb):
    """The bandwidth at the bench's step and at a quarter of it agree within 0.05%."""
    bw = [figures(tb, {"dt_ps": dt}, ["+mode=bw"] + FULL)["bw_mhz"] for dt in (bench.DT_PS, bench.DT_PS / 4)]
    assert bw[0] == pytest.approx(bw[1], rel=5e-4)


def test_known_dc_gain_and_attenuator(tb):
    """At 200 kHz, offset loop off: Gm Rb through A0 and Rp, and the attenuator's share on codes 0 to 4."""
    params = {"gmdc_us": 0, "dt_ps": 2000}
    fig = figures(tb, params, ["+mode=gain", "+f=200e3"] + FULL)
    assert fig["gain_db"] == pytest.approx(20 * math.log10(abs(nodal(200e3, params))), abs=0.005)
    assert fig["gain_db"] == pytest.approx(20 * math.log10(0.5e-3 * 6.325e3 * 10 ** 0.5), abs=0.1)
    fig_att = figures(tb, params, ["+mode=gain", "+f=200e3", "+att=1", "+tap=5", "+sec=15", "+cc=15", "+cpn=0"])
    assert fig_att["gain_db"] - fig["gain_db"] == pytest.approx(20 * math.log10(0.2512), abs=0.005)


def test_gain_codes_through_pga_ctrl_tables(tb):
    """+gain=G takes pga_ctrl's word: code 0 is the attenuator on tap 1, 2 dB a step up to code 10."""
    params = {"gmdc_us": 0, "dt_ps": 2000}
    low = figures(tb, params, ["+mode=gain", "+f=200e3", "+gain=0", "+bw=15"])["gain_db"]
    high = figures(tb, params, ["+mode=gain", "+f=200e3", "+gain=10", "+bw=15"])["gain_db"]
    assert high - low == pytest.approx(20.0, abs=0.2)


def hp(tb, params, wide, f_ref):
    args = ["+mode=hp", "+ramp=2", "+window=2", f"+wide={int(wide)}", f"+fref={f_ref}"] + FULL
    return figures(tb, params, args)["hp_khz"] * 1e3


def highpass_of(h, f_ref):
    """-3 dB frequency below f_ref of |h(f)|."""
    ref = abs(h(f_ref))
    f = f_ref
    while abs(h(f)) >= ref / math.sqrt(2):
        f /= 1.05
    low, high = f, f * 1.05
    for _ in range(60):
        mid = math.sqrt(low * high)
        low, high = (low, mid) if abs(h(mid)) >= ref / math.sqrt(2) else (mid, high)
    return high


def test_highpass_corner_moves_with_dc_wide(tb):
    """The offset loop's corner is about Gm_dc Rb / (2 pi Ri Ci), with the narrow or the wide Ri, and
    where the nodal equations put it (the wide corner read against 3 MHz, as benches/blocks/dcoc_wide.sp)."""
    params = {"dt_ps": 20000}
    rb = 6.325e3 * 10 ** 0.5
    narrow, wide = hp(tb, params, False, 200e3), hp(tb, params, True, 3e6)
    assert narrow == pytest.approx(highpass_of(lambda f: nodal(f, params), 200e3), rel=0.01)
    assert wide == pytest.approx(highpass_of(lambda f: nodal(f, params, wide=True), 3e6), rel=0.01)
    assert narrow == pytest.approx(80e-6 * rb / (2 * math.pi * 2.6e6 * 10e-12), rel=0.05)
    assert wide == pytest.approx(80e-6 * rb / (2 * math.pi * 130e3 * 10e-12), rel=0.05)


def test_highpass_held_while_dc_rst(tb):
    """With dc_rst the integrator is held: the gain at 2 kHz is the mid-band gain."""
    params = {"dt_ps": 50000}
    args = ["+mode=gain", "+f=2e3", "+ramp=2", "+window=2"] + FULL
    held = figures(tb, params, args + ["+rst=1"])["gain_db"]
    loop = figures(tb, params, args)["gain_db"]
    assert held == pytest.approx(20 * math.log10(abs(nodal(200e3, {"gmdc_us": 0}))), abs=0.02)
    assert loop < held - 10


def test_output_clips_at_the_swing(tb):
    params = {"vsw_v": 0.9, "dt_ps": 1000}
    big = figures(tb, params, ["+mode=clip", "+amp=0.5", "+f=1e6", "+burst_us=4"] + FULL)
    assert big["vout_max_v"] == pytest.approx(0.9, abs=1e-9)
    assert big["vout_min_v"] == pytest.approx(-0.9, abs=1e-9)
    small = figures(tb, params, ["+mode=clip", "+amp=0.02", "+f=1e6", "+burst_us=4"] + FULL)
    assert 0.15 < small["vout_max_v"] < 0.9


def test_no_output_when_disabled(tb):
    fig = figures(tb, {"dt_ps": 1000}, ["+mode=off", "+en=0"] + FULL)
    assert fig["vout_abs_max_v"] == 0.0
    fig = figures(tb, {"dt_ps": 1000}, ["+mode=off", "+en=1"] + FULL)
    assert fig["vout_abs_max_v"] > 0.5


@pytest.mark.parametrize("text", ["gm_ms 0.5x\n", "gm_ms\n", "gm_ms 0.5 0.6\n", "gm_ms abc\n", "gm_sm 0.5\n",
                                  "gm_ms nan\n", "gm_ms -1\n"])
def test_garbled_parameter_file_fails(tb, text):
    folder, _ = tb
    path = folder / "garbled.txt"
    path.write_text("# a comment\nfu_mhz 25\n" + text)
    code, log = run(tb, str(path), ["+mode=gain"] + FULL)
    assert code != 0 and "FATAL" in log


def test_missing_parameter_file_fails(tb):
    folder, _ = tb
    code, log = run(tb, str(folder / "no_such_file.txt"), ["+mode=gain"] + FULL)
    assert code != 0 and "cannot read" in log


def test_comments_and_blank_lines_are_read(tb):
    folder, _ = tb
    path = folder / "comments.txt"
    path.write_text("# header\n\ngm_ms 0.25   # half\n  \n")
    fig = figures(tb, str(path), ["+mode=gain", "+f=200e3"] + FULL)
    ref = figures(tb, {}, ["+mode=gain", "+f=200e3"] + FULL)
    assert fig["gain_db"] - ref["gain_db"] == pytest.approx(-6.02, abs=0.05)


# ---- the bench's parsing helpers ----

def test_parse_figures_known_answer():
    log = "Note: x\nra5_kohm = 12.1892\n  gm_ms=0.494293  \nbad = 1.2.3\nc = -4.5e-3\nrb = 1\nrb = 2\n"
    assert bench.parse_figures(log) == {"ra5_kohm": 12.1892, "gm_ms": 0.494293, "c": -4.5e-3, "rb": 2.0}


def test_need_refuses_missing_and_non_finite():
    with pytest.raises(MeasureError):
        bench.need({"a": 1.0}, ["a", "b"], "deck")
    with pytest.raises(MeasureError):
        bench.need({"a": float("nan")}, ["a"], "deck")
    assert bench.need({"a": 1.0, "b": 2.0}, ["b", "a"], "deck") == [2.0, 1.0]


def test_spice_number():
    assert bench.spice_number("5.39u") == pytest.approx(5.39e-6)
    assert bench.spice_number("9f") == pytest.approx(9e-15)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    assert bench.spice_number("81e-6") == pytest.approx(81e-6)
    with pytest.raises(MeasureError):
        bench.spice_number("five")


NETLIST = """* test
.subckt pga_foa xsp xsn outp outn
X30 xsp outp cap_cmim l=5.39u w=5.4u
X31 xsn outn cap_cmim l=5.39u
+ w=5.39u
.ends
.subckt pga_dcoc outp outn
XCIP ap yp cap_cmim w=81e-6 l=80e-6 m=1
XCX ap yp cap_cmim w=1e-6 l=1e-6 m=1
.ends
"""


def test_mim_size_reads_the_netlist():
    assert bench.mim_size(NETLIST, "pga_foa", "xsp", "outp") == pytest.approx((5.4e-6, 5.39e-6))
    assert bench.mim_size(NETLIST, "pga_foa", "outn", "xsn") == pytest.approx((5.39e-6, 5.39e-6))
    with pytest.raises(MeasureError):
        bench.mim_size(NETLIST, "pga_dcoc", "ap", "yp")
    with pytest.raises(MeasureError):
        bench.mim_size(NETLIST, "pga_ota", "a", "b")


def test_wire_cap_and_foa_probe_on_the_stage():
    with open(os.path.join(ROOT, "stage", "pga_stage.spice")) as handle:
        stage = handle.read()
    assert bench.wire_cap(stage, "cwire_pp") == pytest.approx(9e-15)
    with pytest.raises(MeasureError):
        bench.wire_cap(stage, "cwire_none")
    probed = bench.probe_foa_pins(stage)
    assert "xfoa xsp_f xsn_f outp outn pp_f pn_f" in probed
    assert "vfx_p xsp xsp_f 0" in probed and "vfp_n pn pn_f 0" in probed
    with pytest.raises(MeasureError):
        bench.probe_foa_pins(stage.replace("xfoa xsp xsn", "xfoa xsn xsp"))


def test_wire_cap_refuses_a_garbled_value():
    stage = ".subckt pga_stage a b wire=1\ncwire_pp pp vss 9f\n.ends pga_stage\n"
    with pytest.raises(MeasureError):
        bench.wire_cap(stage, "cwire_pp")


def test_two_pole_fit_known_answer():
    freq = np.logspace(5, 9, 161)
    a0, wa, p2 = 1500.0, 2 * math.pi * 16e3, 2 * math.pi * 140e6
    s = 2j * math.pi * freq
    a = a0 / ((1 + s / wa) * (1 + s / p2))
    fit_wa, fit_p2, rms = bench.fit_two_pole(freq, a, a0)
    assert fit_wa == pytest.approx(wa, rel=1e-4)
    assert fit_p2 == pytest.approx(p2, rel=1e-4)
    assert rms < 1e-6
    assert bench.unity_crossing(freq, a) == pytest.approx(a0 * wa / (2 * math.pi), rel=0.02)


def test_swing_and_params_file(tmp_path):
    assert bench.swing(np.array([-1.1, -0.5, 0.0, 0.6, 1.2])) == pytest.approx(1.1)
    with pytest.raises(MeasureError):
        bench.swing(np.array([0.1, 0.2]))
    params = {name: 1.0 + i for i, name in enumerate(bench.PARAMS)}
    path = tmp_path / "p.txt"
    bench.write_params(str(path), params, "tt")
    assert bench.read_params(str(path)) == pytest.approx(params)
    path.write_text("gm_ms 0.5 extra\n")
    with pytest.raises(MeasureError):
        bench.read_params(str(path))
    path.write_text("gm_ms x\n")
    with pytest.raises(MeasureError):
        bench.read_params(str(path))


def test_bench_parameter_file_is_read_by_the_model(tb, tmp_path):
    """Every name the bench writes is one the model knows."""
    params = {name: 1.0 for name in bench.PARAMS}
    params.update({"a0_db": 60, "vocm_v": 0.6, "dt_ps": 1000, "fu_mhz": 25, "fp2_mhz": 150, "cp0_ff": 700,
                   "ci_pf": 10, "ri_narrow_mohm": 2.6})
    path = tmp_path / "all.txt"
    bench.write_params(str(path), params, "tt")
    code, log = run(tb, str(path), ["+mode=gain"] + FULL)
    assert code == 0 and "FATAL" not in log, log


def test_miller_code_of_the_words():
    words = ("* gain code 10, bw 1: att 0, tap 100000, sec 0001, cc 0011, cpn 0000\n"
             "* gain code 10, bw 15: att 0, tap 100000, sec 1111, cc 1111, cpn 0011\n"
             "* gain code 1, bw 1: att 1, tap 000100, sec 0011, cc 1001, cpn 0000\n")
    assert bench.miller_code(words, 10, 1) == 3
    assert bench.miller_code(words, 10, 15) == 15
    assert bench.miller_code(words, 1, 1) == 9
    with pytest.raises(MeasureError):
        bench.miller_code(words, 10, 2)
    with pytest.raises(MeasureError):
        bench.miller_code(words + words, 10, 1)
    with open(os.path.join(ROOT, "benches", "ctrl_words.spice")) as handle:
        committed = handle.read()
    assert bench.miller_code(committed, 10, 15) == 15


def test_unit_exponent_known_answer():
    # gm1 in proportion to the units, over cc + 1 Miller units: the exponent is 1 whatever the two codes
    for cc_unit in (3, 7):
        wu_unit = 1.0 / (cc_unit + 1)
        assert bench.unit_exponent(15.0 / 16, wu_unit, 15, cc_unit) == pytest.approx(1.0)
    # twice the unit's frequency at the same codes lowers the exponent by log(2)/log(15)
    assert bench.unit_exponent(15.0 / 16, 2.0 / 4, 15, 3) == pytest.approx(1 - math.log(2) / math.log(15))
