import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from measure import MeasureError  # noqa: E402
from figures import band_rms  # noqa: E402
from plot_datasheet import read_figures, read_samples  # noqa: E402


def run(script, *args, env=None):
    return subprocess.run([sys.executable, os.path.join(ROOT, *script.split("/")), *map(str, args)],
                          capture_output=True, text=True, env=env)


def figures_of(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


# post output and mismatch samples

def test_read_figures_of_a_known_post(tmp_path):
    (tmp_path / "post.log").write_text("hd3_code0_dbc = -60.1063\nworst_code = 5\n")
    figures = read_figures(str(tmp_path), ["hd3_code0_dbc"])
    assert figures["hd3_code0_dbc"] == pytest.approx(-60.1063)
    assert figures["worst_code"] == 5


def test_read_figures_fails_on_a_missing_garbled_or_short_post(tmp_path):
    with pytest.raises(MeasureError):
        read_figures(str(tmp_path), ["a"])
    (tmp_path / "post.log").write_text("a = 1\nTraceback (most recent call last):\n")
    with pytest.raises(MeasureError):
        read_figures(str(tmp_path), ["a"])
    (tmp_path / "post.log").write_text("a = 1\n")
    with pytest.raises(MeasureError):
        read_figures(str(tmp_path), ["a", "b"])


def write_samples(folder, values):
    for sample, value in enumerate(values, 1):
        run_folder = folder / f"tt_sample_{sample}"
        run_folder.mkdir()
        (run_folder / "run.log").write_text(f"Circuit: offset\n\nvos_mv = {value:.10e}\ncm_mv = 5.958e+02\n")


def test_read_samples_in_order(tmp_path):
    write_samples(tmp_path, [-0.3057366402, 1.25, 2e-3])
    assert read_samples(str(tmp_path), "vos_mv", 3) == pytest.approx([-0.3057366402, 1.25, 2e-3])


def test_read_samples_fails_on_a_missing_or_garbled_sample(tmp_path):
    write_samples(tmp_path, [0.1, 0.2])
    with pytest.raises(MeasureError):
        read_samples(str(tmp_path), "vos_mv", 3)
    (tmp_path / "tt_sample_2" / "run.log").write_text("vos_mv = x\n")
    with pytest.raises(MeasureError):
        read_samples(str(tmp_path), "vos_mv", 2)
    (tmp_path / "tt_sample_2" / "run.log").write_text("vos_mv = 1\nvos_mv = 2\n")
    with pytest.raises(MeasureError):
        read_samples(str(tmp_path), "vos_mv", 2)


# the new benches' posts

def test_band_rms_of_a_white_and_a_sloped_density():
    freq = np.logspace(3, 8, 501)
    assert band_rms(freq, np.full_like(freq, 10e-9), 1e3, 1.92e6) == pytest.approx(10e-9 * math.sqrt(1.92e6 - 1e3),
                                                                                 rel=1e-6)
    # density rising as sqrt(f): power f, so the integral is (f2^2 - f1^2) / 2
    rms = band_rms(freq, 1e-9 * np.sqrt(freq / 1e3), 1e3, 1e6)
    assert rms == pytest.approx(1e-9 * math.sqrt((1e6 ** 2 - 1e3 ** 2) / 2 / 1e3), rel=1e-3)
    with pytest.raises(MeasureError):
        band_rms(freq, np.ones_like(freq), 1e2, 1e6)


def test_noise_sweep_figures_of_a_known_run(tmp_path):
    freq = np.logspace(3, 8, 51)
    columns = []
    for vin, gain in ((20e-9, 10.0), (30e-9, 10 ** 0.5), (80e-9, 1.0)):
        columns += [freq, np.full_like(freq, vin), freq, np.full_like(freq, vin * gain)]
    np.savetxt(tmp_path / "noise_sweep.txt", np.column_stack(columns))
    result = run("benches/post/figures.py", "noise_sweep", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["vn_nv_code10"] == pytest.approx(20, rel=1e-4)
    assert figures["vn_nv_code0"] == pytest.approx(80, rel=1e-4)
    assert figures["vout_uv_code10"] == pytest.approx(200e-9 * math.sqrt(1.92e6 - 1e3) * 1e6, rel=1e-4)
    assert figures["vout_uv_code5"] == pytest.approx(30e-9 * 10 ** 0.5 * math.sqrt(1.92e6 - 1e3) * 1e6, rel=1e-4)
    (tmp_path / "noise_sweep.txt").write_text("1 2 3\n")
    assert run("benches/post/figures.py", "noise_sweep", tmp_path).returncode == 1


def test_sections_figures_of_a_known_run(tmp_path):
    freq = np.logspace(4.3, 8.3, 161)
    corners = (4e6, 5e6, 6e6, 7e6, 8e6)
    columns = []
    for corner in corners:
        columns += [freq, 10 / np.sqrt(1 + (freq / corner) ** 2)]
    np.savetxt(tmp_path / "sections.txt", np.column_stack(columns))
    (tmp_path / "sections_idd.txt").write_text(
        "idd_ma_1 = 0.5\nidd_ma_2 = 0.6\nidd_ma_4 = 0.7\nidd_ma_8 = 0.8\nidd_ma_15 = 1.0\n")
    result = run("benches/post/figures.py", "sections", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["bw_mhz_n1"] == pytest.approx(4, rel=0.01)
    assert figures["bw_mhz_n15"] == pytest.approx(8, rel=0.01)
    assert figures["idd_ma_n8"] == pytest.approx(0.8)
    (tmp_path / "sections_idd.txt").write_text("idd_ma_1 = 0.5\n")
    assert run("benches/post/figures.py", "sections", tmp_path).returncode == 1


# the plots themselves

def test_offset_plot_from_known_samples(tmp_path):
    runs = tmp_path / "offset"
    runs.mkdir()
    write_samples(runs, np.linspace(-1, 1, 30))
    png = tmp_path / "offset.png"
    result = run("scripts/plot_datasheet.py", "offset", runs, png, "abc1234")
    assert result.returncode == 0, result.stderr
    assert png.stat().st_size > 1000


def test_plot_fails_on_a_missing_run(tmp_path):
    for figure in ("sections", "hd3", "noise", "offset", "settle"):
        assert run("scripts/plot_datasheet.py", figure, tmp_path, tmp_path / "x.png", "abc1234").returncode == 1
    assert run("scripts/plot_datasheet.py", "gain", tmp_path, tmp_path / "x.png", "abc1234").returncode == 2


def test_sweep_table_of_a_known_run(tmp_path):
    freq = np.logspace(4.3, 8.3, 161)
    columns = []
    for code in range(11):
        columns += [freq, 10 ** (code / 10) / np.sqrt(1 + (freq / ((20 - code) * 1e6)) ** 2)]
    np.savetxt(tmp_path / "sweep.txt", np.column_stack(columns))
    result = run("scripts/plot_sweep.py", tmp_path, tmp_path, "abc1234")
    assert result.returncode == 0, result.stderr
    table = (tmp_path / "sweep_tt.md").read_text()
    assert "commit abc1234" in table
    assert "| 3 | 6 | 6.00 | 17.00 | 0.00 |" in table
    assert (tmp_path / "gain_curves.png").stat().st_size > 1000
    (tmp_path / "sweep.txt").write_text("1 2\n")
    assert run("scripts/plot_sweep.py", tmp_path, tmp_path, "abc1234").returncode != 0
