"""Figures of the stage benches, from the data files that the decks write with wrdata."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, columns, min_rows=2):
    """Numeric table of a wrdata file; every row must have exactly `columns` numbers."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return table


def _log_crossing(f1, f2, m1, m2, level):
    """Frequency between two points where the magnitude meets level, interpolated on log axes."""
    x1, x2 = math.log10(f1), math.log10(f2)
    y1, y2 = math.log10(m1), math.log10(m2)
    y = math.log10(level)
    return 10 ** (x1 + (y - y1) * (x2 - x1) / (y2 - y1))


def magnitude_at(freq, mag, f):
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:g} Hz lies outside the sweep")
    return 10 ** np.interp(math.log10(f), np.log10(freq), np.log10(mag))


def bandwidth(freq, mag, f_ref=200e3):
    """-3 dB frequency above f_ref and peaking above the gain at f_ref (dB, at least 0)."""
    if np.any(np.diff(freq) <= 0) or np.any(mag <= 0):
        raise MeasureError("sweep not rising or magnitude not positive")
    ref = magnitude_at(freq, mag, f_ref)
    level = ref / math.sqrt(2)
    above = np.nonzero(freq > f_ref)[0]
    peak_db = max(0.0, 20 * math.log10(mag[above].max() / ref))
    for i in above:
        if mag[i] < level:
            f_prev = max(freq[i - 1], f_ref)
            m_prev = mag[i - 1] if freq[i - 1] >= f_ref else ref
            return _log_crossing(f_prev, freq[i], m_prev, mag[i], level), peak_db
    raise MeasureError("the response never falls 3 dB within the sweep")


def highpass_corner(freq, mag, f_ref=200e3):
    """-3 dB frequency below f_ref, walking down from f_ref."""
    if np.any(np.diff(freq) <= 0) or np.any(mag <= 0):
        raise MeasureError("sweep not rising or magnitude not positive")
    ref = magnitude_at(freq, mag, f_ref)
    level = ref / math.sqrt(2)
    below = np.nonzero(freq < f_ref)[0]
    for i in below[::-1]:
        if mag[i] < level:
            f_next = min(freq[i + 1], f_ref)
            m_next = mag[i + 1] if freq[i + 1] <= f_ref else ref
            return _log_crossing(freq[i], f_next, mag[i], m_next, level)
    raise MeasureError("the response never falls 3 dB below the reference within the sweep")


def gain_error(gains_db, step_db=2.0):
    """Worst absolute error of gain code k against k*step_db, and the code where it is."""
    if not gains_db:
        raise MeasureError("no gain codes")
    errors = {code: gain - step_db * code for code, gain in gains_db.items()}
    worst = max(errors, key=lambda code: abs(errors[code]))
    return abs(errors[worst]), worst


def uniform(t, v, t0, t1, points):
    """Samples of v on a uniform grid of `points` over [t0, t1)."""
    if t[0] > t0 or t[-1] < t1 or np.any(np.diff(t) < 0):
        raise MeasureError("the waveform does not cover the window")
    grid = t0 + (t1 - t0) * np.arange(points) / points
    return grid, np.interp(grid, t, v)


def tone(t, v, f, t0, periods, points_per_period=256):
    """Complex amplitude of harmonics 1..5 of f over whole periods from t0 (peak volts)."""
    t1 = t0 + periods / f
    points = periods * points_per_period
    _, samples = uniform(t, v, t0, t1, points)
    spectrum = np.fft.rfft(samples) / points * 2
    return {h: spectrum[h * periods] for h in range(1, 6)}


def hd3(t, v, f, t0, periods):
    """Third harmonic in dBc and peak-to-peak amplitude of the fundamental."""
    harmonics = tone(t, v, f, t0, periods)
    first = abs(harmonics[1])
    if first == 0:
        raise MeasureError("no fundamental")
    third = max(abs(harmonics[3]), 1e-12 * first)
    return 20 * math.log10(third / first), 2 * first, harmonics


def settle_time(t, v, t_start, tolerance):
    """Time after t_start from which |v| stays within tolerance to the end of the run."""
    outside = np.nonzero((t >= t_start) & (np.abs(v) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"still {v[-1] * 1e3:.1f} mV at the end of the run")
    # crossing back inside, interpolated
    t_a, t_b = t[last], t[last + 1]
    v_a, v_b = abs(v[last]), abs(v[last + 1])
    t_in = t_a + (v_a - tolerance) * (t_b - t_a) / (v_a - v_b)
    return t_in - t_start


def period_mean(t, v, f, t0, points_per_period=200):
    """Mean of v over whole periods of f, on a uniform grid from t0; times are the windows' centres.

    The one-period mean is taken twice (a triangle over two periods): a single one leaves a ripple at f
    of about the tone's amplitude times its phase drift per radian of the tone, which would read as offset.
    """
    period = 1.0 / f
    if t[0] > t0 or t[-1] < t0 + 3 * period or np.any(np.diff(t) < 0):
        raise MeasureError("the waveform does not cover three periods from the start")
    step = period / points_per_period
    grid = t0 + step * np.arange(int((t[-1] - t0) / step) + 1)
    means = np.interp(grid, t, v)
    for _ in range(2):
        # each window holds exactly one period of samples
        sums = np.cumsum(np.concatenate(([0.0], means)))
        means = (sums[points_per_period:] - sums[:-points_per_period]) / points_per_period
    centres = grid[:len(means)] + period - step
    return centres, means


def crossing(t, v, level, rising=True, after=0.0):
    """First time after `after` at which v crosses level in the given direction."""
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return t[i - 1] + (t[i] - t[i - 1]) * a / (a - b)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def check_amplitude(value, target, tolerance, what):
    """Fails unless value lies within tolerance (a share) of target."""
    if not abs(value - target) <= tolerance * abs(target):
        raise MeasureError(f"{what}: {value:.4g} is more than {tolerance:.0%} from {target:g}")


def converged_directly(log):
    """Fails where ngspice's log shows that an operating point fell back to a transient one."""
    if not os.path.isfile(log):
        raise MeasureError(f"{log}: missing")
    with open(log, errors="replace") as handle:
        for line in handle:
            if "transient op started" in line.lower():
                raise MeasureError(f"{log}: an operating point fell back to a transient one")


def emit(name, value):
    print(f"{name} = {value:.6g}")
