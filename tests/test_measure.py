import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post")
sys.path.insert(0, POST)

from measure import (MeasureError, bandwidth, check_amplitude, converged_directly, crossing, gain_error, hd3,  # noqa: E402
                     highpass_corner, period_mean, read_columns, settle_time, tone)

FREQ = np.logspace(4, 8.3, 400)


def lowpass2(f, f0, q):
    s = 1j * f / f0
    return np.abs(1 / (1 + s / q + s * s))


def test_bandwidth_of_one_pole():
    mag = 10 / np.sqrt(1 + (FREQ / 8e6) ** 2)
    bw, peak = bandwidth(FREQ, mag)
    assert bw == pytest.approx(8e6, rel=0.01)
    assert peak == pytest.approx(0.0, abs=1e-6)


def test_bandwidth_and_peaking_of_a_resonance():
    q = 1.0
    mag = lowpass2(FREQ, 10e6, q)
    bw, peak = bandwidth(FREQ, mag)
    # second order: -3 dB at f0 * sqrt(1 - 1/(2q^2) + sqrt((1 - 1/(2q^2))^2 + 1))
    a = 1 - 1 / (2 * q * q)
    assert bw == pytest.approx(10e6 * math.sqrt(a + math.sqrt(a * a + 1)), rel=0.01)
    assert peak == pytest.approx(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))), abs=0.02)


def test_bandwidth_without_a_corner_fails():
    with pytest.raises(MeasureError):
        bandwidth(FREQ, np.ones_like(FREQ))


def test_highpass_corner():
    freq = np.logspace(2, 6.3, 300)
    mag = 10 * (freq / 1e4) / np.sqrt(1 + (freq / 1e4) ** 2)
    assert highpass_corner(freq, mag) == pytest.approx(1e4, rel=0.02)


def test_gain_error_takes_the_largest_magnitude_in_either_order():
    assert gain_error({0: 0.1, 1: 2.3, 2: 3.6}) == pytest.approx((0.4, 2))
    assert gain_error({0: -0.4, 1: 2.3, 2: 4.1}) == pytest.approx((0.4, 0))
    assert gain_error({0: 0.1, 1: 1.5})[1] == 1
    assert gain_error({0: -0.5, 1: 2.1})[1] == 0


def test_hd3_of_a_known_signal():
    t = np.linspace(0, 6e-6, 60001)
    v = 0.4 * np.sin(2 * np.pi * 1e6 * t) + 0.004 * np.sin(3 * 2 * np.pi * 1e6 * t + 0.3) + 0.05
    dbc, vpp, _ = hd3(t, v, 1e6, 2e-6, 4)
    assert dbc == pytest.approx(-40.0, abs=0.05)
    assert vpp == pytest.approx(0.8, rel=1e-3)


def test_hd3_window_outside_the_run_fails():
    t = np.linspace(0, 2e-6, 1000)
    with pytest.raises(MeasureError):
        hd3(t, np.sin(2 * np.pi * 1e6 * t), 1e6, 1e-6, 4)


def test_tone_amplitude_and_sign():
    t = np.linspace(0, 4e-6, 8001)
    a = tone(t, 0.2 * np.sin(2 * np.pi * 1e6 * t), 1e6, 1e-6, 2)[1]
    b = tone(t, -0.2 * np.sin(2 * np.pi * 1e6 * t), 1e6, 1e-6, 2)[1]
    assert abs(a) == pytest.approx(0.2, rel=1e-3)
    assert abs(a + b) < 1e-6


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    t = np.linspace(0, 10e-6, 10001)
    v = np.where(t < 1e-6, 0.3, 0.2 * np.exp(-(t - 1e-6) / 1e-6)) * sign
    assert settle_time(t, v, 1e-6, 0.010) == pytest.approx(1e-6 * math.log(20), rel=0.01)


def test_settle_time_not_settled_fails():
    t = np.linspace(0, 5e-6, 501)
    with pytest.raises(MeasureError):
        settle_time(t, 0.2 * np.exp(-t / 10e-6), 0.0, 0.010)


def test_crossing_direction():
    t = np.linspace(0, 4, 401)
    v = np.sin(np.pi * t / 2)
    assert crossing(t, v, 0.5, rising=True) == pytest.approx(1 / 3, abs=1e-3)
    assert crossing(t, v, 0.5, rising=False) == pytest.approx(5 / 3, abs=1e-3)


def test_read_columns_rejects_bad_files(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(str(tmp_path / "absent.txt"), 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2\n3 x\n")
    with pytest.raises(MeasureError):
        read_columns(str(garbled), 2)
    short = tmp_path / "short.txt"
    short.write_text("1 2\n3\n")
    with pytest.raises(MeasureError):
        read_columns(str(short), 2)
    nan = tmp_path / "nan.txt"
    nan.write_text("1 2\n3 nan\n")
    with pytest.raises(MeasureError):
        read_columns(str(nan), 2)


def run_figures(bench, folder):
    return subprocess.run([sys.executable, os.path.join(POST, "figures.py"), bench, str(folder)],
                          capture_output=True, text=True)


def figures_of(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_func_figures_from_a_known_run(tmp_path):
    t = np.linspace(0, 21e-6, 42001)
    vin = 0.02 * np.sin(2 * np.pi * 1e6 * t)
    gain = np.where(t < 11e-6, 10 ** (19.0 / 20), 10 ** (14.2 / 20))
    reference = 10 ** (19.5 / 20) * vin
    rows = np.column_stack([t, gain * vin, t, vin, t, np.zeros_like(t), t, reference])
    np.savetxt(tmp_path / "func.txt", rows)
    result = run_figures("func", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["gain_20_db"] == pytest.approx(19.0, abs=0.01)
    assert figures["gain_14_db"] == pytest.approx(14.2, abs=0.01)
    assert figures["gain_err_db"] == pytest.approx(1.0, abs=0.01)
    assert figures["sequence_loss_db"] == pytest.approx(0.5, abs=0.01)


def settle_run(folder, taus, cm_taus=None, dead=None):
    """settle.txt of four cases: offsets 0.2 V * exp(-t/tau) from rx_en at 0.5 us, wide phase to 8 us."""
    t = np.linspace(0, 14e-6, 14001)
    rx_en = np.where(t >= 0.5e-6, 1.2, 0.0)
    wide = np.where((t >= 1.5e-6) & (t < 8e-6), 1.2, 0.0)
    after = np.maximum(t - 0.5e-6, 0)
    columns = []
    for k, tau in enumerate(taus):
        vod = 0.2 * np.exp(-after / tau) * (-1) ** k
        cm = 0.6 + (0.3 * np.exp(-after / cm_taus[k]) if cm_taus else 0)
        outp, outn = cm + vod / 2, cm - vod / 2
        if dead == k:
            outp = outn = np.zeros_like(t)
        columns += [outp, outn]
    rows = [t]
    for v in columns + [wide, rx_en]:
        rows += [t, v]
    np.savetxt(folder / "settle.txt", np.column_stack(rows[1:]))


def settle_figures(folder):
    result = subprocess.run([sys.executable, os.path.join(POST, "figures.py"), "settle", str(folder)],
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_VDD="1.2"))
    return result


@pytest.mark.parametrize("taus", [(1e-6, 1.5e-6, 0.5e-6, 0.8e-6), (0.8e-6, 0.5e-6, 1.5e-6, 1e-6)])
def test_settle_figures_take_the_slowest_case_in_either_order(tmp_path, taus):
    settle_run(tmp_path, taus)
    result = settle_figures(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["t_us_code5_neg"] == pytest.approx(taus[1] * 1e6 * math.log(20), rel=0.01)
    assert figures["t_us"] == pytest.approx(1.5 * math.log(20), rel=0.01)
    # the residual when the wide phase ends at 8 us
    assert figures["handover_mv"] == pytest.approx(200 * math.exp(-7.5e-6 / 1.5e-6), rel=0.02)


def test_settle_waits_for_the_output_common_mode(tmp_path):
    settle_run(tmp_path, (0.5e-6,) * 4, cm_taus=(0.5e-6, 0.5e-6, 2e-6, 0.5e-6))
    figures = figures_of(settle_figures(tmp_path).stdout)
    assert figures["t_us_code2_neg"] == pytest.approx(2 * math.log(6), rel=0.01)
    assert figures["t_us"] == pytest.approx(2 * math.log(6), rel=0.01)


def test_settle_fails_on_a_dead_stage(tmp_path):
    settle_run(tmp_path, (0.5e-6,) * 4, dead=3)
    assert settle_figures(tmp_path).returncode == 1


def test_figures_fail_on_a_missing_file(tmp_path):
    assert run_figures("ac_full", tmp_path).returncode == 1
    assert run_figures("nobench", tmp_path).returncode == 2


def test_amplitude_check_holds_two_percent_both_ways():
    check_amplitude(0.79, 0.8, 0.02, "run")
    check_amplitude(0.815, 0.8, 0.02, "run")
    for value in (0.78, 0.82, 0.4, 1.6, float("nan")):
        with pytest.raises(MeasureError):
            check_amplitude(value, 0.8, 0.02, "run")


def test_transient_fallback_in_the_log_fails(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    converged_directly(str(good))
    bad = tmp_path / "bad.log"
    bad.write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasureError):
        converged_directly(str(bad))
    with pytest.raises(MeasureError):
        converged_directly(str(tmp_path / "missing.log"))


def lowpass_q(freq, f0, q):
    s = 1j * freq / f0
    return np.abs(10 / (1 + s / q + s * s))


def test_cpn_search_figures_follow_the_logged_runs(tmp_path):
    freq = np.logspace(5, math.log10(200e6), 67)
    runs = [(5, 15), (0, 4)]
    rows = []
    for run, (tap, units) in enumerate(runs):
        # cpn code c: f0 = 10 MHz / (1 + c/10) and Q 0.6 for tap 5; twice the frequency for tap 0
        for f in freq:
            row = []
            for cpn in range(16):
                f0 = (10e6 if tap == 5 else 20e6) / (1 + cpn / 10)
                row += [f, lowpass_q(np.array([f]), f0, 0.6)[0]]
            rows.append(row)
    np.savetxt(tmp_path / "cpn_search.txt", np.array(rows))
    (tmp_path / "run.log").write_text("noise\nrun 5 15\nmore\nrun 0 4\n")
    result = run_figures("cpn_search", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    # Q = 0.6: -3 dB at 1.19 f0 (see the resonance test above), no peaking
    a = 1 - 1 / (2 * 0.36)
    factor = math.sqrt(a + math.sqrt(a * a + 1))
    assert figures["bw_t5_n15_c0_mhz"] == pytest.approx(10 * factor, rel=0.02)
    assert figures["bw_t0_n4_c10_mhz"] == pytest.approx(10 * factor, rel=0.02)
    assert figures["peak_t5_n15_c3_db"] == pytest.approx(0.0, abs=0.01)


def test_cpn_search_fails_when_runs_and_sweeps_disagree(tmp_path):
    freq = np.logspace(5, math.log10(200e6), 67)
    rows = [[f, 1.0] * 16 for f in freq]
    np.savetxt(tmp_path / "cpn_search.txt", np.array(rows))
    (tmp_path / "run.log").write_text("run 5 15\nrun 0 4\n")
    assert run_figures("cpn_search", tmp_path).returncode == 1
    (tmp_path / "run.log").write_text("")
    assert run_figures("cpn_search", tmp_path).returncode == 1

def startup_rows(taus_idd, taus_cm, t_stop=8e-6, cm_end=(0.0, 0.0, 0.0, 0.0)):
    """wrdata layout of benches/startup.sp: en, then idd and output common mode of each case."""
    t = np.linspace(0, t_stop, 8001)
    t_en = 0.2e-6
    on = np.clip(t - t_en, 0, None)
    columns = [t, np.where(t < t_en, 0.0, 1.08)]
    for tau_i, tau_c, end in zip(taus_idd, taus_cm, cm_end):
        idd = 0.9e-3 * (1 - np.exp(-on / tau_i))
        cm = end - 0.6 * np.exp(-on / tau_c)
        columns += [t, idd, t, cm]
    return np.column_stack(columns)


def startup_expected(tau_i, tau_c):
    # 2% of the final current, 20 mV of a 0.6 V step
    return max(tau_i * math.log(50), tau_c * math.log(30))


def test_startup_figures_of_a_known_run(tmp_path):
    taus_idd, taus_cm = (0.2e-6, 0.3e-6, 0.25e-6, 0.1e-6), (0.1e-6, 0.15e-6, 0.2e-6, 0.3e-6)
    np.savetxt(tmp_path / "startup.txt", startup_rows(taus_idd, taus_cm))
    result = run_figures("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["t_idd_us_g0_bw15"] == pytest.approx(0.3 * math.log(50), rel=0.01)
    assert figures["t_cm_us_g10_bw15"] == pytest.approx(0.3 * math.log(30), rel=0.01)
    assert figures["idd_ma_g10_bw1"] == pytest.approx(0.9, rel=1e-3)
    worst = max(startup_expected(a, b) for a, b in zip(taus_idd, taus_cm))
    assert figures["t_us"] == pytest.approx(worst * 1e6, rel=0.01)
    assert figures["worst_case"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_startup_picks_the_worst_case_in_either_order(tmp_path, order):
    # the current settles last in one case, the common mode in another
    taus_idd, taus_cm = (0.4e-6, 0.1e-6, 0.2e-6, 0.1e-6)[::order], (0.1e-6, 0.1e-6, 0.1e-6, 0.5e-6)[::order]
    np.savetxt(tmp_path / "startup.txt", startup_rows(taus_idd, taus_cm))
    result = run_figures("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["t_us"] == pytest.approx(0.5 * math.log(30), rel=0.01)
    assert figures["worst_case"] == (3 if order == 1 else 0)


def test_startup_fails_on_a_dead_stage(tmp_path):
    # both outputs at ground: the common mode ends 0.6 V below vdd/2
    np.savetxt(tmp_path / "startup.txt", startup_rows((0.2e-6,) * 4, (0.2e-6,) * 4,
                                                       cm_end=(0.0, -0.6, 0.0, 0.0)))
    result = run_figures("startup", tmp_path)
    assert result.returncode == 1
    assert "g0_bw15" in result.stderr


def test_startup_fails_when_the_run_is_too_short(tmp_path):
    np.savetxt(tmp_path / "startup.txt", startup_rows((0.2e-6,) * 4, (0.8e-6,) * 4, t_stop=3e-6))
    assert run_figures("startup", tmp_path).returncode == 1


def test_startup_fails_on_a_missing_or_garbled_file(tmp_path):
    assert run_figures("startup", tmp_path).returncode == 1
    rows = startup_rows((0.2e-6,) * 4, (0.2e-6,) * 4)
    np.savetxt(tmp_path / "startup.txt", rows[:, :-2])
    assert run_figures("startup", tmp_path).returncode == 1
    np.savetxt(tmp_path / "startup.txt", rows)
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    fields = lines[100].split()
    fields[3] = "x"
    lines[100] = " ".join(fields)
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    assert run_figures("startup", tmp_path).returncode == 1

def test_period_mean_removes_the_tone_and_its_drift():
    t = np.linspace(0, 8e-6, 8001)
    # a ramp under a tone whose phase drifts by 0.2 rad over the run
    v = 0.4 * np.sin(2 * np.pi * 1e6 * t + 0.7 + 0.2 * t / 8e-6) + 0.01 * t / 8e-6
    centres, means = period_mean(t, v, 1e6, 0.0)
    assert np.allclose(means, 0.01 * centres / 8e-6, atol=1e-4)


def tone_run(frozen_mv, t_end=20e-6):
    """A run of settle_tone: 200 mV decaying in the wide phase, a frozen error per phase after the hand-over."""
    t = np.linspace(0, t_end, int(t_end / 5e-9) + 1)
    t_on, t_handover = 0.5e-6, 8e-6
    rx_en = np.where(t >= t_on, 1.2, 0.0)
    wide = np.where((t >= 1.8e-6) & (t < t_handover), 1.2, 0.0)
    columns = []
    for phase, frozen in enumerate(frozen_mv):
        offset = np.where(t < t_handover, 0.2 * np.exp(-(t - t_on) / 1e-6),
                          frozen * 1e-3 * np.exp(-(t - t_handover) / 5e-6))
        offset = np.where(t < t_on, 0.0, offset)
        v = 0.4 * np.sin(2 * np.pi * 1e6 * t + phase * np.pi / 2) + offset
        columns += [t, v]
    columns += [t, wide, t, rx_en]
    return np.column_stack(columns)


@pytest.mark.parametrize("frozen_mv", [(15.0, 4.0, -6.0, 1.0), (1.0, -6.0, 4.0, -15.0)])
def test_settle_tone_takes_the_worst_phase_in_either_order(tmp_path, frozen_mv):
    np.savetxt(tmp_path / "settle_tone.txt", tone_run(frozen_mv))
    result = run_figures("settle_tone", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    # the 15 mV phase leaves 10 mV 5 us * ln(1.5) after the hand-over at 8 us, 0.5 us after rx_en
    # (the triangle's mean of an exponential is 0.7% above its centre value)
    assert figures["t_us"] == pytest.approx(7.5 + 5 * math.log(1.5 * 1.0067), rel=0.005)
    # the largest mean after the hand-over: the two-period triangle over the frozen error, at its best centre
    u = np.linspace(-1e-6, 1e-6, 2001)
    weight = 1 - np.abs(u) / 1e-6
    frozen = [np.sum(weight * np.where(c + u < 0, 0.0, 15.0 * np.exp(-(c + u) / 5e-6))) / np.sum(weight)
              for c in np.linspace(0, 2e-6, 201)]
    assert figures["after_mv"] == pytest.approx(max(frozen), rel=0.005)
    assert figures["handover_us"] == pytest.approx(7.5, abs=0.01)
    assert figures["vout_vpp"] == pytest.approx(0.8, rel=0.01)


def test_settle_tone_fails_on_a_garbled_file(tmp_path):
    rows = tone_run((15.0, 4.0, -6.0, 1.0))
    np.savetxt(tmp_path / "settle_tone.txt", rows)
    lines = (tmp_path / "settle_tone.txt").read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "nan", 1)
    (tmp_path / "settle_tone.txt").write_text("\n".join(lines) + "\n")
    assert run_figures("settle_tone", tmp_path).returncode == 1
    np.savetxt(tmp_path / "settle_tone.txt", rows[:, :10])
    assert run_figures("settle_tone", tmp_path).returncode == 1


def units_run(folder, vpp, hd3_dbc, log="Note: Dynamic gmin stepping completed\n"):
    """hd3_units.txt of four stages: a 1 MHz tone of vpp with a third harmonic hd3_dbc below it."""
    t = np.linspace(2.4e-6, 5.5e-6, 776)
    columns = []
    for amplitude, dbc in zip(vpp, hd3_dbc):
        v = amplitude / 2 * (np.sin(2 * np.pi * 1e6 * t) + 10 ** (dbc / 20) * np.sin(2 * np.pi * 3e6 * t))
        columns += [t, v]
    np.savetxt(folder / "hd3_units.txt", np.column_stack(columns))
    (folder / "run.log").write_text(log)


@pytest.mark.parametrize("hd3_dbc, worst", [((-20.0, -31.0, -43.0, -47.0), 1), ((-60.0, -52.0, -45.0, -41.0), 4)])
def test_hd3_units_takes_the_worst_unit_count_in_either_order(tmp_path, hd3_dbc, worst):
    units_run(tmp_path, (0.8, 0.795, 0.805, 0.8), hd3_dbc)
    result = run_figures("hd3_units", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["worst_bw"] == worst
    assert figures["hd3_worst_dbc"] == pytest.approx(hd3_dbc[worst - 1], abs=0.05)
    assert figures["hd3_bw2_dbc"] == pytest.approx(hd3_dbc[1], abs=0.05)
    assert figures["vout_bw2_vpp"] == pytest.approx(0.795, rel=0.002)


@pytest.mark.parametrize("vpp", [(0.6, 0.8, 0.8, 0.8), (0.8, 0.8, 0.8, 0.83), (0.8, 0.4, 0.8, 0.8)])
def test_hd3_units_fails_on_an_output_off_0p8_vpp(tmp_path, vpp):
    units_run(tmp_path, vpp, (-50.0, -50.0, -50.0, -50.0))
    result = run_figures("hd3_units", tmp_path)
    assert result.returncode == 1
    # each stage's own figures are printed before the failure, the worst is not
    figures = figures_of(result.stdout)
    assert "hd3_worst_dbc" not in figures
    assert figures["vout_bw1_vpp"] == pytest.approx(vpp[0], rel=0.002)


def test_hd3_units_fails_on_a_missing_or_garbled_run(tmp_path):
    assert run_figures("hd3_units", tmp_path).returncode == 1
    units_run(tmp_path, (0.8,) * 4, (-50.0,) * 4, log="Note: Transient op started\n")
    assert run_figures("hd3_units", tmp_path).returncode == 1
    units_run(tmp_path, (0.8,) * 4, (-50.0,) * 4)
    rows = np.loadtxt(tmp_path / "hd3_units.txt")
    np.savetxt(tmp_path / "hd3_units.txt", rows[:, :6])
    assert run_figures("hd3_units", tmp_path).returncode == 1
