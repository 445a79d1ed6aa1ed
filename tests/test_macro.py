import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from oramp.measure import MeasureError
from oramp.records import RecordError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "macro"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
VDD = 1.8

spec = importlib.util.spec_from_file_location("macro_post", ROOT / "benches" / "macro.py")
macro_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro_post)


def case(tmp_path, name):
    (tmp_path / "macro.txt").write_bytes((CASES / name).read_bytes())
    return tmp_path


def post(folder, settle_us):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "macro.py"), "--settle-us", str(settle_us)],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD)),
                          capture_output=True, text=True, timeout=60)


# block means and drift

def test_block_means_of_a_ramp():
    t = np.linspace(0, 5e-6, 501)
    means = macro_post.block_means(t, 2 * t / 1e-6, 1e-6, 4.5e-6)
    assert means == pytest.approx([3.0, 5.0, 7.0])


def test_drift_keeps_the_sign_of_the_largest_departure():
    t = np.linspace(0, 4e-6, 4001)
    for levels, expected in [([0, 2, 0, -3], -3), ([0, -2, 0, 3], 3), ([1, 1, 4, 1], 3), ([1, 1, -2, 1], -3)]:
        v = np.array(levels, dtype=float)[np.minimum((t / 1e-6).astype(int), 3)]
        assert macro_post.drift(t, v, 0, 4e-6) == pytest.approx(expected, abs=0.01)


def test_window_of_one_block_fails():
    t = np.linspace(0, 4e-6, 401)
    with pytest.raises(MeasureError, match="whole blocks"):
        macro_post.drift(t, np.zeros_like(t), 2.5e-6, 4e-6)


# figures of the cases

def test_steady_record(tmp_path):
    figures = macro_post.figures(case(tmp_path, "steady.txt"), 2e-6, VDD)
    assert figures["vout_mean"] == pytest.approx(4.5, abs=1e-4)
    assert figures["drift_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["mode_final"] == 1
    assert figures["idd_ua"] == pytest.approx(60.0, abs=0.1)


def test_falling_record(tmp_path):
    figures = macro_post.figures(case(tmp_path, "falling.txt"), 2e-6, VDD)
    assert figures["drift_mv"] == pytest.approx(-80.0, abs=0.05)
    # no cycle stands out, so the mean runs over the whole clock cycles from 2.0375 to 7.9875 us
    assert figures["vout_mean"] == pytest.approx(4.5 - 0.016 * 3.0125, abs=1e-4)
    assert figures["mode_final"] == 0


def test_settle_moves_the_reference_block(tmp_path):
    figures = macro_post.figures(case(tmp_path, "falling.txt"), 5e-6, VDD)
    assert figures["drift_mv"] == pytest.approx(-32.0, abs=0.05)


@pytest.mark.parametrize("name, expected", [("up_then_down.txt", -8.0), ("down_then_up.txt", 8.0)])
def test_larger_departure_wins_in_either_order(tmp_path, name, expected):
    figures = macro_post.figures(case(tmp_path, name), 2e-6, VDD)
    assert figures["drift_mv"] == pytest.approx(expected, abs=0.2)
    assert figures["vout_mean"] == pytest.approx(4.5 + expected / 6e3 * (3 / 8), abs=1e-3)


# firing-aligned window

def test_sparse_firings_set_the_window(tmp_path):
    record = macro_post.read_record(CASES / "sparse.txt")
    start, stop = macro_post.firing_window(record["time"], record["idd"], 4e-6, 14e-6, 50e-9)
    assert start == pytest.approx(6.5875e-6, abs=1e-12)
    assert stop == pytest.approx(12.1875e-6, abs=1e-12)


def test_sparse_record(tmp_path):
    # 20 uA, 110 clock spikes of 0.4 pC and two firings of 80 pC over two firing periods of 2.8 us;
    # a plain 4 to 14 us mean would read 51.88 uA
    figures = macro_post.figures(case(tmp_path, "sparse.txt"), 4e-6, VDD, with_drift=False)
    assert figures["idd_ua"] == pytest.approx(20 + (110 * 0.4 + 2 * 80) / 5.6, abs=0.01)
    assert figures["vout_mean"] == pytest.approx(4.5, abs=1e-4)
    assert figures["mode_final"] == 0
    assert "drift_mv" not in figures


def test_single_firing_fails(tmp_path):
    with pytest.raises(MeasureError, match="1 firing"):
        macro_post.figures(case(tmp_path, "sparse.txt"), 10e-6, VDD, with_drift=False)


def test_firing_found_whichever_cycle_is_larger():
    t = np.linspace(0, 1e-6, 10001)
    cycle = np.floor(t / 50e-9).astype(int)
    spike = (t - cycle * 50e-9) < 10e-9
    for high, low in [(5, 9), (9, 5)]:
        idd = 1e-4 + spike * np.where(cycle == high, 1e-2, np.where(cycle == low, 8e-3, 0))
        start, stop = macro_post.firing_window(t, idd, 0, 1e-6, 50e-9)
        assert (start, stop) == pytest.approx((min(high, low) * 50e-9 - 12.5e-9, max(high, low) * 50e-9 - 12.5e-9))


def test_negative_supply_current_fails(tmp_path):
    with pytest.raises(MeasureError, match="feed its supply"):
        macro_post.figures(case(tmp_path, "negative_idd.txt"), 2e-6, VDD)


def test_settle_past_the_end_fails(tmp_path):
    with pytest.raises(MeasureError):
        macro_post.figures(case(tmp_path, "steady.txt"), 9e-6, VDD)


@pytest.mark.parametrize("name", ["garbled.txt", "truncated.txt"])
def test_damaged_record_fails(tmp_path, name):
    with pytest.raises(RecordError):
        macro_post.figures(case(tmp_path, name), 2e-6, VDD)


def test_missing_column_fails(tmp_path):
    lines = (CASES / "steady.txt").read_text().splitlines()
    (tmp_path / "macro.txt").write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    with pytest.raises(RecordError, match="idd"):
        macro_post.figures(tmp_path, 2e-6, VDD)


# the script as signoff runs it

def test_script_prints_the_figures(tmp_path):
    done = post(case(tmp_path, "falling.txt"), 2)
    assert done.returncode == 0, done.stderr
    figures = {match[1]: float(match[2]) for match in filter(None, map(FIGURE.match, done.stdout.splitlines()))}
    assert set(figures) == {"vout_mean", "drift_mv", "mode_final", "idd_ua"}
    assert figures["drift_mv"] == pytest.approx(-80.0, abs=0.05)


def test_script_leaves_out_the_drift_on_request(tmp_path):
    folder = case(tmp_path, "sparse.txt")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "macro.py"), "--settle-us", "4", "--no-drift"],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD)),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert [line.split()[0] for line in done.stdout.splitlines()] == ["vout_mean", "mode_final", "idd_ua"]


def test_script_fails_without_a_record(tmp_path):
    done = post(tmp_path, 2)
    assert done.returncode != 0
    assert "no such record" in done.stderr


def test_script_fails_on_a_garbled_record(tmp_path):
    done = post(case(tmp_path, "garbled.txt"), 2)
    assert done.returncode != 0
    assert "not a number" in done.stderr
