"""benches/ctrl/run.sh, the command of the ctrl_tb and ctrl_reset benches: a bench that does not
compile or prints no figure must end non-zero; a clean run prints its figures."""

import os
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RUN = os.path.join(ROOT, "benches", "ctrl", "run.sh")

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog not installed")


def run(tmp_path, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([RUN, *args], capture_output=True, text=True, env=env, timeout=300)


def test_reset_test_prints_its_figure(tmp_path):
    result = run(tmp_path, "ctrl_reset", "unknown")
    assert result.returncode == 0, result.stderr
    assert "unknown = 0" in result.stdout.splitlines()


def test_a_figure_not_printed_fails(tmp_path):
    result = run(tmp_path, "ctrl_reset", "unknown", "failures")
    assert result.returncode != 0
    assert "no figure failures" in result.stderr


def test_a_bench_that_does_not_compile_fails(tmp_path):
    assert run(tmp_path, "no_such_bench", "checks").returncode != 0


def test_bench_with_the_model_runs_clean(tmp_path):
    """ctrl_tb with the stage's model on pga_ctrl's outputs: no failure, the logic's 1731 checks and
    the pair's, and the model's figures as "name = number"; a model step that is not a whole even
    number of ps (one that could meet a clock edge) is refused."""
    result = run(tmp_path, "ctrl_tb", "checks", "failures")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines
    checks = [int(line.split(" = ")[1]) for line in lines if line.startswith("checks = ")]
    assert checks and checks[0] > 1731
    figures = dict(line.split(" = ") for line in lines if line.startswith("model_"))
    assert abs(float(figures["model_gain10_db"]) - 20.0) < 0.5
    assert abs(float(figures["model_gain0_db"])) < 0.5
    assert float(figures["model_clip_max_v"]) == 1.0
    odd = subprocess.run(["vvp", "-n", "ctrl_tb.vvp", "+dt_ps=333"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert odd.returncode != 0
    assert "whole even number of ps" in odd.stdout + odd.stderr
