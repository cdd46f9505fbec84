# ==============================================================================
# test_flow.py : known answers for the logic flow's figures
# ==============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import flow_figures  # noqa: E402
from flow_figures import FlowReportError  # noqa: E402

CASES = ROOT / "tests/cases"


# timing reports
@pytest.mark.parametrize("name", ["flow_sta_slow.rpt", "flow_sta_slow_worst_first.rpt"])
def test_worst_slack_in_either_order(name):
    setup, hold = flow_figures.read_sta_report(CASES / name, "slow")
    assert setup == pytest.approx(-0.25)
    assert hold == pytest.approx(0.4272)


def test_fast_report_known_answer():
    assert flow_figures.read_sta_report(CASES / "flow_sta_fast.rpt", "fast") == \
        pytest.approx((9.7688, 0.1475))


def test_report_of_other_corner_fails():
    with pytest.raises(FlowReportError, match="not a report of the slow corner"):
        flow_figures.read_sta_report(CASES / "flow_sta_fast.rpt", "slow")


def _edited(tmp_path, old, new):
    text = (CASES / "flow_sta_slow.rpt").read_text()
    assert old in text
    path = tmp_path / "edited.rpt"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("worst slack max -0.2500", "worst slack max INF", "not a finite slack"),
    ("worst slack max -0.2500", "worst slack max", "expected one worst setup slack"),
    ("worst slack min 0.4272\n", "", "expected one worst hold slack"),
    ("worst slack max -0.2500", "worst slack max 9.4286", "disagrees with summary"),
    ("-0.2500 (VIOLATED)", "-0.2500 (MET)", "marked MET"),
    ("min_delay/hold group", "min_delay/hold table", "no hold endpoints"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    with pytest.raises(FlowReportError, match=message):
        flow_figures.read_sta_report(_edited(tmp_path, old, new), "slow")


def test_missing_or_empty_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        flow_figures.read_sta_report(tmp_path / "slow.rpt", "slow")
    (tmp_path / "empty.rpt").write_text("")
    with pytest.raises(FlowReportError, match="not a report"):
        flow_figures.read_sta_report(tmp_path / "empty.rpt", "slow")


# routing
@pytest.mark.parametrize("name", ["flow_route_metrics.json", "flow_route_metrics_worst_first.json"])
def test_route_violations_add_drc_and_antenna(name):
    assert flow_figures.route_violations(CASES / name, CASES / "flow_route_drc.rpt") == 3


def test_clean_route_counts_zero():
    assert flow_figures.route_violations(CASES / "flow_route_clean.json",
                                         CASES / "flow_route_drc_clean.rpt") == 0


def test_drc_report_disagreeing_with_metrics_fails():
    with pytest.raises(FlowReportError, match="2 markers"):
        flow_figures.route_violations(CASES / "flow_route_clean.json", CASES / "flow_route_drc.rpt")


@pytest.mark.parametrize("text, message", [
    ('{"detailedroute__antenna__violating__nets": 0}', "no detailedroute__route__drc_errors"),
    ('{"detailedroute__route__drc_errors": 0}', "no detailedroute__antenna__violating__nets"),
    ('{"detailedroute__route__drc_errors": "none", '
     '"detailedroute__antenna__violating__nets": 0}', "not a count"),
    ('{"detailedroute__route__drc_errors": -1, '
     '"detailedroute__antenna__violating__nets": 0}', "not a count"),
    ('{"detailedroute__route__drc_errors": 0,', "not JSON"),
])
def test_garbled_metrics_fail(tmp_path, text, message):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(FlowReportError, match=message):
        flow_figures.route_violations(path, CASES / "flow_route_drc_clean.rpt")


def test_missing_route_files_fail(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        flow_figures.route_violations(tmp_path / "5_2_route.json", CASES / "flow_route_drc_clean.rpt")
    with pytest.raises(FlowReportError, match="missing"):
        flow_figures.route_violations(CASES / "flow_route_clean.json", tmp_path / "5_route_drc.rpt")


# command line
def _arguments(slow="flow_sta_slow.rpt", fast="flow_sta_fast.rpt"):
    return ["--route-metrics", str(CASES / "flow_route_metrics.json"),
            "--drc-report", str(CASES / "flow_route_drc.rpt"),
            "--sta", f"slow={CASES / slow}", "--sta", f"fast={CASES / fast}"]


def test_command_prints_five_figures(capsys):
    assert flow_figures.main(_arguments()) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3",
        "setup_slack_slow_ns = -0.2500",
        "hold_slack_slow_ns = 0.4272",
        "setup_slack_fast_ns = 9.7688",
        "hold_slack_fast_ns = 0.1475",
    ]


def test_command_with_swapped_corners_fails(capsys):
    assert flow_figures.main(_arguments("flow_sta_fast.rpt", "flow_sta_slow.rpt")) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not a report of the slow corner" in captured.err


def test_command_without_fast_report_fails(capsys):
    assert flow_figures.main(_arguments()[:-2]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no report for the fast corner" in captured.err
