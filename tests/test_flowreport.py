import json

import pytest

from harquen import flowreport
from harquen.flowreport import FlowReportError

STA = """liberty: slow.lib
check_setup lines: 0
time unit: ns
setup_slack_ns = 285.1234
hold_slack_ns = 0.0712
Startpoint: i1[0]
"""


def write_work(tmp_path, route=None, slow=STA, fast=STA.replace("0.0712", "0.0450")):
    logs = tmp_path / "logs" / "ihp-sg13g2" / "harquen_sinc3" / "base"
    logs.mkdir(parents=True)
    route = route if route is not None else {"detailedroute__route__drc_errors": 0,
                                             "detailedroute__antenna__violating__nets": 0}
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (tmp_path / "sta_slow.rpt").write_text(slow)
    (tmp_path / "sta_fast.rpt").write_text(fast)
    return tmp_path


def test_known_answer(tmp_path):
    work = write_work(tmp_path, route={"detailedroute__route__drc_errors": 3,
                                       "detailedroute__antenna__violating__nets": 1})
    values = flowreport.figures(work)
    assert values == {"violations": 4, "slack_slow_ns": pytest.approx(0.0712),
                      "slack_fast_ns": pytest.approx(0.0450)}


def test_negative_setup_is_the_slack(tmp_path):
    path = tmp_path / "sta.rpt"
    path.write_text(STA.replace("285.1234", "-1.5"))
    assert flowreport.sta_slack(path) == pytest.approx(-1.5)


def test_main_prints_figures(tmp_path, capsys):
    work = write_work(tmp_path)
    (work / "logs" / "ihp-sg13g2" / "harquen_sinc3" / "base" / "6_report.json").write_text(
        json.dumps({"finish__design__instance__area": 5123.4}))
    assert flowreport.main([str(work)]) == 0
    out = capsys.readouterr().out
    assert "violations = 0\n" in out
    assert "slack_slow_ns = 0.0712\n" in out
    assert "slack_fast_ns = 0.0450\n" in out


def test_missing_reports_raise(tmp_path):
    with pytest.raises(FlowReportError, match="no report"):
        flowreport.figures(tmp_path)
    work = write_work(tmp_path)
    (work / "sta_fast.rpt").unlink()
    with pytest.raises(FlowReportError, match="no report"):
        flowreport.figures(work)


def test_missing_report_fails_main_without_figures(tmp_path, capsys):
    assert flowreport.main([str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    "[1, 2]",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps({"detailedroute__route__drc_errors": "N/A",
                "detailedroute__antenna__violating__nets": 0}),
    json.dumps({"detailedroute__route__drc_errors": -1,
                "detailedroute__antenna__violating__nets": 0}),
])
def test_garbled_route_metrics_raise(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(FlowReportError):
        flowreport.route_violations(path)


@pytest.mark.parametrize("text", [
    "",
    STA.replace("hold_slack_ns = 0.0712\n", ""),
    STA.replace("0.0712", "nan"),
    STA.replace("0.0712", "abc"),
    STA.replace("285.1234", "100000000000000000000.0000"),
    STA + "setup_slack_ns = 1.0\n",
    STA.replace("check_setup lines: 0", "check_setup lines: 2\nWarning: There are 1 unconstrained endpoints.\n  valid"),
    STA.replace("check_setup lines: 0\n", ""),
    STA.replace("time unit: ns", "time unit: ps"),
])
def test_garbled_sta_report_raises(tmp_path, text):
    path = tmp_path / "sta.rpt"
    path.write_text(text)
    with pytest.raises(FlowReportError):
        flowreport.sta_slack(path)
