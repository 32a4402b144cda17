"""Datasheet curves from the tt runs of make datasheet: plot_datasheet.py FIGURE RUN_FOLDER PNG COMMIT.

FIGURE is sections, hd3, noise, offset or settle. RUN_FOLDER is the bench's folder under the run
(spec/BENCH/tt, or spec/offset for the mismatch samples).
"""

import io
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
from figures import CODES, NOISE_CODES, SECTIONS, SETTLE_CASES, read_named  # noqa: E402
from measure import MeasureError, read_columns  # noqa: E402

SIZE = (8, 5)
DPI = 100
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figures(folder, names):
    """The figures that a bench's post printed (post.log), each of `names` present."""
    figures = read_named(os.path.join(folder, "post.log"))
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{folder}/post.log has no {', '.join(missing)}")
    return figures


def read_samples(folder, name, count):
    """One printed figure of each mismatch sample, from tt_sample_1 to tt_sample_COUNT."""
    pattern = re.compile(rf"^{re.escape(name)} = ({NUMBER})$")
    values = []
    for sample in range(1, count + 1):
        log = os.path.join(folder, f"tt_sample_{sample}", "run.log")
        if not os.path.isfile(log):
            raise MeasureError(f"{log}: missing")
        with open(log, errors="replace") as handle:
            found = [float(m.group(1)) for m in map(pattern.match, (line.strip() for line in handle)) if m]
        if len(found) != 1:
            raise MeasureError(f"{log}: {len(found)} values of {name}, expected one")
        values.append(found[0])
    return np.array(values)


def caption(fig, bench, commit, extra=""):
    """Where the figure comes from, along its bottom edge."""
    text = (f"pga_stage at tt, pga_foa extracted from its layout, other blocks schematic\n"
            f"run: signoff sim signoff/pga.toml {bench} --corner tt{extra} on commit {commit} "
            f"(make datasheet, scripts/plot_datasheet.py)")
    fig.text(0.01, 0.01, text, fontsize=7, color="0.3")


def save_png(fig, png):
    """The figure as a 256-colour PNG, which keeps a line plot well under 100 kB."""
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(png, optimize=True)


def finish(fig, axis, png):
    axis.grid(True, which="both", linewidth=0.3)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save_png(fig, png)


def plot_sections(folder, png, commit):
    names = [f"{kind}_n{units}" for units in SECTIONS for kind in ("bw_mhz", "peak_db", "idd_ma")]
    figures = read_figures(folder, names)
    bw = [figures[f"bw_mhz_n{units}"] for units in SECTIONS]
    peak = [figures[f"peak_db_n{units}"] for units in SECTIONS]
    idd = [figures[f"idd_ma_n{units}"] for units in SECTIONS]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(SECTIONS, bw, "o-", color="tab:blue")
    for units, value, db in zip(SECTIONS, bw, peak):
        top.annotate(f"{value:.2f} MHz, {db:.2f} dB peaking", (units, value), textcoords="offset points",
                     xytext=(6, -12), fontsize=8)
    top.axhline(8, color="tab:red", linestyle=":", linewidth=1)
    top.text(9.2, 7.0, "bw_full limit 8 MHz at 15 units", fontsize=7, color="tab:red")
    top.axhline(0.4, color="tab:red", linestyle=":", linewidth=1)
    top.text(1.2, 0.8, "bw_min limit 0.4 MHz at 1 unit", fontsize=7, color="tab:red")
    top.set_ylabel("-3 dB bandwidth (MHz)")
    top.set_ylim(0, max(bw) * 1.2)
    top.grid(True, linewidth=0.3)
    bottom.plot(SECTIONS, idd, "s-", color="tab:green")
    for i, (units, value) in enumerate(zip(SECTIONS, idd)):
        bottom.annotate(f"{value:.3f} mA", (units, value), textcoords="offset points",
                        xytext=(6, 8 if i % 2 else -14), fontsize=8)
    bottom.set_ylabel("supply current (mA)")
    bottom.set_ylim(0, max(idd) * 1.25)
    bottom.set_xlabel("flexible op-amp units on (bw code at gain code 10, tap 5)")
    bottom.set_xticks(SECTIONS)
    bottom.set_xlim(0, 18.5)
    top.set_title("Bandwidth and supply current (operating point, bias input included) against units, 20 dB",
                  fontsize=10)
    caption(fig, "sections", commit)
    finish(fig, bottom, png)


def plot_hd3(folder, png, commit):
    names = [f"hd3_code{code}_dbc" for code in range(CODES)]
    figures = read_figures(folder, names)
    values = [figures[name] for name in names]
    fig, axis = plt.subplots(figsize=SIZE)
    codes = list(range(CODES))
    axis.plot(codes, values, "o-", color="tab:purple")
    for code, value in zip(codes, values):
        axis.annotate(f"{value:.1f}", (code, value), textcoords="offset points", xytext=(-10, 7), fontsize=8)
    axis.axhline(-40, color="tab:red", linestyle=":", linewidth=1)
    axis.text(0, -39, "limit -40 dBc", fontsize=7, color="tab:red")
    axis.axvspan(-0.5, 4.5, color="0.92")
    axis.text(0.2, -78, "input attenuator on (codes 0 to 4)", fontsize=7, color="0.3")
    axis.set_xticks(codes, [f"{c}\n{2 * c} dB" for c in codes], fontsize=8)
    axis.set_xlim(-0.5, CODES - 0.5)
    axis.set_ylim(-80, -35)
    axis.set_xlabel("gain code")
    axis.set_ylabel("HD3 (dBc)")
    axis.set_title("Third harmonic at 0.8 Vpp differential output, 1 MHz, full setting, offset loop on", fontsize=10)
    caption(fig, "hd3_codes", commit)
    finish(fig, axis, png)


def plot_noise(folder, png, commit):
    table = read_columns(os.path.join(folder, "noise_sweep.txt"), 4 * len(NOISE_CODES))
    names = [f"vn_nv_code{code}" for code in NOISE_CODES]
    figures = read_figures(folder, names)
    freq = table[:, 0]
    fig, axis = plt.subplots(figsize=SIZE)
    for i, code in enumerate(NOISE_CODES):
        axis.loglog(freq, table[:, 4 * i + 1] * 1e9,
                    label=f"code {code} ({2 * code} dB): {figures[f'vn_nv_code{code}']:.1f} nV/rtHz at 1 MHz")
    axis.axhline(15, color="tab:red", linestyle=":", linewidth=1)
    axis.text(1.2e3, 16, "stretch limit 15 nV/rtHz at 1 MHz, 20 dB", fontsize=7, color="tab:red")
    axis.axvline(1e6, color="0.5", linewidth=0.8)
    axis.set_xlim(freq[0], freq[-1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title("Input-referred noise, full setting, narrow offset loop (.noise, 100 ohm source noiseless)",
                   fontsize=10)
    axis.legend(fontsize=8, loc="upper right")
    caption(fig, "noise_sweep", commit)
    finish(fig, axis, png)


OFFSET_SAMPLES = 30


def plot_offset(folder, png, commit):
    values = read_samples(folder, "vos_mv", OFFSET_SAMPLES)
    mean, sigma = values.mean(), values.std(ddof=1)
    fig, axis = plt.subplots(figsize=SIZE)
    samples = np.arange(1, OFFSET_SAMPLES + 1)
    axis.plot(samples, values, "o", color="tab:blue")
    axis.axhline(mean, color="0.3", linewidth=0.8)
    for level in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axhline(level, color="tab:blue", linestyle="--", linewidth=0.8)
    for level in (-15, 15):
        axis.axhline(level, color="tab:red", linestyle=":", linewidth=1)
    axis.text(1, 13.5, "limit +-15 mV at 3 sigma", fontsize=7, color="tab:red")
    axis.text(1, mean + 3 * sigma + 0.4,
              f"mean {mean:.2f} mV, sigma {sigma:.2f} mV, mean +- 3 sigma {mean - 3 * sigma:.2f} to "
              f"{mean + 3 * sigma:.2f} mV", fontsize=8, color="tab:blue")
    axis.set_xlim(0, OFFSET_SAMPLES + 1)
    axis.set_ylim(-16, 16)
    axis.set_xlabel("mismatch sample (fixed seeds)")
    axis.set_ylabel("differential output offset (mV)")
    axis.set_title("Output offset over 30 mismatch samples, 20 dB, full setting, narrow offset loop", fontsize=10)
    caption(fig, "offset", commit, extra=" --samples 30")
    finish(fig, axis, png)


SETTLE_LABELS = ("code 10, +20 mV", "code 5, -20 mV", "code 2, -20 mV", "code 0, +20 mV")


def plot_settle(folder, png, commit):
    cases = len(SETTLE_CASES)
    table = read_columns(os.path.join(folder, "settle.txt"), 2 * (2 * cases + 2))
    names = [f"t_us_{case}" for case in SETTLE_CASES]
    figures = read_figures(folder, names)
    t = table[:, 0] * 1e6
    column = lambda k: table[:, 2 * k + 1]
    wide, rx_en = column(2 * cases), column(2 * cases + 1)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    top.plot(t, rx_en, color="0.2", label="rx_en")
    top.plot(t, wide, color="tab:orange", label="dc_wide (from pga_ctrl)")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="upper right")
    top.grid(True, linewidth=0.3)
    for k, (case, label) in enumerate(zip(SETTLE_CASES, SETTLE_LABELS)):
        vod = (column(2 * k) - column(2 * k + 1)) * 1e3
        bottom.plot(t, vod, linewidth=1, label=f"{label}: within 10 mV {figures[f't_us_{case}']:.2f} us after rx_en")
    for level in (-10, 10):
        bottom.axhline(level, color="tab:red", linestyle=":", linewidth=1)
    bottom.set_ylim(-60, 60)
    bottom.set_xlim(t[0], t[-1])
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("differential output (mV)")
    bottom.legend(fontsize=7, loc="upper right")
    top.set_title("Offset settling after receive-enable, pga_ctrl in d_cosim, each stage from power-down",
                  fontsize=10)
    caption(fig, "settle", commit)
    finish(fig, bottom, png)


PLOTS = {"sections": plot_sections, "hd3": plot_hd3, "noise": plot_noise, "offset": plot_offset,
         "settle": plot_settle}


def main(argv):
    if len(argv) != 5 or argv[1] not in PLOTS:
        print(f"usage: plot_datasheet.py {{{','.join(PLOTS)}}} RUN_FOLDER PNG COMMIT", file=sys.stderr)
        return 2
    try:
        PLOTS[argv[1]](argv[2], argv[3], argv[4])
    except MeasureError as error:
        print(f"plot_datasheet.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
