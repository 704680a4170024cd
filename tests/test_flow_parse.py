import pytest

from benches import flow
from conftest import CASES

SLOW = (CASES / "flow_sta_slow.log").read_text()
FAST = (CASES / "flow_sta_fast.log").read_text()
METRICS = (CASES / "flow_route.json").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()


def test_known_slack():
    assert flow.parse_sta(SLOW) == {"setup": 8.7192, "hold": 0.3596}
    assert flow.parse_sta(FAST) == {"setup": 9.5592, "hold": 0.1491}


def test_worst_in_both_orders():
    slow, fast = flow.parse_sta(SLOW), flow.parse_sta(FAST)
    expected = {"setup": 8.7192, "hold": 0.1491}
    assert flow.worst([slow, fast]) == expected
    assert flow.worst([fast, slow]) == expected


def test_negative_slack_is_kept():
    late = SLOW.replace("setup_slack = 8.7192", "setup_slack = -0.0310")
    assert flow.worst([flow.parse_sta(FAST), flow.parse_sta(late)])["setup"] == -0.0310


@pytest.mark.parametrize("log", [
    "",
    SLOW.replace("hold_slack = 0.3596\n", ""),
    SLOW.replace("setup_slack = 8.7192", "setup_slack = 8.7192\nsetup_slack = 9.1000"),
    SLOW.replace("hold_slack = 0.3596", "hold_slack = 1000000000000000019884624838656.0000"),
    SLOW.replace("setup_slack = 8.7192", "setup_slack = INF"),
    SLOW.replace("hold_slack = 0.3596", "hold_slack = slack"),
    SLOW.replace("check_setup {\n}",
                 "check_setup {\nWarning: There are 4 unconstrained endpoints.\n}"),
    SLOW.replace("check_setup {\n}\n", ""),
    SLOW.replace("unannotated_loaded = 0", "unannotated_loaded = 3"),
    SLOW.replace("unannotated_loaded = 0\n", ""),
    SLOW[:len(SLOW) // 2],
])
def test_garbled_sta_log_raises(log):
    with pytest.raises(flow.FlowError):
        flow.parse_sta(log)


def test_no_corner_raises():
    with pytest.raises(flow.FlowError):
        flow.worst([])


def test_drc_count_agrees_with_its_report():
    assert flow.parse_drc(METRICS, DRC) == 4
    assert flow.parse_drc('{"detailedroute__route__drc_errors": 0}', "") == 0


@pytest.mark.parametrize("metrics, report", [
    (METRICS, DRC.split("violation type:", 2)[0]),
    ('{"detailedroute__route__drc_errors": 0}', DRC),
    ('{"detailedroute__route__drc_errors__iter:0": 70}', DRC),
    ('{"detailedroute__route__drc_errors": "4"}', DRC),
    ('{"detailedroute__route__drc_errors": 4', DRC),
    ("", ""),
])
def test_garbled_drc_raises(metrics, report):
    with pytest.raises(flow.FlowError):
        flow.parse_drc(metrics, report)


def test_antenna_count():
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow.parse_antenna(log) == 3
    assert flow.parse_antenna(log.replace("Found 3", "Found 0")) == 0


@pytest.mark.parametrize("log", [
    "",
    "[INFO ANT-0001] Found 0 pin violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 2 net violations.\n",
])
def test_garbled_antenna_log_raises(log):
    with pytest.raises(flow.FlowError):
        flow.parse_antenna(log)


def test_missing_report_raises(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")
