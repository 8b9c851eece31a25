import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import ReportError  # noqa: E402


def run(capsys, sta, drc="route_drc_three.rpt", log="route_three.log"):
    status = figures.main(["--sta", *[str(path) for path in sta], "--drc", str(CASES / drc),
                           "--route-log", str(CASES / log)])
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return status, printed


# SLACK

def test_slacks_of_one_corner():
    assert figures.corner_slacks((CASES / "sta_slow.log").read_text(), "slow") == (98.5592, 0.8718)
    assert figures.corner_slacks((CASES / "sta_fast.log").read_text(), "fast") == (99.2750, 0.2466)


# The worst setup is the slow corner's and the worst hold the fast corner's
@pytest.mark.parametrize("order", [("sta_slow.log", "sta_fast.log"), ("sta_fast.log", "sta_slow.log")])
def test_worst_of_both_corners(capsys, order):
    status, printed = run(capsys, [CASES / name for name in order])
    assert status == 0
    assert printed == {"setup_slack_ns": 98.5592, "hold_slack_ns": 0.2466, "violations": 3}


def test_negative_slack_keeps_its_sign():
    text = "worst slack max -1.2500\nworst slack min -0.0300\n"
    assert figures.corner_slacks(text, "late") == (-1.25, -0.03)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.0\n",
    "worst slack min 1.0\n",
    "worst slack max abc\nworst slack min 1.0\n",
    "worst slack max INF\nworst slack min 1.0\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 1.0\n",
    "Error: sta.tcl, 3 cannot read file\nworst slack max 1.0\nworst slack min 1.0\n",
])
def test_bad_timing_report_fails(text):
    with pytest.raises(ReportError):
        figures.corner_slacks(text, "bad")


def test_missing_timing_report_fails(tmp_path, capsys):
    status, printed = run(capsys, [CASES / "sta_slow.log", tmp_path / "sta_fast.log"])
    assert status == 1
    assert printed == {}


# ROUTER

def test_violations_counted():
    report = (CASES / "route_drc_three.rpt").read_text()
    assert figures.router_violations(report, (CASES / "route_three.log").read_text()) == 3


def test_clean_route():
    assert figures.router_violations("", (CASES / "route_clean.log").read_text()) == 0


@pytest.mark.parametrize("report, log", [
    ("", "route_three.log"),                                                 # report cut off
    ((CASES / "route_drc_three.rpt").read_text(), "route_clean.log"),       # report of another run
    ("bbox = (1.0, 2.0) - (3.0, 4.0) on Layer Metal2\n", "route_clean.log"),  # garbled
])
def test_report_that_disagrees_fails(report, log):
    with pytest.raises(ReportError):
        figures.router_violations(report, (CASES / log).read_text())


def test_unfinished_router_log_fails():
    log = (CASES / "route_clean.log").read_text().replace("Complete detail routing.", "")
    with pytest.raises(ReportError):
        figures.router_violations("", log)


def test_missing_router_report_fails(tmp_path, capsys):
    shutil.copy(CASES / "route_three.log", tmp_path / "route.log")
    status = figures.main(["--sta", str(CASES / "sta_slow.log"), "--drc", str(tmp_path / "none.rpt"),
                           "--route-log", str(tmp_path / "route.log")])
    assert status == 1
    assert capsys.readouterr().out == ""
