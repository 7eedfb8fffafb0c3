# ------------------------------------------------------------------------
# test_flow.py   checks of the flow's figure reader
# ------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

ROUTE = """\
[INFO DRT-0199]   Number of violations = 49.
[INFO DRT-0199]   Number of violations = 3.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""

SLOW = """\
corner slow
Startpoint: cmp (input port clocked by clk)
                            -12.540   data arrival time
worst slack max 0.1266
worst slack min 0.7387
"""


# ------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------

def test_last_pass_and_antennas_are_read():
    assert figures.route_violations(ROUTE) == (3, 2)


@pytest.mark.parametrize("text", [
    "",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO DRT-0199]   Number of violations = 0.\n",
    "[INFO DRT-0199]   Number of violations = many.\n[INFO ANT-0002] Found 0 net violations.\n",
])
def test_route_log_without_counts_fails(text):
    with pytest.raises(figures.ReportError):
        figures.route_violations(text)


# ------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------

def test_setup_and_hold_are_not_swapped():
    assert figures.worst_slack(SLOW, "slow") == (0.1266, 0.7387)
    swapped = SLOW.replace("max 0.1266", "max 9.5").replace("min 0.7387", "min -0.25")
    assert figures.worst_slack(swapped, "slow") == (9.5, -0.25)


@pytest.mark.parametrize("text, corner", [
    (SLOW, "fast"),                                                  # wrong corner
    (SLOW.replace("corner slow\n", ""), "slow"),                     # no corner line
    (SLOW.replace("worst slack min 0.7387\n", ""), "slow"),          # hold missing
    (SLOW.replace("0.1266", "INF"), "slow"),                         # nothing timed
    (SLOW.replace("0.1266", "0.1.2"), "slow"),                       # garbled
    (SLOW + "worst slack max -1.0\n", "slow"),                       # two reports
    (SLOW + "Warning: There is 1 input port missing set_input_delay.\n", "slow"),
])
def test_bad_slack_report_fails(text, corner):
    with pytest.raises(figures.ReportError):
        figures.worst_slack(text, corner)


def test_figures_add_drc_and_antennas():
    fast = SLOW.replace("corner slow", "corner fast")
    lines = figures.figures(ROUTE, SLOW, fast)
    assert "route_violations = 5" in lines
    assert "setup_slack_slow_ns = 0.1266" in lines and "hold_slack_fast_ns = 0.7387" in lines


def test_missing_report_fails(tmp_path):
    with pytest.raises(figures.ReportError):
        figures.read(tmp_path / "absent.rpt")
