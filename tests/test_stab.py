import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))

import stab  # noqa: E402
from measure import MeasureError  # noqa: E402


def probe_runs(y11, y12, y21, y22):
    """The probe's two runs on a two-port cut at the probe: i_l = y11 v_l + y12 v_r, i_r = y21 v_l + y22 v_r
    (currents into the network); the 0 V source gives v_r - v_l, the current source feeds the l side."""
    runs = []
    for vt, it in ((1.0, 0.0), (0.0, 1.0)):
        # unknowns v_l, v_r, i_s (from l to r through the source)
        a = np.array([[-1, 1, 0], [y11, y12, 1], [y21, y22, -1]], dtype=complex)
        b = np.array([vt, it, 0], dtype=complex)
        v_l, v_r, i_s = np.linalg.solve(a, b)
        runs.append((v_r, i_s))
    return runs


def test_tian_gives_the_return_ratio_of_a_unilateral_loop():
    # amplifier input at r (1 uS), output at l (100 uS) driven by 50 mS from v_r: T = 50m / 101u
    v_run, i_run = probe_runs(100e-6, 50e-3, 0.0, 1e-6)
    assert stab.tian(v_run, i_run) == pytest.approx(50e-3 / 101e-6, rel=1e-9)


def test_tian_counts_a_path_back_through_the_cut():
    y11, y12, y21, y22 = 100e-6 + 20e-6j, 50e-3, 3e-6, 1e-6
    v_run, i_run = probe_runs(y11, y12, y21, y22)
    assert stab.tian(v_run, i_run) == pytest.approx((y12 + y21) / (y11 + y22), rel=1e-9)


def test_tian_sees_positive_feedback_as_negative():
    v_run, i_run = probe_runs(100e-6, -50e-3, 0.0, 1e-6)
    assert stab.tian(v_run, i_run).real < 0


def two_pole(freq, a0, p1, p2):
    s = 1j * freq
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_of_two_poles():
    freq = np.logspace(1, 9, 801)
    a0, p1, p2 = 1000.0, 1e4, 20e6
    pm, fc = stab.phase_margin(freq, two_pole(freq, a0, p1, p2))
    # exact crossing by bisection
    low, high = 1e3, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(two_pole(np.array([mid]), a0, p1, p2)[0]) > 1 else (low, mid)
    exact = 180 - math.degrees(math.atan(low / p1) + math.atan(low / p2))
    assert fc == pytest.approx(low, rel=0.01)
    assert pm == pytest.approx(exact, abs=0.3)
    # a factor of 2 on the second pole moves it well beyond the tolerance
    assert abs(stab.phase_margin(freq, two_pole(freq, a0, p1, p2 / 2))[0] - exact) > 5


def test_phase_margin_takes_the_worst_crossing_in_either_order():
    freq = np.logspace(3, 9, 601)
    x = np.log10(freq)
    # |T| falls through unity at 10^5.17 and again at 10^6.83, rising above it in between
    mag = 10 ** np.interp(x, [3, 4.5, 5.5, 6.5, 7.5, 9], [1, 1, -0.5, 0.5, -1, -1])
    for first, second in ((-100.0, -140.0), (-140.0, -100.0)):
        phase = np.where(x < 4, 0.0, np.where(x < 6, first, second))
        pm, fc = stab.phase_margin(freq, mag * np.exp(1j * np.radians(phase)))
        assert pm == pytest.approx(40.0, abs=0.01)
        assert fc == pytest.approx(10 ** (5 + 1 / 6) if first < second else 10 ** (6 + 5 / 6), rel=0.02)


def test_phase_margin_fails_on_positive_feedback_no_crossing_or_bad_data():
    freq = np.logspace(1, 9, 201)
    with pytest.raises(MeasureError):
        stab.phase_margin(freq, -two_pole(freq, 1000.0, 1e4, 20e6))
    with pytest.raises(MeasureError):
        stab.phase_margin(freq, two_pole(freq, 0.5, 1e4, 20e6))
    t = two_pole(freq, 1000.0, 1e4, 20e6)
    t[50] = np.nan
    with pytest.raises(MeasureError):
        stab.phase_margin(freq, t)
    with pytest.raises(MeasureError):
        stab.phase_margin(freq[::-1], t[::-1])


NETLIST = """.subckt cell a b vdd vss
XM1 n1 a t vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM2 cm cm vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XM3 n1 cm vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XM4 b cm vdd vdd sg13_lv_pmos
+ w=1u l=1u ng=1 m=1
.ends
.subckt top in out vdd vss
x1 in out vdd vss cell
x2 out in vdd vss cell
.ends
"""


def test_split_moves_the_gates_but_not_the_diode():
    lines = stab.split(stab.joined(NETLIST), stab.Break("k", "cell", ("cm",), "gates"))
    text = "\n".join(lines)
    assert "XM2 cm cm vdd" in text
    assert "XM3 n1 cm_stb vdd" in text
    assert "XM4 b cm_stb vdd vdd sg13_lv_pmos w=1u" in text
    assert "vstb_k_0 cm_stb cm dc 0 ac 0" in text
    assert text.index("vstb_k_0") < text.index(".ends")


def test_split_moves_one_instance_pin_per_net():
    lines = stab.split(stab.joined(NETLIST), stab.Break("k", "top", ("in", "out"), "x2"))
    text = "\n".join(lines)
    assert "x1 in out vdd vss cell" in text
    assert "x2 out_stb in_stb vdd vss cell" in text
    assert "vstb_k_1 out_stb out dc 0 ac 0" in text


def test_split_fails_when_it_finds_nothing():
    with pytest.raises(MeasureError):
        stab.split(stab.joined(NETLIST), stab.Break("k", "cell", ("nonet",), "gates"))
    with pytest.raises(MeasureError):
        stab.split(stab.joined(NETLIST), stab.Break("k", "nocell", ("cm",), "gates"))


def test_read_run_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "main_v.txt").write_text("1 2 3\n4 5\n")
    with pytest.raises(MeasureError):
        stab.read_run(str(tmp_path), "main", "v", 1)
    with pytest.raises(MeasureError):
        stab.read_run(str(tmp_path), "other", "v", 1)


def test_split_moves_the_output_stage_only():
    netlist = """.subckt cell out vdd vss
XMP out g vdd vdd sg13_lv_pmos w=1u l=1u
XMN vss gn out vss sg13_lv_nmos w=1u l=1u
XMS out c plate vss sg13_lv_nmos w=1u l=1u
XC plate out cap_cmim w=8u l=8u
.ends
"""
    text = "\n".join(stab.split(stab.joined(netlist), stab.Break("k", "cell", ("out",), "drivers")))
    assert "XMP out_stb g vdd" in text
    assert "XMN vss gn out_stb vss" in text
    assert "XMS out c plate" in text
    assert "XC plate out cap_cmim" in text


def test_gain_margin_of_three_equal_poles():
    # phase -180 deg at sqrt(3) p, where |T| = a0 / 8
    freq = np.logspace(3, 10, 1401)
    p = 10e6
    for a0 in (2.0, 4.0):
        gm, f = stab.gain_margin(freq, a0 / (1 + 1j * freq / p) ** 3)
        assert gm == pytest.approx(-20 * math.log10(a0 / 8), abs=0.05)
        assert f == pytest.approx(math.sqrt(3) * p, rel=0.01)


def test_gain_margin_takes_the_worst_crossing_in_either_order():
    freq = np.logspace(3, 9, 601)
    x = np.log10(freq)
    # the phase falls through -180 deg at 10^5 and at 10^7, rising above it between
    phase = np.interp(x, [3, 4.5, 5.5, 6.5, 7.5, 9], [-90, -150, -210, -150, -210, -210])
    for first, second in ((0.5, 0.25), (0.25, 0.5)):
        mag = np.where(x < 6, first, second)
        gm, f = stab.gain_margin(freq, mag * np.exp(1j * np.radians(phase)))
        assert gm == pytest.approx(-20 * math.log10(max(first, second)), abs=0.01)
        assert f == pytest.approx(1e5 if first > second else 1e7, rel=0.02)


def test_gain_margin_skips_a_crossing_above_unity_and_a_phase_that_stays_short():
    freq = np.logspace(1, 9, 201)
    assert stab.gain_margin(freq, two_pole(freq, 1000.0, 1e4, 20e6)) is None
    t = 1000.0 / (1 + 1j * freq / 1e4) ** 3
    assert stab.gain_margin(freq, t) is None


def ota_netlist():
    with open(os.path.join(HERE, "..", "cells", "pga_ota.spice")) as handle:
        return stab.joined(handle.read())


def test_boost_breaks_move_only_each_booster_input():
    lines = ota_netlist()
    for name, net, device in (("boost_a", "na", "XMXA1"), ("boost_b", "nb", "XMXA2")):
        cut = stab.BREAKS[name]
        assert cut.nets == (net,)
        split = stab.split(lines, cut)
        changed = [line for line in split if line not in lines]
        assert [line.split()[:3] for line in changed] == [[device, f"g{net}", f"{net}_stb"],
                                                          [f"vstb_{name}_0", f"{net}_stb", net],
                                                          [f"istb_{name}_0", "0", net]]
        assert len(split) == len(lines) + 2


def test_each_boost_loop_is_read_on_its_own_side():
    loops = {loop: (cut, mode) for loop, cut, mode, _, _ in stab.LOOPS}
    assert loops["boost_a"] == ("boost_a", "dm") and loops["boost_b"] == ("boost_b", "dm")
    assert stab.BREAKS["boost_a"].cell == stab.BREAKS["boost_b"].cell == "pga_ota"


def test_boost_break_fails_where_the_net_has_only_a_diode_or_no_gate():
    lines = ota_netlist()
    with pytest.raises(MeasureError):
        stab.split(lines, stab.Break("k", "pga_ota", ("tba",), "gates"))
    with pytest.raises(MeasureError):
        stab.split(lines, stab.Break("k", "pga_ota", ("gna_x",), "gates"))


def test_sense_break_moves_only_the_gate_whose_channel_meets_cma_in_either_order():
    netlist = """.subckt cell vdd vss
XMC1 cma vocm cmt vss sg13_lv_nmos w=4u l=0.5u
XMU1 sd vocm vss vss sg13_lv_nmos w=2u l=0.25u
X82 tail vocm cma vss sg13_lv_nmos w=4u l=0.5u
.ends
"""
    text = "\n".join(stab.split(stab.joined(netlist), stab.Break("k", "cell", ("vocm",), "gates", channel="cma")))
    assert "XMC1 cma vocm_stb cmt" in text
    assert "X82 tail vocm_stb cma" in text
    assert "XMU1 sd vocm vss" in text
    with pytest.raises(MeasureError):
        stab.split(stab.joined(netlist), stab.Break("k", "cell", ("vocm",), "gates", channel="cmb"))


def test_sense_break_finds_mc1_alone_in_the_op_amp():
    with open(os.path.join(HERE, "..", "cells", "pga_foa.spice")) as handle:
        lines = stab.joined(handle.read())
    split = stab.split(lines, stab.BREAKS["cmfb"])
    changed = [line.split()[:3] for line in split if line not in lines]
    assert changed == [["XMC1", "cma", "vocm_stb"], ["vstb_cmfb_0", "vocm_stb", "vocm"], ["istb_cmfb_0", "0", "vocm"]]
    loops = {loop: (cut, mode, wide, reset) for loop, cut, mode, wide, reset in stab.LOOPS}
    assert loops["foa_cmfb"] == ("cmfb", "cm", 0, 0)


def rhp_loop(freq, k, p, p2):
    # a cut circuit with one real RHP pole p: T(0) = -k
    s = 1j * freq
    return k / ((s / p - 1) * (1 + s / p2))


def test_phase_margin_of_a_cut_with_a_rhp_pole_on_either_side_of_the_axis():
    freq = np.logspace(1, 9, 801)
    k, p, p2 = 50.0, 1e5, 10e6
    low, high = 1e3, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(rhp_loop(np.array([mid]), k, p, p2)[0]) > 1 else (low, mid)
    # phase of 1/(s/p - 1) is -180 + atan(w/p); the LHP pole takes atan(w/p2)
    exact = math.degrees(math.atan(low / p) - math.atan(low / p2))
    for tilt in (1e-9j, -1e-9j):
        t = rhp_loop(freq, k, p, p2) + tilt
        pm, fc = stab.phase_margin(freq, t, rhp=True)
        assert fc == pytest.approx(low, rel=0.01)
        assert pm == pytest.approx(exact, abs=0.3)
    # a second pole twice as low takes well over the tolerance
    assert abs(stab.phase_margin(freq, rhp_loop(freq, k, p, p2 / 2), rhp=True)[0] - exact) > 5


def test_phase_margin_with_a_rhp_pole_fails_on_the_wrong_sign_or_no_crossing():
    freq = np.logspace(1, 9, 201)
    with pytest.raises(MeasureError):
        stab.phase_margin(freq, -rhp_loop(freq, 50.0, 1e5, 10e6), rhp=True)
    with pytest.raises(MeasureError):
        stab.phase_margin(freq, rhp_loop(freq, 50.0, 1e5, 10e6))
    with pytest.raises(MeasureError):
        stab.phase_margin(freq, rhp_loop(freq, 0.5, 1e5, 10e6), rhp=True)


def test_gain_margin_with_a_rhp_pole_finds_the_later_crossing():
    freq = np.logspace(1, 10, 1801)
    s = 1j * freq
    t = 50.0 / ((s / 1e5 - 1) * (1 + s / 10e6) ** 2)
    # phase -180 + atan(w/1e5) - 2 atan(w/1e7) = -180 where atan(w/1e5) = 2 atan(w/1e7)
    low, high = 1e6, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if math.atan(mid / 1e5) > 2 * math.atan(mid / 1e7) else (low, mid)
    gm, f = stab.gain_margin(freq, t + 1e-9j, rhp=True)
    assert f == pytest.approx(low, rel=0.01)
    expect = -20 * math.log10(abs(50.0 / ((1j * low / 1e5 - 1) * (1 + 1j * low / 10e6) ** 2)))
    assert gm == pytest.approx(expect, abs=0.05)
