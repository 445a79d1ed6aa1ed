import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from oramp.macro_records import RecordError, layout_share, parse_runs, read_run, table

CASES = Path(__file__).parent / "cases" / "macro_records"
SCRIPT = Path(__file__).resolve().parent.parent / "oramp" / "macro_records.py"


def test_share_is_whole_less_five():
    _, results = table(CASES, [("whole_tt", "extracted", "macro_auto", "tt"), ("five_tt", "five", "macro_auto", "tt")])
    mean_mv, current_ua = layout_share(results, "whole_tt", "five_tt")
    assert mean_mv == pytest.approx(9.0)
    assert current_ua == pytest.approx(7.3)
    mean_mv, current_ua = layout_share(results, "five_tt", "whole_tt")
    assert mean_mv == pytest.approx(-9.0)


def test_figures_and_cpu_in_the_table():
    lines, _ = table(CASES, [("whole_tt", "extracted", "macro_auto", "tt")])
    assert lines[0][4:10] == ("4.5180", "-0.60", "1", "227.30", "340", "ran")


def test_crashed_run_is_a_failure_with_its_reason():
    figures, state = read_run(CASES / "crashed", "macro_auto", "ss_cold")
    assert figures is None
    assert "no line" in state


def test_garbled_and_missing_runs_fail():
    assert read_run(CASES / "garbled", "macro_auto", "tt")[0] is None
    assert read_run(CASES / "nothing", "macro_auto", "tt") == (None, "failed: no log")


def test_share_of_a_failed_run_is_none():
    _, results = table(CASES, [("whole_tt", "extracted", "macro_auto", "tt"), ("crashed", "five", "macro_auto", "tt")])
    assert layout_share(results, "whole_tt", "crashed") is None


def test_bad_run_spec_fails():
    with pytest.raises(RecordError):
        parse_runs(["whole_tt:extracted:macro_auto"])


def test_a_failed_run_fails_the_command():
    result = subprocess.run([sys.executable, SCRIPT, CASES, "--runs", "whole_tt:extracted:macro_auto:tt",
                             "crashed:extracted:macro_auto:ss_cold"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "| whole_tt | extracted |" in result.stdout
