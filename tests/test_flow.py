import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLOW = CASES / "flow_timing_slow.rpt"
FAST = CASES / "flow_timing_fast.rpt"
DRC = CASES / "flow_route_drc.rpt"
METRICS = CASES / "flow_route.json"


def run(capsys, timing, drc=DRC, metrics=METRICS):
    arguments = []
    for corner, path in timing:
        arguments += ["--timing", f"{corner}={path}"]
    arguments += ["--drc", str(drc), "--route-metrics", str(metrics)]
    status = figures.main(arguments)
    return status, capsys.readouterr().out.splitlines()


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# known reports

def test_slacks_of_one_corner():
    assert figures.worst_slacks(SLOW.read_text()) == (18.2412, 0.6280)
    assert figures.worst_slacks(FAST.read_text()) == (19.6303, 0.1500)


def test_violations_of_the_router_report():
    assert figures.drc_count(DRC.read_text()) == 2
    assert figures.route_errors(METRICS.read_text()) == 2


def test_clean_route_has_no_violations():
    assert figures.drc_count("") == 0
    assert figures.route_errors('{"detailedroute__route__drc_errors": 0}') == 0


# worst of the corners, in both orders

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_each_kind_in_either_order(capsys, order):
    reports = {"slow": SLOW, "fast": FAST}
    status, lines = run(capsys, [(corner, reports[corner]) for corner in order])
    assert status == 0
    assert lines == ["setup_slack_ns = 18.2412", "hold_slack_ns = 0.1500", "violations = 2"]


@pytest.mark.parametrize("negative_first", [True, False])
def test_negative_slack_keeps_its_sign(negative_first):
    negative = figures.worst_slacks("worst slack max -0.0500\nworst slack min -0.0200\n")
    positive = figures.worst_slacks("worst slack max 0.0900\nworst slack min 0.0400\n")
    pairs = [("late", negative), ("early", positive)]
    if not negative_first:
        pairs.reverse()
    assert figures.worst_of_corners(dict(pairs)) == (-0.05, -0.02)


# missing or garbled input

@pytest.mark.parametrize("text", [
    "worst slack max 18.2412\n",
    "worst slack min 0.1500\n",
    "worst slack max INF\nworst slack min 0.1500\n",
    "worst slack max 18.2412\nworst slack min INF\n",
    "worst slack max 18.2412\nworst slack min 0.15ns\n",
    "worst slack max 18.2412\nworst slack min 0.1500\nworst slack min 0.2000\n",
    "",
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(figures.FigureError):
        figures.worst_slacks(text)


def test_no_corner_fails():
    with pytest.raises(figures.FigureError):
        figures.worst_of_corners({})


@pytest.mark.parametrize("text", [
    "violation type: Metal Spacing\n\tsrcs: net:a net:b\n",
    "violation type: Metal Spacing\n\tsrcs: net:a net:b\n\tbbox = (1.0, 2.0) - (3.0, 4.0)\n",
    "\tsrcs: net:a net:b\n\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer met1\nviolation type: Short\n",
    "Number of violations = 0.\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(figures.FigureError):
        figures.drc_count(text)


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 2",
    "{\"detailedroute__route__wirelength\": 2241}",
    "{\"detailedroute__route__drc_errors\": \"2\"}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "[2]",
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(figures.FigureError):
        figures.route_errors(text)


def test_missing_timing_report_fails(capsys, tmp_path):
    status, lines = run(capsys, [("slow", SLOW), ("fast", tmp_path / "timing_fast.rpt")])
    assert status != 0
    assert lines == []


def test_missing_drc_report_fails(capsys, tmp_path):
    status, lines = run(capsys, [("slow", SLOW), ("fast", FAST)], drc=tmp_path / "5_route_drc.rpt")
    assert status != 0
    assert lines == []


def test_report_and_metrics_that_disagree_fail(capsys, tmp_path):
    empty = write(tmp_path, "5_route_drc.rpt", "")
    status, lines = run(capsys, [("slow", SLOW), ("fast", FAST)], drc=empty)
    assert status != 0
    assert lines == []


def test_corner_given_twice_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        run(capsys, [("slow", SLOW), ("slow", FAST)])
    assert stop.value.code != 0
