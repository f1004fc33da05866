import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

spec = importlib.util.spec_from_file_location("flow", os.path.join(ROOT, "flow", "flow.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def timing(setup, hold):
    return (f"worst slack max {setup}\nworst slack min {hold}\nStartpoint: count[3]\n"
            "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")


# SLACK
def test_known_slacks():
    assert flow.slack(timing("47.6947", "0.9439"), "max") == pytest.approx(47.6947)
    assert flow.slack(timing("47.6947", "0.9439"), "min") == pytest.approx(0.9439)


def test_worst_of_setup_and_hold_either_way():
    assert flow.worst_slack([timing("49.2", "0.30")]) == pytest.approx(0.30)
    assert flow.worst_slack([timing("0.15", "0.30")]) == pytest.approx(0.15)


def test_worst_of_two_liberty_files_either_order():
    better, worse = timing("49.2", "0.31"), timing("49.2", "-0.12")
    assert flow.worst_slack([better, worse]) == pytest.approx(-0.12)
    assert flow.worst_slack([worse, better]) == pytest.approx(-0.12)


@pytest.mark.parametrize("text", [
    "worst slack min 0.3\n",                             # setup missing
    "worst slack max 49.2\n",                            # hold missing
    timing("49.2", "INF"),                               # nothing timed
    timing("49.2", "inf"),
    timing("49.2", "nan"),
    timing("49.2", "0.3ns"),
    timing("49.2", "0.3") + "worst slack min 0.5\n",     # two reports in one log
    "",
])
def test_garbled_or_missing_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack([text])


def test_no_timing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack([])


# ANTENNAS
def test_known_antenna_count():
    text = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    assert flow.antenna_violations(text) == 2


@pytest.mark.parametrize("text", [
    "[INFO ANT-0001] Found 0 pin violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n" * 2,
    "",
])
def test_garbled_or_missing_antenna_check_fails(text):
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(text)


# ROUTING
ROUTE_REPORT = """violation type: Metal Spacing
\tsrcs: net:count\\[0\\]
\tbbox = (27.6850, 39.0600) - (27.9750, 39.1550) on Layer met1
violation type: Recheck
\tsrcs: net:net1
\tbbox = (50.3000, 20.1600) - (50.4400, 23.3600) on Layer met2
violation type: Recheck
\tsrcs: net:net1
\tbbox = (41.5600, 20.1600) - (50.4400, 20.3000) on Layer met1
"""


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {n}.\n" for n in counts)


def test_known_route_violations():
    assert flow.route_violations(ROUTE_REPORT, route_log(12, 3)) == 3
    assert flow.route_violations("", route_log(4, 0)) == 0


@pytest.mark.parametrize("report, log", [
    (ROUTE_REPORT, route_log(3, 0)),          # the report and the final count disagree
    ("", route_log(0, 4)),
    ("", ""),                                 # no count in the log
    (ROUTE_REPORT, "Number of violations = three.\n"),
])
def test_inconsistent_or_missing_route_check_fails(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(str(tmp_path / "5_route_drc.rpt"))
