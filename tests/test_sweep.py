from pathlib import Path

import numpy as np
import pytest

from oramp.sweep import HEADER, SweepError, read_table, rows, rst, worst_position
from test_measure import EDGE, P1_DELAY, PERIOD, garble, grid, plate, run_post, write_record

CASES = Path(__file__).parent / "cases" / "sweep"


def sweep_record(folder, clean, square, stop=6e-6):
    slots = range(int(stop / PERIOD) - 1)
    t = grid(stop, slots)
    pl1 = plate(t, slots)
    level = np.where(t < stop / 2, clean, square)
    vout = level + 0.01 * np.sin(2 * np.pi * (t - P1_DELAY - EDGE / 2) / PERIOD)
    write_record(folder / "supply_sweep.txt", {"time": t, "vout": vout, "pl1": pl1})


@pytest.mark.parametrize("clean, square, shift", [(4.5, 4.512, 12), (4.51, 4.493, -17)])
def test_supply_sweep_script(tmp_path, clean, square, shift):
    sweep_record(tmp_path, clean, square)
    done, figures = run_post("supply_sweep.py", tmp_path, "--window-us", "3", "--skip-us", "0.5")
    assert done.returncode == 0, done.stderr
    assert figures["shift_mv"] == pytest.approx(shift, abs=1e-3)
    assert figures["vout_clean"] == pytest.approx(clean, abs=2e-5)
    assert figures["vout_square"] == pytest.approx(square, abs=2e-5)


def test_supply_sweep_script_needs_both_windows(tmp_path):
    sweep_record(tmp_path, 4.5, 4.5)
    done, figures = run_post("supply_sweep.py", tmp_path, "--window-us", "4", "--skip-us", "0.5")
    assert done.returncode != 0
    assert "before its second window" in done.stderr
    assert figures == {}


def test_supply_sweep_script_fails_on_bad_records(tmp_path):
    sweep_record(tmp_path, 4.5, 4.5)
    garble(tmp_path / "supply_sweep.txt")
    done, figures = run_post("supply_sweep.py", tmp_path, "--window-us", "3", "--skip-us", "0.5")
    assert done.returncode != 0
    assert "not a number" in done.stderr
    assert figures == {}

    (tmp_path / "supply_sweep.txt").unlink()
    done, figures = run_post("supply_sweep.py", tmp_path, "--window-us", "3", "--skip-us", "0.5")
    assert done.returncode != 0
    assert "no such record" in done.stderr


def test_rows_read_each_run_and_list_failures():
    lines = rows(CASES, [("tt", "0"), ("tt", "5"), ("tt", "10"), ("tt", "15"), ("tt", "20")])
    assert lines[0] == ("tt", "0", "0.5400", "4.50740", "4.50794", "ran")
    assert lines[1] == ("tt", "5", "-2.1000", "4.50800", "4.50590", "ran")
    assert lines[2][5] == "failed: the post script printed no vout_square"
    assert lines[3][5].startswith("failed: supply_sweep tt offset=15n: ngspice: Error")
    assert lines[4][5] == "failed: no log"


def test_worst_position_keeps_the_sign_in_both_orders():
    ran = [("tt", "0", "0.5400", "", "", "ran"), ("tt", "5", "-2.1000", "", "", "ran"), ("tt", "10", "", "", "", "failed: x")]
    assert worst_position(ran) == "5"
    assert worst_position([ran[1], ran[0], ran[2]]) == "5"
    ran[0] = ("tt", "0", "3.0000", "", "", "ran")
    assert worst_position(ran) == "0"


def test_worst_position_needs_a_run():
    with pytest.raises(SweepError, match="no run"):
        worst_position([("tt", "0", "", "", "", "failed: no log")])


def test_table_round_trip(tmp_path):
    lines = rows(CASES, [("tt", "0"), ("tt", "5"), ("tt", "10")])
    (tmp_path / "table.txt").write_text(rst(lines))
    table = read_table(tmp_path / "table.txt")
    assert table[:2] == [("tt", 0.0, 0.54, "ran"), ("tt", 5.0, -2.1, "ran")]
    assert table[2][2] is None and table[2][3].startswith("failed")


@pytest.mark.parametrize("text, reason", [
    ("", "the header"),
    ("corner  edge ns  shift mV\n", "the header"),
    ("  ".join(HEADER) + "\ntt  5  -2.1x  4.5  4.5  ran\n", "not a number"),
    ("  ".join(HEADER) + "\ntt  5  -2.1  4.5  ran\n", "neither a run nor a failure"),
])
def test_read_table_rejects_garbled_tables(tmp_path, text, reason):
    (tmp_path / "table.txt").write_text(text)
    with pytest.raises(SweepError, match=reason):
        read_table(tmp_path / "table.txt")


def test_read_table_needs_the_file(tmp_path):
    with pytest.raises(SweepError, match="no such table"):
        read_table(tmp_path / "table.txt")
