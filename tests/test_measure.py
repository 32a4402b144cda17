import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post")
sys.path.insert(0, POST)

from measure import (MeasureError, bandwidth, crossing, gain_error, hd3, highpass_corner,  # noqa: E402
                     period_mean, read_columns, settle_time, tone)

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
    rows = np.column_stack([t, gain * vin, t, vin, t, np.zeros_like(t)])
    np.savetxt(tmp_path / "func.txt", rows)
    result = run_figures("func", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["gain_20_db"] == pytest.approx(19.0, abs=0.01)
    assert figures["gain_14_db"] == pytest.approx(14.2, abs=0.01)
    assert figures["gain_err_db"] == pytest.approx(1.0, abs=0.01)


def test_settle_figures_from_a_known_run(tmp_path):
    t = np.linspace(0, 39e-6, 39001)
    rx_en = np.zeros_like(t)
    wide = np.zeros_like(t)
    pos = np.zeros_like(t)
    taus = {10: 1e-6, 2: 1.5e-6, 0: 0.5e-6}
    for cycle, code in enumerate((10, 2, 0)):
        t_on = 0.5e-6 + 13e-6 * cycle
        on = (t >= t_on) & (t < t_on + 12e-6)
        rx_en[on] = 1.2
        wide[(t >= t_on + 1e-6) & (t < t_on + 8e-6)] = 1.2
        pos[on] = 0.2 * np.exp(-(t[on] - t_on) / taus[code])
    rows = np.column_stack([t, pos, t, -pos, t, wide, t, rx_en])
    np.savetxt(tmp_path / "settle.txt", rows)
    result = run_figures("settle", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["t_us_code2_pos"] == pytest.approx(1.5 * math.log(20), rel=0.01)
    assert figures["t_us_code0_neg"] == pytest.approx(0.5 * math.log(20), rel=0.01)
    assert figures["t_us"] == pytest.approx(1.5 * math.log(20), rel=0.01)


def test_figures_fail_on_a_missing_file(tmp_path):
    assert run_figures("ac_full", tmp_path).returncode == 1
    assert run_figures("nobench", tmp_path).returncode == 2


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
