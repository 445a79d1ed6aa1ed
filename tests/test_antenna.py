import subprocess
import sys
from pathlib import Path

import pytest

from oramp.antenna import AntennaError, read_log

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def run_script(*args):
    return subprocess.run([sys.executable, str(ROOT / "oramp" / "antenna.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_clean_log():
    assert read_log(CASES / "antenna_clean.log", "oramp_comparator") == (0, {})


def test_log_with_violations():
    # two instances of one gate with 200 um of metal1 on it
    assert read_log(CASES / "antenna_violations.log", "antenna_wrap") == (2, {"metal1": 2})


def test_lines_joined_by_another_stream():
    assert read_log(CASES / "antenna_interleaved.log") == (0, {})


def test_marker_cut_in_two_fails(tmp_path):
    cut = tmp_path / "cut.log"
    cut.write_text((CASES / "antenna_clean.log").read_text().replace(
        "antennacheck finished.\n", "antennacheck fini\nReading extract file.\nshed.\n"))
    with pytest.raises(AntennaError, match="finished"):
        read_log(cut)


@pytest.mark.parametrize("case", ["antenna_no_count.log", "antenna_stopped.log", "empty.txt", "no_such.log"])
def test_unfinished_runs_fail(case):
    with pytest.raises(AntennaError):
        read_log(CASES / case)


def test_wrong_cell_fails():
    with pytest.raises(AntennaError, match="oramp_pump"):
        read_log(CASES / "antenna_clean.log", "oramp_pump")


def test_count_and_feedback_must_agree(tmp_path):
    text = (CASES / "antenna_violations.log").read_text()
    quiet = tmp_path / "quiet.log"
    quiet.write_text(text.replace("antenna_feedback = 12", "antenna_feedback = 0"))
    with pytest.raises(AntennaError, match="feedback"):
        read_log(quiet)
    clean = (CASES / "antenna_clean.log").read_text()
    marked = tmp_path / "marked.log"
    marked.write_text(clean.replace("antenna_feedback = 0", "antenna_feedback = 3"))
    with pytest.raises(AntennaError, match="feedback"):
        read_log(marked)


def test_two_runs_in_one_log_fail(tmp_path):
    doubled = tmp_path / "doubled.log"
    doubled.write_text((CASES / "antenna_clean.log").read_text() * 2)
    with pytest.raises(AntennaError):
        read_log(doubled)


def test_violation_without_its_ratio_fails(tmp_path):
    text = (CASES / "antenna_violations.log").read_text()
    cut = tmp_path / "cut.log"
    cut.write_text(text.replace("Effective antenna ratio 2286.17 > limit 400\n", "", 1))
    with pytest.raises(AntennaError, match="ratio"):
        read_log(cut)


def test_script():
    clean = run_script(CASES / "antenna_clean.log", "--cell", "oramp_comparator")
    assert clean.returncode == 0 and clean.stdout == "antenna_violations = 0\n"
    failing = run_script(CASES / "antenna_violations.log")
    assert failing.returncode == 1
    assert failing.stdout.splitlines() == ["antenna_violations = 2", "antenna_violations_metal1 = 2"]
    unfinished = run_script(CASES / "antenna_no_count.log")
    assert unfinished.returncode != 0 and unfinished.stdout == ""
    assert unfinished.stderr.startswith("antenna: ")
