from pathlib import Path

import pytest

from oramp.crossings import BLOCKS, TableError, outcome, rst, table

CASES = Path(__file__).parent / "cases" / "crossings"
SHOWN = BLOCKS["divider"][1]


def test_met_rows_pass():
    figures, result = outcome(CASES / "divider.ss_cold_rc_high.log", SHOWN)
    assert figures == "trip 4.5 V, follow 0.9788"
    assert result == "pass"


def test_missed_rows_are_named():
    figures, result = outcome(CASES / "divider.ff_hot_rc_low.log", SHOWN)
    assert figures == "trip 4.538 V, follow 0.8512"
    assert result == "miss: divider_trip, divider_follow"


def test_a_run_without_values_fails():
    figures, result = outcome(CASES / "divider.ss_hot_1v62.log", SHOWN)
    assert figures == "trip none, follow none"
    assert result == "failed: divider_trip, divider_follow not measured"


def test_a_log_without_rows_fails():
    figures, result = outcome(CASES / "divider.ff_hot_1v62.log", SHOWN)
    assert figures == "none"
    assert result.startswith("failed: no row divider_trip, divider_follow (SIGNOFF ERROR")


def test_a_missing_log_fails(tmp_path):
    assert outcome(tmp_path / "divider.tt.log", SHOWN) == ("none", "failed: no log")


def test_a_garbled_value_fails():
    with pytest.raises(TableError, match="does not start with a number"):
        outcome(CASES / "divider.garbled.log", SHOWN)


def test_a_row_judged_twice_fails(tmp_path):
    text = (CASES / "divider.ss_cold_rc_high.log").read_text()
    (tmp_path / "twice.log").write_text(text + text)
    with pytest.raises(TableError, match="judged twice"):
        outcome(tmp_path / "twice.log", SHOWN)


def test_table_keeps_every_run_in_order():
    corners = ["ff_hot_rc_low", "ss_cold_rc_high", "ss_hot_1v62", "ss_cold_1v98"]
    lines = table(CASES, ["divider"], corners)
    assert [line[2] for line in lines[1:]] == corners
    assert [line[4].split(":")[0] for line in lines[1:]] == ["miss", "pass", "failed", "failed"]
    text = rst(lines)
    assert text.count("divider  ss_cold_rc_high") == 1
    assert text.splitlines()[0] == text.splitlines()[2] == text.splitlines()[-1]


def test_table_needs_known_benches():
    with pytest.raises(TableError, match="no rows are listed for bench enable"):
        table(CASES, ["enable"], ["tt"])
