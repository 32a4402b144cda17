"""Prints the figures of one bench from the files its deck wrote: figures.py BENCH [FOLDER]."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, bandwidth, crossing, emit, gain_error, hd3, highpass_corner,
                     period_mean, read_columns, settle_time, tone)

CODES = 11


def ac_response(folder, name):
    table = read_columns(os.path.join(folder, f"{name}.txt"), 2)
    return table[:, 0], table[:, 1]


def gain(folder):
    table = read_columns(os.path.join(folder, "gain.txt"), 2 * CODES, min_rows=1)
    gains = {code: 20 * math.log10(table[0, 2 * code + 1]) for code in range(CODES)}
    worst, code = gain_error(gains)
    for k, value in gains.items():
        emit(f"gain_{k}", value)
    emit("worst_code", code)
    emit("err_db", worst)


def sweep(folder):
    table = read_columns(os.path.join(folder, "sweep.txt"), 2 * CODES)
    freq = table[:, 0]
    for code in range(CODES):
        mag = table[:, 2 * code + 1]
        bw, peak = bandwidth(freq, mag)
        emit(f"bw_mhz_{code}", bw / 1e6)
        emit(f"peak_db_{code}", peak)


def ac(folder, name):
    freq, mag = ac_response(folder, name)
    bw, peak = bandwidth(freq, mag)
    emit("gain_db", 20 * math.log10(np.interp(math.log10(200e3), np.log10(freq), mag)))
    emit("bw_mhz", bw / 1e6)
    emit("peak_db", peak)


def hpf(folder):
    freq, mag = ac_response(folder, "hpf")
    emit("f_khz", highpass_corner(freq, mag) / 1e3)


def hd3_figures(folder):
    table = read_columns(os.path.join(folder, "hd3.txt"), 8)
    t = table[:, 0]
    runs = {name: table[:, 2 * i + 1] for i, name in enumerate("abcd")}
    results = {name: hd3(t, v, 1e6, 3e-6, 4) for name, v in runs.items()}
    emit("hd3_dbc", results["a"][0])
    emit("vout_vpp", results["a"][1])
    emit("hd3_hold_dbc", results["b"][0])
    # the offset loop's own share: the part of the third harmonic that the loop adds
    share = abs(results["a"][2][3] - results["b"][2][3]) / abs(results["a"][2][1])
    emit("hd3_loop_dbc", 20 * math.log10(max(share, 1e-12)))
    emit("hd3_code0_dbc", results["c"][0])
    emit("vout_code0_vpp", results["c"][1])
    emit("hd3_code0_bw1_dbc", results["d"][0])
    emit("vout_code0_bw1_vpp", results["d"][1])


def settle(folder):
    table = read_columns(os.path.join(folder, "settle.txt"), 8)
    t = table[:, 0]
    offsets = {"pos": table[:, 1], "neg": table[:, 3]}
    wide, rx_en = table[:, 5], table[:, 7]
    level = 0.5 * rx_en.max()
    worst_t, worst_handover = 0.0, 0.0
    start = 0.0
    for code in (10, 2, 0):
        t_on = crossing(t, rx_en, level, rising=True, after=start)
        t_off = crossing(t, rx_en, level, rising=False, after=t_on)
        window = (t >= t_on) & (t <= t_off)
        t_handover = crossing(t, wide, level, rising=False, after=t_on)
        if t_handover > t_off:
            raise MeasureError(f"the wide phase of code {code} outlasts its receive period")
        for sign, v in offsets.items():
            settled = settle_time(t[window], v[window], t_on, 0.010)
            emit(f"t_us_code{code}_{sign}", settled * 1e6)
            worst_t = max(worst_t, settled)
            at_handover = abs(np.interp(t_handover, t, v))
            emit(f"handover_mv_code{code}_{sign}", at_handover * 1e3)
            worst_handover = max(worst_handover, at_handover)
        start = t_off
    emit("handover_mv", worst_handover * 1e3)
    emit("t_us", worst_t * 1e6)


TONE_HZ = 1e6
TONE_VPP = 0.8


def settle_tone(folder):
    """Offset settling with a full-scale tone: the output's mean over whole tone periods, worst phase."""
    table = read_columns(os.path.join(folder, "settle_tone.txt"), 12)
    t = table[:, 0]
    wide, rx_en = table[:, 9], table[:, 11]
    level = 0.5 * rx_en.max()
    t_on = crossing(t, rx_en, level, rising=True)
    t_handover = crossing(t, wide, level, rising=False, after=t_on)
    if t_handover > t[-1] - 5 / TONE_HZ:
        raise MeasureError("the run ends too soon after the hand-over")
    worst_t, worst_after, least_vpp = 0.0, 0.0, float("inf")
    for phase in range(4):
        v = table[:, 2 * phase + 1]
        vpp = 2 * abs(tone(t, v, TONE_HZ, t[-1] - 3 / TONE_HZ, 2)[1])
        if abs(vpp - TONE_VPP) > 0.15 * TONE_VPP:
            raise MeasureError(f"phase {phase}: the tone is {vpp:.3f} Vpp, not full scale")
        least_vpp = min(least_vpp, vpp)
        centres, means = period_mean(t, v, TONE_HZ, t_on)
        settled = settle_time(centres, means, t_on, 0.010)
        after = np.abs(means[centres >= t_handover]).max()
        emit(f"t_us_phase{phase}", settled * 1e6)
        emit(f"after_mv_phase{phase}", after * 1e3)
        worst_t = max(worst_t, settled)
        worst_after = max(worst_after, after)
    emit("handover_us", (t_handover - t_on) * 1e6)
    emit("vout_vpp", least_vpp)
    emit("after_mv", worst_after * 1e3)
    emit("t_us", worst_t * 1e6)


def func(folder):
    table = read_columns(os.path.join(folder, "func.txt"), 6)
    t, vout, vin = table[:, 0], table[:, 1], table[:, 3]
    gains = {}
    for nominal, t0 in ((20.0, 8.8e-6), (14.0, 18.5e-6)):
        out = abs(tone(t, vout, 1e6, t0, 2)[1])
        inp = abs(tone(t, vin, 1e6, t0, 2)[1])
        gains[nominal] = 20 * math.log10(out / inp)
    emit("gain_20_db", gains[20.0])
    emit("gain_14_db", gains[14.0])
    emit("gain_err_db", max(abs(gains[n] - n) for n in gains))


def read_named(path):
    """'name = value' lines, as ngspice's print writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, sep, value = line.rpartition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a 'name = value' line") from None
            if not sep:
                raise MeasureError(f"{path}:{number}: not a 'name = value' line")
    return values


BOLTZMANN = 1.380649e-23
BLOCKS = ("xota", "xfoa", "xrnet", "xdcoc", "xbias")


def noise(folder):
    parts = read_named(os.path.join(folder, "noise_parts.txt"))
    total_in = parts.get("inoise_spectrum")
    total_out = parts.get("onoise_spectrum")
    if not total_in or not total_out:
        raise MeasureError("noise_parts.txt has no total")
    gain = total_out / total_in
    # a device's own entry is the largest of its entries: its parts add up to it in power
    devices = {}
    for name, value in parts.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):].rsplit(".", 1)[0]
        devices[device] = max(devices.get(device, 0.0), value)
    blocks = {block: 0.0 for block in BLOCKS}
    blocks["other"] = 0.0
    for device, value in devices.items():
        path = device.split(".")
        block = next((b for b in BLOCKS if b in path), "other")
        blocks[block] += value * value
    for block, power in blocks.items():
        emit(f"vn_{block.lstrip('x')}_nv", math.sqrt(power) / gain * 1e9)
    lone = read_named(os.path.join(folder, "noise_lone.txt"))
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    expected = math.sqrt(4 * BOLTZMANN * (float(temp) + 273.15) * lone["rlone_ohm"])
    emit("rppd_nv", lone["rppd_nv"])
    emit("rppd_4ktr_nv", expected * 1e9)


BENCHES = {
    "noise": noise,
    "gain": gain,
    "sweep": sweep,
    "ac_full": lambda folder: ac(folder, "ac_full"),
    "ac_min": lambda folder: ac(folder, "ac_min"),
    "hpf": hpf,
    "hd3": hd3_figures,
    "settle": settle,
    "settle_tone": settle_tone,
    "func": func,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"figures.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
