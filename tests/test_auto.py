import importlib.util
from pathlib import Path

import numpy as np
import pytest

from oramp.measure import MeasureError, high_share, level_changes

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
PERIOD = 50e-9

spec = importlib.util.spec_from_file_location("auto_post", ROOT / "benches" / "auto.py")
auto_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(auto_post)


def mode_signal(t, changes, start_high=True):
    """0 or VDD, toggled with 1 ns edges at the given times."""
    corners, levels, high = [t[0]], [VDD if start_high else 0.0], start_high
    for when in changes:
        corners += [when, when + 1e-9]
        levels += [levels[-1], 0.0 if high else VDD]
        high = not high
    corners.append(t[-1])
    levels.append(levels[-1])
    return np.interp(t, corners, levels)


def write_record(path, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(stream, np.column_stack([columns[name] for name in names]), fmt="% .7e")


# mode changes and shares

def test_changes_after_start_only():
    t = np.linspace(0, 20e-6, 20001)
    mode = mode_signal(t, [3e-6, 12e-6, 15e-6])
    assert level_changes(t, mode, VDD / 2, 10e-6) == 2
    assert level_changes(t, mode, VDD / 2, 1e-6) == 3
    assert level_changes(t, mode, VDD / 2, 16e-6) == 0


def test_share_of_high_time():
    t = np.linspace(0, 20e-6, 20001)
    mode = mode_signal(t, [5e-6, 15e-6], start_high=False)
    assert high_share(t, mode, VDD / 2, 0, 20e-6) == pytest.approx(0.5, abs=1e-3)
    assert high_share(t, mode, VDD / 2, 10e-6, 20e-6) == pytest.approx(0.5, abs=1e-3)
    assert high_share(t, VDD - mode, VDD / 2, 10e-6, 20e-6) == pytest.approx(0.5, abs=1e-3)
    assert high_share(t, mode, VDD / 2, 0, 10e-6) == pytest.approx(0.5, abs=1e-3)
    assert high_share(t, mode, VDD / 2, 6e-6, 14e-6) == pytest.approx(1.0, abs=1e-3)


def test_start_outside_record_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="not inside"):
        level_changes(t, np.zeros_like(t), VDD / 2, 2e-6)


# the post script on synthetic records

def plate_record(t, slots):
    corners = np.sort(np.concatenate([s * PERIOD + np.array([5e-9, 6e-9, 25e-9, 26e-9]) for s in slots]))
    return np.interp(t, corners, np.tile([0.0, VDD, VDD, 0.0], len(slots)), left=0.0, right=0.0)


def test_fast_to_slow_record(tmp_path):
    t = np.linspace(0, 20e-6, 40001)
    slots = list(range(0, 400, 8))
    write_record(tmp_path / "auto.txt", {
        "time": t,
        "vout": 4.5 + 0.01 * np.sin(2 * np.pi * t / 1e-6),
        "mode": mode_signal(t, [4e-6]),
        "pl1": plate_record(t, slots),
    })
    figures = auto_post.figures(tmp_path, 10e-6, PERIOD, VDD)
    assert figures["mode_final"] == 0
    assert figures["mode_changes"] == 0
    assert figures["fast_share"] == pytest.approx(0.0, abs=1e-3)
    assert figures["vout_mean"] == pytest.approx(4.5, abs=1e-4)
    assert figures["firings_per_window"] == pytest.approx(8.0, abs=0.2)


def test_chatter_record(tmp_path):
    t = np.linspace(0, 20e-6, 40001)
    write_record(tmp_path / "auto.txt", {
        "time": t,
        "vout": np.full_like(t, 4.4),
        "mode": mode_signal(t, [12e-6, 14e-6, 16e-6], start_high=False),
        "pl1": plate_record(t, range(0, 400, 2)),
    })
    figures = auto_post.figures(tmp_path, 10e-6, PERIOD, VDD)
    assert figures["mode_final"] == 1
    assert figures["mode_changes"] == 3
    assert figures["fast_share"] == pytest.approx(0.6, abs=1e-3)
    assert figures["firings_per_window"] == pytest.approx(32.0, abs=0.2)


def test_missing_column_fails(tmp_path):
    t = np.linspace(0, 20e-6, 101)
    write_record(tmp_path / "auto.txt", {"time": t, "vout": t, "pl1": t})
    with pytest.raises(Exception, match="mode"):
        auto_post.figures(tmp_path, 10e-6, PERIOD, VDD)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "auto.txt").write_text(" time vout mode pl1\n0 4.5 1.8 0\n1e-6 4.5 abc 0\n")
    with pytest.raises(Exception):
        auto_post.figures(tmp_path, 0.0, PERIOD, VDD)


# load steps

spec = importlib.util.spec_from_file_location("load_step_post", ROOT / "benches" / "load_step.py")
load_step_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(load_step_post)


def step_record(path, slow_at, fast_at):
    t = np.linspace(0, 60e-6, 60001)
    vout = 4.5 + np.interp(t, [0, 10e-6, 11e-6, 40e-6, 41e-6, 60e-6], [0, 0, 0.03, 0.03, -0.05, -0.05])
    write_record(path / "load_step.txt", {
        "time": t,
        "vout": vout,
        "mode": mode_signal(t, [slow_at, fast_at]),
        "pl1": np.zeros_like(t),
    })


def test_step_times_and_extremes(tmp_path):
    step_record(tmp_path, 13e-6, 42.5e-6)
    figures = load_step_post.figures(tmp_path, 10e-6, 40e-6, VDD)
    assert figures["slow_after_us"] == pytest.approx(3.0005, abs=1e-3)
    assert figures["fast_after_us"] == pytest.approx(2.5005, abs=1e-3)
    assert figures["vout_min_down"] == pytest.approx(4.5, abs=1e-6)
    assert figures["vout_max_down"] == pytest.approx(4.53, abs=1e-6)
    assert figures["vout_min_up"] == pytest.approx(4.45, abs=1e-6)
    assert figures["vout_max_up"] == pytest.approx(4.53, abs=1e-6)


def test_step_without_return_fails(tmp_path):
    step_record(tmp_path, 13e-6, 35e-6)
    with pytest.raises(MeasureError, match="return to fast"):
        load_step_post.figures(tmp_path, 10e-6, 40e-6, VDD)


def test_steps_outside_record_fail(tmp_path):
    step_record(tmp_path, 13e-6, 42.5e-6)
    with pytest.raises(MeasureError, match="inside the record"):
        load_step_post.figures(tmp_path, 40e-6, 10e-6, VDD)
