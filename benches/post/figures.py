"""Prints the figures of one bench from the files its deck wrote: figures.py BENCH [FOLDER]."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, bandwidth, check_amplitude, converged_directly, crossing, emit, gain_error, hd3,
                     highpass_corner, period_mean, read_columns, settle_time, tone)

CODES = 11


def ac_response(folder, name):
    table = read_columns(os.path.join(folder, f"{name}.txt"), 2)
    return table[:, 0], table[:, 1]


def gain(folder):
    converged_directly(os.path.join(folder, "run.log"))
    table = read_columns(os.path.join(folder, "gain.txt"), 2 * CODES, min_rows=1)
    gains = {code: 20 * math.log10(table[0, 2 * code + 1]) for code in range(CODES)}
    worst, code = gain_error(gains)
    for k, value in gains.items():
        emit(f"gain_{k}", value)
    emit("worst_code", code)
    emit("err_db", worst)


def sweep(folder):
    converged_directly(os.path.join(folder, "run.log"))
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


def hd3_runs(folder, name, tags, check=True):
    """Third harmonic of each run, each at 0.8 Vpp differential out within 2% (unless check is False)."""
    converged_directly(os.path.join(folder, "run.log"))
    table = read_columns(os.path.join(folder, f"{name}.txt"), 2 * len(tags))
    t = table[:, 0]
    results = {}
    for i, tag in enumerate(tags):
        results[tag] = hd3(t, table[:, 2 * i + 1], 1e6, 2.5e-6, 3)
        if check:
            check_amplitude(results[tag][1], 0.8, 0.02, f"run {tag}")
    return results


def hd3_figures(folder):
    results = hd3_runs(folder, "hd3", "abd")
    emit("hd3_dbc", results["a"][0])
    emit("vout_vpp", results["a"][1])
    emit("hd3_hold_dbc", results["b"][0])
    # the offset loop's own share: the part of the third harmonic that the loop adds
    share = abs(results["a"][2][3] - results["b"][2][3]) / abs(results["a"][2][1])
    emit("hd3_loop_dbc", 20 * math.log10(max(share, 1e-12)))
    emit("hd3_code0_bw1_dbc", results["d"][0])
    emit("vout_code0_bw1_vpp", results["d"][1])


def hd3_codes(folder):
    results = hd3_runs(folder, "hd3_codes", [str(code) for code in range(CODES)])
    for code in range(CODES):
        emit(f"hd3_code{code}_dbc", results[str(code)][0])
    worst = max(range(CODES), key=lambda code: results[str(code)][0])
    emit("worst_code", worst)
    emit("hd3_worst_dbc", results[str(worst)][0])


UNITS = (1, 2, 3, 4)


def hd3_units(folder):
    """Code 10 at bw = 1 to 4: each stage's figures, then the worst once every output is at 0.8 Vpp."""
    tags = [str(units) for units in UNITS]
    results = hd3_runs(folder, "hd3_units", tags, check=False)
    for tag in tags:
        emit(f"hd3_bw{tag}_dbc", results[tag][0])
        emit(f"vout_bw{tag}_vpp", results[tag][1])
    for tag in tags:
        check_amplitude(results[tag][1], 0.8, 0.02, f"bw {tag}")
    worst = max(tags, key=lambda tag: results[tag][0])
    emit("worst_bw", int(worst))
    emit("hd3_worst_dbc", results[worst][0])


SETTLE_CASES = ("code10_pos", "code5_neg", "code2_neg", "code0_pos")


def supply():
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(vdd)


def settle(folder):
    cases = len(SETTLE_CASES)
    table = read_columns(os.path.join(folder, "settle.txt"), 2 * (2 * cases + 2))
    t = table[:, 0]
    column = lambda k: table[:, 2 * k + 1]
    wide, rx_en = column(2 * cases), column(2 * cases + 1)
    half = supply() / 2
    t_on = crossing(t, rx_en, half, rising=True)
    t_handover = crossing(t, wide, half, rising=False, after=t_on)
    worst_t, worst_handover = 0.0, 0.0
    for k, case in enumerate(SETTLE_CASES):
        outp, outn = column(2 * k), column(2 * k + 1)
        vod, vcm = outp - outn, (outp + outn) / 2 - half
        # settled once the offset is within 10 mV and the output common mode within 50 mV, to the end
        settled = max(settle_time(t, vod, t_on, 0.010), settle_time(t, vcm, t_on, 0.050))
        at_handover = abs(np.interp(t_handover, t, vod))
        emit(f"t_us_{case}", settled * 1e6)
        emit(f"handover_mv_{case}", at_handover * 1e3)
        worst_t = max(worst_t, settled)
        worst_handover = max(worst_handover, at_handover)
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
    table = read_columns(os.path.join(folder, "func.txt"), 8)
    t, vout, vin, vref = table[:, 0], table[:, 1], table[:, 3], table[:, 7]
    gain_of = lambda v, t0: 20 * math.log10(abs(tone(t, v, 1e6, t0, 2)[1]) / abs(tone(t, vin, 1e6, t0, 2)[1]))
    gains = {20.0: gain_of(vout, 8.8e-6), 14.0: gain_of(vout, 18.5e-6)}
    emit("gain_20_db", gains[20.0])
    emit("gain_14_db", gains[14.0])
    # the sequenced stage against one that was never powered down, at the same corner and code
    reference = gain_of(vref, 8.8e-6)
    emit("gain_ref_20_db", reference)
    emit("sequence_loss_db", reference - gains[20.0])
    emit("gain_err_db", max(abs(gains[n] - n) for n in gains))


STARTUP_CASES = ("g0_bw1", "g0_bw15", "g10_bw1", "g10_bw15")
STARTUP_FINAL_S = 1e-6


def startup_case(t, idd, cm, t_en):
    """Times from t_en until idd stays within 2% and cm within 20 mV of their values at the end."""
    final = t >= t[-1] - STARTUP_FINAL_S
    idd_end, cm_end = idd[final].mean(), cm[final].mean()
    if abs(cm_end) > 0.050:
        raise MeasureError(f"output common mode {cm_end * 1e3:.0f} mV from vdd/2 at the end: not started")
    t_idd = settle_time(t, idd - idd_end, t_en, 0.02 * abs(idd_end))
    t_cm = settle_time(t, cm - cm_end, t_en, 0.020)
    if t_en + max(t_idd, t_cm) > t[-1] - STARTUP_FINAL_S:
        raise MeasureError("settles inside the final window: the run is too short")
    return t_idd, t_cm, idd_end, cm_end


def startup(folder):
    table = read_columns(os.path.join(folder, "startup.txt"), 2 + 4 * len(STARTUP_CASES))
    t, en = table[:, 0], table[:, 1]
    t_en = crossing(t, en, 0.5 * en.max(), rising=True)
    worst, worst_case = -1.0, None
    for i, case in enumerate(STARTUP_CASES):
        idd, cm = table[:, 4 * i + 3], table[:, 4 * i + 5]
        try:
            t_idd, t_cm, idd_end, cm_end = startup_case(t, idd, cm, t_en)
        except MeasureError as error:
            raise MeasureError(f"{case}: {error}") from None
        emit(f"t_idd_us_{case}", t_idd * 1e6)
        emit(f"t_cm_us_{case}", t_cm * 1e6)
        emit(f"idd_off_ua_{case}", idd[0] * 1e6)
        emit(f"idd_ma_{case}", idd_end * 1e3)
        emit(f"cm_mv_{case}", cm_end * 1e3)
        if max(t_idd, t_cm) > worst:
            worst, worst_case = max(t_idd, t_cm), i
    emit("worst_case", worst_case)
    emit("t_us", worst * 1e6)


def foa_swing(folder):
    table = read_columns(os.path.join(folder, "foa_swing.txt"), 8)
    t = table[:, 0]
    for i, case in enumerate(("full", "unit")):
        dbc, vpp, _ = hd3(t, table[:, 4 * i + 1], 1e6, 4e-6, 4)
        side = table[(t >= 4e-6), 4 * i + 3]
        emit(f"hd3_dbc_{case}", dbc)
        emit(f"vout_vpp_{case}", vpp)
        emit(f"side_min_v_{case}", side.min())
        emit(f"side_max_v_{case}", side.max())


def cpn_search(folder):
    """Bandwidth and peaking of each Cpn code for each run of the search, in the order the deck ran them."""
    converged_directly(os.path.join(folder, "run.log"))
    runs = []
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 3 and fields[0] == "run":
                runs.append((int(float(fields[1])), int(float(fields[2]))))
    table = read_columns(os.path.join(folder, "cpn_search.txt"), 32)
    starts = [0] + [i for i in range(1, len(table)) if table[i, 0] < table[i - 1, 0]]
    if not runs or len(starts) != len(runs):
        raise MeasureError(f"{len(runs)} runs logged against {len(starts)} sweeps written")
    starts.append(len(table))
    for (tap, units), begin, end in zip(runs, starts, starts[1:]):
        chunk = table[begin:end]
        for cpn in range(16):
            try:
                bw, peak = bandwidth(chunk[:, 0], chunk[:, 2 * cpn + 1])
            except MeasureError:
                continue
            emit(f"bw_t{tap}_n{units}_c{cpn}_mhz", bw / 1e6)
            emit(f"peak_t{tap}_n{units}_c{cpn}_db", peak)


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


SECTIONS = (1, 2, 4, 8, 15)


def sections(folder):
    """Bandwidth, peaking and supply current of code 10 at each section count."""
    table = read_columns(os.path.join(folder, "sections.txt"), 2 * len(SECTIONS))
    currents = read_named(os.path.join(folder, "sections_idd.txt"))
    freq = table[:, 0]
    for i, units in enumerate(SECTIONS):
        bw, peak = bandwidth(freq, table[:, 2 * i + 1])
        name = f"idd_ma_{units}"
        if name not in currents:
            raise MeasureError(f"sections_idd.txt has no {name}")
        emit(f"bw_mhz_n{units}", bw / 1e6)
        emit(f"peak_db_n{units}", peak)
        emit(f"idd_ma_n{units}", currents[name])


NOISE_CODES = (10, 5, 0)
# a WCDMA channel is 3.84 MHz wide, so each zero-IF branch carries half of it
CHANNEL_HALF_HZ = 1.92e6


def band_rms(freq, density, f_low, f_high):
    """RMS of a noise density (per root hertz) over [f_low, f_high], trapezoids on the power density."""
    if np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise MeasureError("frequencies not rising or a density below zero")
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise MeasureError(f"{f_low:g} to {f_high:g} Hz lies outside the sweep")
    inside = (freq > f_low) & (freq < f_high)
    f = np.concatenate(([f_low], freq[inside], [f_high]))
    power = np.interp(f, freq, density ** 2)
    return math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(f)))


def noise_sweep(folder):
    table = read_columns(os.path.join(folder, "noise_sweep.txt"), 4 * len(NOISE_CODES))
    freq = table[:, 0]
    for i, code in enumerate(NOISE_CODES):
        vin, vout = table[:, 4 * i + 1], table[:, 4 * i + 3]
        emit(f"vn_nv_code{code}", 10 ** np.interp(6.0, np.log10(freq), np.log10(vin)) * 1e9)
        emit(f"vout_uv_code{code}", band_rms(freq, vout, freq[0], CHANNEL_HALF_HZ) * 1e6)


BENCHES = {
    "noise": noise,
    "noise_sweep": noise_sweep,
    "sections": sections,
    "gain": gain,
    "sweep": sweep,
    "ac_full": lambda folder: ac(folder, "ac_full"),
    "ac_min": lambda folder: ac(folder, "ac_min"),
    "hpf": hpf,
    "hd3": hd3_figures,
    "hd3_codes": hd3_codes,
    "hd3_units": hd3_units,
    "cpn_search": cpn_search,
    "settle": settle,
    "settle_tone": settle_tone,
    "func": func,
    "startup": startup,
    "foa_swing": foa_swing,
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
