"""Gain curves of every code and a results table, from the sweep bench's tt run: plot_sweep.py RUN_FOLDER OUT_FOLDER COMMIT."""

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
from measure import bandwidth, magnitude_at, read_columns  # noqa: E402
from plot_datasheet import save_png  # noqa: E402

CODES = 11


def main(run, out, commit):
    table = read_columns(os.path.join(run, "sweep.txt"), 2 * CODES)
    freq = table[:, 0]
    rows = []
    fig, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for code in range(CODES):
        mag = table[:, 2 * code + 1]
        bw, peak = bandwidth(freq, mag)
        gain = 20 * math.log10(magnitude_at(freq, mag, 200e3))
        rows.append((code, 2 * code, gain, bw / 1e6, peak))
        axis.semilogx(freq, [20 * math.log10(m) for m in mag], linewidth=1, label=f"code {code}",
                      color=plt.cm.viridis(0.9 * code / (CODES - 1)))
    axis.set_xlim(2e4, 2e8)
    axis.set_ylim(-10, 25)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Gain against frequency of every gain code, full setting, narrow offset loop", fontsize=10)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    axis.grid(True, which="both", linewidth=0.3)
    fig.text(0.01, 0.01, "pga_stage at tt, pga_foa extracted from its layout, other blocks schematic\n"
             f"run: signoff sim signoff/pga.toml sweep --corner tt on commit {commit} "
             "(make sim or make datasheet, scripts/plot_sweep.py)", fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save_png(fig, os.path.join(out, "gain_curves.png"))
    lines = ["| code | nominal (dB) | gain at 200 kHz (dB) | -3 dB bandwidth (MHz) | peaking (dB) |",
             "|---|---|---|---|---|"]
    lines += [f"| {c} | {n} | {g:.2f} | {b:.2f} | {p:.2f} |" for c, n, g, b, p in rows]
    text = "\n".join(lines) + "\n"
    with open(os.path.join(out, "sweep_tt.md"), "w") as handle:
        handle.write("The stage at tt with pga_foa extracted from its layout (other blocks schematic), full setting, "
                     f"from `signoff sim signoff/pga.toml sweep --corner tt` on commit {commit}; written by "
                     "scripts/plot_sweep.py (`make sim` or `make datasheet`).\n\n" + text)
    print(text)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_sweep.py RUN_FOLDER OUT_FOLDER COMMIT")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
