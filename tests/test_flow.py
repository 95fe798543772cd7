# ----------------------------------------------------------------------------
# test_flow.py: slack and routing markers read from the flow
# ----------------------------------------------------------------------------

import json

import pytest

from haadex import flow
from haadex.waveform import HaadexError

REPORT = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 30.1, 40.2 ) - ( 30.5, 40.6 ) on Layer Metal2
violation type: Cut Spacing
\tsrcs: net7
\tbbox = ( 10.0, 12.0 ) - ( 10.2, 12.2 ) on Layer Via1
"""


def metrics(count):
    return json.dumps({"detailedroute__route__net": 159, "detailedroute__route__drc_errors": count})


def test_markers_counted():
    assert flow.violations(REPORT, metrics(2)) == 2
    assert flow.violations("", metrics(0)) == 0


def test_report_and_metrics_disagree():
    with pytest.raises(HaadexError, match="2 markers"):
        flow.violations(REPORT, metrics(3))


def test_garbled_metrics_fail():
    with pytest.raises(HaadexError, match="DRC count"):
        flow.violations("", "{not json")
    with pytest.raises(HaadexError, match="DRC count"):
        flow.violations("", json.dumps({"detailedroute__route__net": 159}))


def test_worst_slack_over_corners_either_order():
    text = ("setup_slack_slow = 6.7566\nhold_slack_slow = 0.3397\n"
            "setup_slack_fast = 7.4054\nhold_slack_fast = -0.0845\n")
    result = flow.slacks(text)
    assert result["setup_slack_ns"] == pytest.approx(6.7566)
    assert result["hold_slack_ns"] == pytest.approx(-0.0845)
    swapped = text.replace("slow", "other").replace("fast", "slow").replace("other", "fast")
    assert flow.slacks(swapped)["setup_slack_ns"] == pytest.approx(6.7566)
    assert flow.slacks(swapped)["hold_slack_ns"] == pytest.approx(-0.0845)


def test_missing_corner_fails():
    with pytest.raises(HaadexError, match="hold_slack_fast"):
        flow.slacks("setup_slack_slow = 1\nhold_slack_slow = 1\nsetup_slack_fast = 1\n")
