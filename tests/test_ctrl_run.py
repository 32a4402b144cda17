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
