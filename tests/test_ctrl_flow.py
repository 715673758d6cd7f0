# Control logic flow report tests

import json

import pytest

from measure import ctrl_flow

STA = """Startpoint: ready$_DFFE_PN0P_
   0.297    0.576 v ready$_DFFE_PN0P_/Q (sg13g2_dfrbpq_1)
setup_slack_slow_ns = 14.8622
hold_slack_slow_ns = -0.0213
"""

ROUTE_REPORT = """violation type: Short
    srcs: net12 net13
    bbox = ( 30.1, 40.2 ) - ( 30.3, 40.4) on Layer Metal2
violation type: Cut Spacing
    srcs: net7
    bbox = ( 31.1, 42.2 ) - ( 31.3, 42.4) on Layer Via1
"""


def test_slacks_keep_their_sign():
    print("a positive setup slack and a negative hold slack are read as printed")
    assert ctrl_flow.read_figure(STA, "setup_slack_slow_ns") == pytest.approx(14.8622)
    assert ctrl_flow.read_figure(STA, "hold_slack_slow_ns") == pytest.approx(-0.0213)


@pytest.mark.parametrize("text", [
    "setup_slack_slow_ns = \n",
    "setup_slack_slow_ns = INF\n",
    "setup_slack_slow_ns = 1e30\n",
    "setup_slack_slow_ns = 1.0\nsetup_slack_slow_ns = 2.0\n",
    "worst slack 1.0\n",
])
def test_bad_slack_fails(text):
    print(f"{text!r} must be refused")
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_figure(text, "setup_slack_slow_ns")


def test_violations_counted():
    print("two listed violations and a metric of 2 give 2")
    metrics = json.dumps({"detailedroute__route__drc_errors": 2})
    assert ctrl_flow.read_violations(metrics, ROUTE_REPORT) == 2
    print("a clean route gives 0")
    assert ctrl_flow.read_violations(json.dumps({"detailedroute__route__drc_errors": 0}), "") == 0


@pytest.mark.parametrize("metrics, report", [
    ("{", ""),
    (json.dumps({"globalroute__antenna_diodes_count": 0}), ""),
    (json.dumps({"detailedroute__route__drc_errors": "none"}), ""),
    (json.dumps({"detailedroute__route__drc_errors": 0}), ROUTE_REPORT),
])
def test_bad_route_record_fails(metrics, report):
    print("a missing, garbled or disagreeing violation count must be refused")
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_violations(metrics, report)


def test_missing_flow_fails(tmp_path, monkeypatch):
    print("a flow home without the flow must fail the run")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert ctrl_flow.main(["--work", str(tmp_path / "run")]) == 1
