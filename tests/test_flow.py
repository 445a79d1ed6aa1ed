from pathlib import Path

import pytest

from oramp.flow import LAYOUT, TIMING, FlowError, combine, read_figures

CASES = Path(__file__).parent / "cases"


def corner(setup, hold, violations=0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "timing_violations": violations}


def typical(drc=0, antenna=0):
    return {"drc_violations": drc, "antenna_violations": antenna, "idd_fast_ua": 14.2, "idd_slow_ua": 13.78}


# reading

def test_read_the_logs():
    slow = read_figures((CASES / "flow_slow.log").read_text(), TIMING, "slow")
    assert slow == corner(10.4682, 0.5274)
    assert read_figures((CASES / "flow_typical.log").read_text(), LAYOUT, "typical") == typical()


def test_the_logs_combine():
    corners = {name: read_figures((CASES / f"flow_{name}.log").read_text(), TIMING, name) for name in ("slow", "fast")}
    results = combine(corners, read_figures((CASES / "flow_typical.log").read_text(), LAYOUT, "typical"))
    assert results == {"violations": 0, "setup_slack_ns": 10.4682, "hold_slack_ns": 0.1255,
                       "idd_fast_ua": 14.2, "idd_slow_ua": 13.78}


def test_garbled_figure_fails():
    with pytest.raises(FlowError, match="setup_slack_ns"):
        read_figures((CASES / "flow_garbled.log").read_text(), TIMING, "slow")


def test_missing_figure_fails():
    with pytest.raises(FlowError, match="no idd_fast_ua, idd_slow_ua"):
        read_figures((CASES / "flow_slow.log").read_text() + "drc_violations = 0\nantenna_violations = 0\n",
                     LAYOUT, "typical")
    with pytest.raises(FlowError, match="no setup_slack_ns"):
        read_figures((CASES / "empty.txt").read_text(), TIMING, "slow")


def test_repeated_figure_fails():
    text = (CASES / "flow_slow.log").read_text()
    with pytest.raises(FlowError, match="twice"):
        read_figures(text + "hold_slack_ns = -0.2\n", TIMING, "slow")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_figure_fails(value):
    text = (CASES / "flow_slow.log").read_text().replace("hold_slack_ns = 0.5274", f"hold_slack_ns = {value}")
    with pytest.raises(FlowError, match="hold_slack_ns"):
        read_figures(text, TIMING, "slow")


@pytest.mark.parametrize("value", ["-1", "1.5"])
def test_count_that_is_no_count_fails(value):
    text = (CASES / "flow_slow.log").read_text().replace("timing_violations = 0", f"timing_violations = {value}")
    with pytest.raises(FlowError, match="not a count"):
        read_figures(text, TIMING, "slow")


# combining

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_of_either_corner(order):
    corners = {order[0]: corner(10.4, 0.5), order[1]: corner(11.8, 0.12)}
    results = combine(corners, typical())
    assert results["setup_slack_ns"] == 10.4
    assert results["hold_slack_ns"] == 0.12


def test_negative_slack_keeps_its_sign():
    results = combine({"slow": corner(-0.3, 0.5), "fast": corner(11.8, -0.02)}, typical())
    assert results["setup_slack_ns"] == -0.3
    assert results["hold_slack_ns"] == -0.02


def test_violations_add_up():
    results = combine({"slow": corner(10.4, 0.5, 3), "fast": corner(11.8, 0.12, 4)}, typical(drc=2, antenna=1))
    assert results["violations"] == 10


def test_no_corner_fails():
    with pytest.raises(FlowError):
        combine({}, typical())
