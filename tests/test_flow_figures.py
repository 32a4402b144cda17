"""The report reading of the ctrl_flow bench (flow/flow_figures.py): a known answer, and every
missing or garbled report an error rather than a figure."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "ctrl_flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_figures  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def known():
    return [case("drc_two.rpt"), case("route_two.log"), case("klayout_three.lyrdb"),
            case("sta_slow.log"), case("sta_fast.log")]


def figures(paths):
    return flow_figures.figures(paths[0], paths[1], paths[2], paths[3:])


def test_known_answer():
    values = figures(known())
    # two router entries, the one net of the last antenna check (not the first check's, not pins),
    # and KLayout's spacing item; its two density items are left out
    assert values["drc_violations"] == 2
    assert values["antenna_nets"] == 1
    assert values["klayout_items"] == 1
    assert values["density_items"] == 2
    assert values["violations"] == 4
    # the worst of the two corners: setup at the slow one, hold at the fast one
    assert values["setup_slack_ns"] == pytest.approx(28.020)
    assert values["hold_slack_ns"] == pytest.approx(-0.123)


def test_command_prints_the_figures():
    run = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow_figures.py"), *known()],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert "violations = 4" in lines
    assert "setup_slack_ns = 28.020" in lines
    assert "hold_slack_ns = -0.123" in lines


def test_clean_route_reads_zero(tmp_path):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n"
                   "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")
    # KLayout's report with its density items only
    text = open(case("klayout_three.lyrdb")).read()
    start = text.index("  <item>")
    lyrdb = tmp_path / "6_drc.lyrdb"
    lyrdb.write_text(text[:start] + text[text.index("</item>", start) + len("</item>\n"):])
    values = flow_figures.figures(str(drc), str(log), str(lyrdb), [case("sta_slow.log")])
    assert values["density_items"] == 2
    assert values["violations"] == 0
    assert values["hold_slack_ns"] == pytest.approx(0.292)


def garble(tmp_path, index, text):
    paths = known()
    bad = tmp_path / os.path.basename(paths[index])
    bad.write_text(text)
    paths[index] = str(bad)
    return paths


@pytest.mark.parametrize("index, text", [
    (0, "Error: the router stopped\n"),                                   # not a DRC report
    (0, "violation type: Short\ngarbage\n"),                              # an entry broken off
    (1, "[INFO DRT-0199]   Number of violations = 2.\n"),                 # no antenna check
    (1, "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n"),  # no router count
    (1, "[INFO DRT-0199]   Number of violations = 5.\n"                   # disagrees with the report
        "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"),
    (2, "KLayout stopped\n"),                                             # not a report database
    (2, "<report-database><categories/></report-database>\n"),           # no items
    (2, open(case("klayout_three.lyrdb")).read().replace("<name>M2.b</name>", "<name>M3.b</name>")),  # unknown rule
    (3, "worst slack max 28.020\n"),                                      # no hold slack
    (3, "worst slack max INF\nworst slack min INF\n"),                    # nothing timed
    (3, "worst slack max 1e30\nworst slack min 0.1\n"),                   # nothing timed
    (4, "worst slack max 1.0\nworst slack min 0.1\nworst slack min 0.2\n"),  # two runs in one log
    (4, ""),                                                              # empty log
])
def test_garbled_report_fails(tmp_path, index, text):
    paths = garble(tmp_path, index, text)
    with pytest.raises(flow_figures.ReportError):
        figures(paths)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow_figures.py"), *paths],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "= " not in run.stdout


@pytest.mark.parametrize("index", [0, 1, 2, 3, 4])
def test_missing_report_fails(tmp_path, index):
    paths = known()
    paths[index] = str(tmp_path / "missing")
    with pytest.raises(flow_figures.ReportError):
        figures(paths)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow_figures.py"), *paths],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_no_sta_log_fails():
    run = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow_figures.py"), *known()[:3]],
                         capture_output=True, text=True)
    assert run.returncode != 0
