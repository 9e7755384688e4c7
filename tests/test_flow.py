import pytest

from holm import flow

REPORT = """Startpoint: x
slack setup slow
worst slack max -0.4210
slack hold slow
worst slack min 0.3120
slack setup fast
worst slack max 4.1000
slack hold fast
worst slack min 0.0850
"""


def test_slacks_by_kind_and_corner():
    found = flow.slacks(REPORT)
    assert found["setup", "slow"] == pytest.approx(-0.421)
    assert found["hold", "fast"] == pytest.approx(0.085)
    assert flow.worst(found, "setup") == (pytest.approx(-0.421), "slow")
    assert flow.worst(found, "hold") == (pytest.approx(0.085), "fast")


def test_worst_in_both_orders():
    swapped = REPORT.replace("-0.4210", "X").replace("4.1000", "-0.4210").replace("X", "4.1000")
    swapped = swapped.replace("0.3120", "Y").replace("0.0850", "0.3120").replace("Y", "0.0850")
    found = flow.slacks(swapped)
    assert flow.worst(found, "setup") == (pytest.approx(-0.421), "fast")
    assert flow.worst(found, "hold") == (pytest.approx(0.085), "slow")


@pytest.mark.parametrize("report", [
    REPORT.replace("slack hold fast\nworst slack min 0.0850\n", ""),
    REPORT.replace("worst slack min 0.0850", "worst slack min INF"),
    REPORT.replace("worst slack min 0.0850", "worst slack min 0.08x"),
    REPORT.replace("worst slack min 0.0850", "no paths"),
    REPORT.replace("worst slack min 0.0850", "worst slack max 0.0850"),
    REPORT + "slack setup slow\nworst slack max 1.0\n",
    "",
])
def test_missing_or_garbled_report_fails(report):
    with pytest.raises(flow.FlowError):
        flow.slacks(report)


def test_route_violations():
    assert flow.route_violations('{"detailedroute__route__drc_errors": 0}') == 0
    assert flow.route_violations('{"detailedroute__route__drc_errors": 10, "other": 1}') == 10


@pytest.mark.parametrize("text", ["{", "{}", '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": "3"}',
                                  '{"detailedroute__route__drc_errors": 2.5}'])
def test_route_metrics_garbled_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)
