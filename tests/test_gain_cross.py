import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))

import gain_cross  # noqa: E402
from measure import MeasureError  # noqa: E402

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
TT_HEADER = f"""* tt
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4 rshunt=1e12
.temp 27
.param vdd=1.2
"""
SS_BCS_HOT, FF_WCS_COLD = gain_cross.CROSSINGS


def test_header_takes_the_crossing_lines():
    text = gain_cross.crossing_header(TT_HEADER, SS_BCS_HOT)
    lines = text.splitlines()
    assert f".lib {MODELS}/cornerMOSlv.lib mos_ss" in lines
    assert f".lib {MODELS}/cornerMOShv.lib mos_ss" in lines
    assert f".lib {MODELS}/cornerDIO.lib dio_ss" in lines
    assert f".lib {MODELS}/cornerRES.lib res_bcs" in lines
    assert f".lib {MODELS}/cornerCAP.lib cap_bcs" in lines
    assert f".lib {MODELS}/cornerHBT.lib hbt_wcs" in lines
    assert ".temp 85" in lines and ".param vdd=1.08" in lines
    assert not any(word in text for word in ("mos_tt", "res_typ", "cap_typ", ".temp 27", "vdd=1.2"))
    assert f".include {MODELS}/sg13g2_bondpad.lib" in lines


def test_header_of_the_other_crossing():
    lines = gain_cross.crossing_header(TT_HEADER, FF_WCS_COLD).splitlines()
    assert f".lib {MODELS}/cornerMOSlv.lib mos_ff" in lines
    assert f".lib {MODELS}/cornerRES.lib res_wcs" in lines
    assert f".lib {MODELS}/cornerCAP.lib cap_wcs" in lines
    assert f".lib {MODELS}/cornerHBT.lib hbt_bcs" in lines
    assert ".temp -20" in lines and ".param vdd=1.32" in lines


@pytest.mark.parametrize("dropped", ["cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib", ".temp", ".param vdd"])
def test_header_without_a_corner_line_fails(dropped):
    header = "\n".join(line for line in TT_HEADER.splitlines() if dropped not in line)
    with pytest.raises(MeasureError):
        gain_cross.crossing_header(header, SS_BCS_HOT)


def test_header_with_a_line_twice_fails():
    with pytest.raises(MeasureError):
        gain_cross.crossing_header(TT_HEADER + ".temp 85\n", SS_BCS_HOT)


def test_header_with_vdd_elsewhere_fails():
    with pytest.raises(MeasureError):
        gain_cross.crossing_header(TT_HEADER + ".param vdd=1.2 vcm=0.6\n", SS_BCS_HOT)


def write_gains(path, gains_db):
    fields = []
    for value in gains_db:
        fields += ["2.000000e+05", f"{10 ** (value / 20):.9e}"]
    path.write_text(" ".join(fields) + "\n")


def test_gain_figures_of_a_known_table(tmp_path):
    gains = [2.0 * k for k in range(11)]
    gains[7] += 0.3
    gains[2] -= 0.6
    write_gains(tmp_path / "gain.txt", gains)
    read, signed, code = gain_cross.gain_figures(str(tmp_path / "gain.txt"))
    assert read[7] == pytest.approx(14.3, abs=1e-6)
    assert signed == pytest.approx(-0.6, abs=1e-6) and code == 2


def test_gain_figures_see_a_gain_twice_too_high(tmp_path):
    gains = [2.0 * k for k in range(11)]
    gains[10] += 20 * math.log10(2)
    write_gains(tmp_path / "gain.txt", gains)
    _, signed, code = gain_cross.gain_figures(str(tmp_path / "gain.txt"))
    assert signed == pytest.approx(6.0206, abs=1e-3) and code == 10


def test_gain_figures_fail_on_a_missing_or_short_file(tmp_path):
    with pytest.raises(MeasureError):
        gain_cross.gain_figures(str(tmp_path / "gain.txt"))
    (tmp_path / "gain.txt").write_text("2.0e5 1.0 2.0e5 1.2\n")
    with pytest.raises(MeasureError):
        gain_cross.gain_figures(str(tmp_path / "gain.txt"))
    (tmp_path / "gain.txt").write_text(" ".join(["2.0e5", "nan"] * 11) + "\n")
    with pytest.raises(MeasureError):
        gain_cross.gain_figures(str(tmp_path / "gain.txt"))


def test_gain_figures_fail_on_a_zero_gain(tmp_path):
    write_gains(tmp_path / "gain.txt", [2.0 * k for k in range(11)])
    text = (tmp_path / "gain.txt").read_text().split()
    text[11] = "0"
    (tmp_path / "gain.txt").write_text(" ".join(text) + "\n")
    with pytest.raises(MeasureError):
        gain_cross.gain_figures(str(tmp_path / "gain.txt"))


def test_worst_crossing_in_both_orders():
    assert gain_cross.worst_crossing({"a": -0.72, "b": 0.62}) == ("a", -0.72)
    assert gain_cross.worst_crossing({"b": 0.62, "a": -0.72}) == ("a", -0.72)
    assert gain_cross.worst_crossing({"a": 0.30, "b": -0.41}) == ("b", -0.41)
    with pytest.raises(MeasureError):
        gain_cross.worst_crossing({})
