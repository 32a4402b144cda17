import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import cpn_pick  # noqa: E402


def points(values):
    """{(tap, units, cpn): {bw, peak}} from {(tap, units, cpn): (bw, peak)}."""
    return {key: {"bw": bw, "peak": peak} for key, (bw, peak) in values.items()}


def test_pick_takes_the_widest_flat_code_worst_over_corners_and_ends():
    base = {(5, 15, 0): (20.0, 1.5), (5, 15, 1): (16.0, 0.5), (5, 15, 2): (14.0, 0.2)}
    slow = {(5, 15, 0): (10.0, 0.9), (5, 15, 1): (9.0, 0.55), (5, 15, 2): (9.5, 0.1)}
    for results in ({"tt": points(base), "ss": points(slow)}, {"ss": points(slow), "tt": points(base)}):
        (cpn, bw, peak), limit, met, _ = cpn_pick.pick(results)[(5, 4)]
        # code 0 peaks, code 1 is wider at tt but narrower at ss than code 2
        assert (cpn, met, limit) == (2, True, 0.6)
        assert bw[:2] == (9.5, "ss")


def test_pick_holds_both_ends_of_a_group():
    values = {(3, 4, 0): (12.0, 0.3), (3, 7, 0): (12.5, 0.95), (3, 4, 1): (11.0, 0.4), (3, 7, 1): (11.5, 0.5)}
    (cpn, bw, peak), limit, met, members = cpn_pick.pick({"tt": points(values)})[(3, 2)]
    assert (cpn, members, limit) == (1, [4, 7], 0.8)
    assert peak[:3] == (0.5, "tt", 7)


def test_pick_falls_back_to_the_least_peaking_and_says_so():
    values = {(2, 8, 0): (15.0, 2.0), (2, 8, 1): (14.0, 1.2), (2, 14, 0): (15.0, 2.0), (2, 14, 1): (14.0, 1.1)}
    (cpn, _, peak), _, met, _ = cpn_pick.pick({"tt": points(values)})[(2, 3)]
    assert (cpn, met, peak[0]) == (1, False, 1.2)


def test_a_code_missing_at_one_corner_is_not_taken():
    tt = points({(5, 15, 0): (20.0, 0.1), (5, 15, 1): (12.0, 0.1)})
    ss = points({(5, 15, 1): (10.0, 0.1)})
    (cpn, _, _), _, met, _ = cpn_pick.pick({"tt": tt, "ss": ss})[(5, 4)]
    assert (cpn, met) == (1, True)


def test_read_fails_on_a_missing_corner(tmp_path):
    with pytest.raises(SystemExit):
        cpn_pick.read(str(tmp_path), "tt")
    folder = tmp_path / "spec" / "cpn_search" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("nothing here\n")
    with pytest.raises(SystemExit):
        cpn_pick.read(str(tmp_path), "tt")


def test_read_takes_one_partial_run_and_refuses_two(tmp_path):
    folder = tmp_path / "spec" / "cpn_search" / "tt_first_run_31.0"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("bw_t5_n15_c3_mhz = 12.5\npeak_t5_n15_c3_db = 0.4\n")
    assert cpn_pick.read(str(tmp_path), "tt") == {(5, 15, 3): {"bw": 12.5, "peak": 0.4}}
    other = tmp_path / "spec" / "cpn_search" / "tt_first_run_17.0"
    other.mkdir(parents=True)
    (other / "post.log").write_text("bw_t3_n2_c0_mhz = 9.0\n")
    with pytest.raises(SystemExit):
        cpn_pick.read(str(tmp_path), "tt")
