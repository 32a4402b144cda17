"""pga_ctrl through d_cosim, its bridges and the kit's buffers, checked against known counts."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
CLOCK = 38.46e-9


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    vvp = os.path.join(ROOT, "build", "ctrl", "pga_ctrl.vvp")
    assert os.path.isfile(vvp), "build the logic first (make ctrl)"
    folder = tmp_path_factory.mktemp("ctrl_wiring")
    shutil.copy(os.path.join(PDK, "libs.tech", "ngspice", ".spiceinit"), folder)
    # ngspice lowercases the model's sim_args, so the compiled logic is copied beside the deck under a
    # lower-case name: a clone under a path with capitals would otherwise leave d_cosim without its file
    shutil.copy(vvp, folder / "pga_ctrl.vvp")
    with open(os.path.join(ROOT, "stage", "pga_ctrl_io.spice")) as handle:
        io = handle.read()
    if "$ROOT/build/ctrl/pga_ctrl.vvp" not in io:
        raise AssertionError("stage/pga_ctrl_io.spice no longer names $ROOT/build/ctrl/pga_ctrl.vvp")
    io = io.replace("$ROOT/build/ctrl/pga_ctrl.vvp", "pga_ctrl.vvp")
    (folder / "pga_ctrl_io.spice").write_text(io)
    with open(os.path.join(ROOT, "tests", "cases", "ctrl_wiring.sp")) as handle:
        deck = handle.read().replace("../../stage/pga_ctrl_io.spice", "pga_ctrl_io.spice")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(PDK))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    values = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def test_enable_follows_rx_en_after_the_synchroniser(figures):
    # rx_en rises at 0.2 us: two synchroniser clocks and the output register
    assert 0.2e-6 + 2 * CLOCK < figures["t_en"] < 0.2e-6 + 4 * CLOCK


def test_integrator_reset_spans_the_power_up_count(figures):
    # POWERUP_CYCLES = 69, and the clock that leaves OFF
    assert figures["rst_clocks"] == pytest.approx(70, abs=0.2)


def test_wide_phase_lasts_wide_cnt_clocks_and_restarts_on_a_gain_step(figures):
    assert figures["wide_clocks"] == pytest.approx(10, abs=0.2)
    assert figures["wide2_clocks"] == pytest.approx(10, abs=0.2)


def test_gain_clamps_at_code_10_and_decodes_the_tap_one_hot(figures):
    # code 10 is tap 5, code 7 is tap 2, neither attenuated
    assert figures["tap5_at2"] > 1.1 and figures["tap4_at2"] < 0.1
    assert figures["tap2_at4"] > 1.1 and figures["tap5_at4"] < 0.1
    assert figures["att_at4"] < 0.1


def test_code_7_needs_three_units(figures):
    assert figures["sec0_at4"] > 1.1 and figures["sec1_at4"] > 1.1
