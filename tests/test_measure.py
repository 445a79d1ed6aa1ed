import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from oramp.measure import (
    MeasureError,
    efficiency,
    falling_edges,
    firing_density,
    firing_steps,
    firing_window,
    overshoot,
    rising_edges,
    ripple_pp,
    settle_time,
    time_mean,
    trip_offset,
    worst_deviation,
)

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
PERIOD = 50e-9
P1_DELAY = 5e-9
EDGE = 1e-9
P1_HIGH = 19e-9
STEP_RISE = 2e-9


# pump-like signals

def plate_corners(slots):
    """Corner times of the P1 plate for the given clock slots, trapezoids of 0 to VDD."""
    starts = np.asarray(slots) * PERIOD + P1_DELAY
    return np.sort(np.concatenate([starts, starts + EDGE, starts + EDGE + P1_HIGH, starts + 2 * EDGE + P1_HIGH]))


def plate(t, slots):
    corners = plate_corners(slots)
    levels = np.tile([0.0, VDD, VDD, 0.0], len(slots))
    return np.interp(t, corners, levels, left=0.0, right=0.0)


def sawtooth(t, slots, step, droop):
    """Output that rises by step over STEP_RISE once P1 is high, and droops at droop V/s between firings."""
    fired = np.zeros_like(t)
    for slot in slots:
        begin = slot * PERIOD + P1_DELAY + EDGE
        fired += np.clip((t - begin) / STEP_RISE, 0.0, 1.0)
    return step * fired - droop * t


def grid(stop, slots, coarse=5e-9, extra=()):
    """Time points that hold every corner of the plate and the output, so that linear interpolation is exact."""
    corners = plate_corners(slots)
    rises = np.asarray(slots) * PERIOD + P1_DELAY + EDGE
    t = np.concatenate([np.arange(0.0, stop, coarse), [stop], corners, rises + STEP_RISE, extra])

    # a record keeps eight digits, so points closer than a picosecond would repeat a time
    t = np.unique(np.round(t, 12))
    return t[t <= stop]


def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(stream, table, fmt="% .7e", delimiter=" ")


# edges and windows

def test_edges_of_a_triangle():
    t = np.linspace(0, 4e-6, 401)
    v = np.interp(t, [0, 1e-6, 2e-6, 3e-6, 4e-6], [0, 1, 0, 1, 0])
    assert rising_edges(t, v, 0.25) == pytest.approx([0.25e-6, 2.25e-6], abs=1e-15)
    assert falling_edges(t, v, 0.25) == pytest.approx([1.75e-6, 3.75e-6], abs=1e-15)


def test_edges_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.4, 2.4, 0.0])
    assert rising_edges(t, v, 0.9) == pytest.approx([1.25])
    assert falling_edges(t, v, 0.9) == pytest.approx([2.625])


def test_firing_window_takes_whole_cycles():
    slots = range(10)
    t = grid(10 * PERIOD, slots)
    pl1 = plate(t, slots)
    first, last = firing_window(t, pl1, VDD / 2, start=120e-9)
    assert first == pytest.approx(3 * PERIOD + P1_DELAY + EDGE / 2, abs=1e-15)
    assert last == pytest.approx(9 * PERIOD + P1_DELAY + EDGE / 2, abs=1e-15)
    first, last = firing_window(t, pl1, VDD / 2, stop=160e-9)
    assert (first, last) == pytest.approx((5.5e-9, 155.5e-9), abs=1e-15)


def test_firing_window_needs_two_firings():
    t = grid(10 * PERIOD, [2])
    with pytest.raises(MeasureError, match="1 firings"):
        firing_window(t, plate(t, [2]), VDD / 2)


def test_firing_window_outside_record():
    t = grid(10 * PERIOD, range(10))
    with pytest.raises(MeasureError, match="not inside"):
        firing_window(t, plate(t, range(10)), VDD / 2, start=1e-6)


@pytest.mark.parametrize("slots, density", [
    (range(20), 1.0),
    (range(0, 20, 2), 0.5),
    ([0, 1, 2, 7, 19], 4 / 19),
    ([0, 19], 1 / 19),
])
def test_firing_density(slots, density):
    t = grid(20 * PERIOD, slots)
    edges = rising_edges(t, plate(t, slots), VDD / 2)
    assert firing_density(edges, edges[0], edges[-1], PERIOD) == pytest.approx(density)


def test_firing_density_counts_the_window_only():
    edges = (np.arange(20) * PERIOD) + P1_DELAY
    assert firing_density(edges, edges[5], edges[15], PERIOD) == pytest.approx(1.0)
    assert firing_density(edges, edges[5], edges[15], 2 * PERIOD) == pytest.approx(2.0)


@pytest.mark.parametrize("t1, period", [(3.5 * PERIOD, PERIOD), (0.5 * PERIOD, PERIOD), (3 * PERIOD, 0.0),
                                        (3 * PERIOD, -PERIOD)])
def test_firing_density_needs_whole_cycles(t1, period):
    with pytest.raises(MeasureError):
        firing_density([0.0, PERIOD], 0.0, t1, period)


def test_firing_density_rejects_nan():
    with pytest.raises(MeasureError, match="nan"):
        firing_density([0.0, np.nan], 0.0, 2 * PERIOD, PERIOD)


# mean and ripple

def test_sawtooth_mean_and_ripple():
    slots = range(40)
    t = grid(40 * PERIOD, slots)
    step, droop = 20e-3, 20e-3 / PERIOD
    vout = 4.49 + sawtooth(t, slots, step, droop)
    t0, t1 = firing_window(t, plate(t, slots), VDD / 2, start=3 * PERIOD)
    floor = 4.49 - droop * (P1_DELAY + EDGE)
    assert time_mean(t, vout, t0, t1) == pytest.approx(floor + step * (0.5 - STEP_RISE / (2 * PERIOD)), abs=1e-9)
    assert ripple_pp(t, vout, t0, t1) == pytest.approx(step * (1 - STEP_RISE / PERIOD), abs=1e-9)


def test_mean_interpolates_the_window_ends():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 0.0])
    assert time_mean(t, v, 0.5, 1.0) == pytest.approx(1.5)
    assert time_mean(t, v, 0.5, 1.5) == pytest.approx(1.5)
    assert time_mean(t, v, 0.25, 1.0) == pytest.approx(1.25)
    assert ripple_pp(t, v, 1.5, 2.0) == pytest.approx(1.0)


def test_supply_current_mean():
    starts = np.arange(20) * PERIOD + 3e-9
    corners = np.sort(np.concatenate([starts, starts + 0.1e-9, starts + 10e-9, starts + 10.1e-9]))
    t = np.unique(np.concatenate([np.linspace(0, 1e-6, 201), corners]))
    idd = np.interp(t, corners, np.tile([0.0, 500e-6, 500e-6, 0.0], 20))
    assert time_mean(t, idd, 0.0, 1e-6) == pytest.approx(100e-6, rel=1e-9)


@pytest.mark.parametrize("window", [(-1e-9, 1e-6), (0.0, 2e-6), (5e-7, 5e-7), (6e-7, 5e-7)])
def test_window_outside_record(window):
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="not inside"):
        time_mean(t, np.ones_like(t), *window)
    with pytest.raises(MeasureError, match="not inside"):
        ripple_pp(t, np.ones_like(t), *window)


@pytest.mark.parametrize(
    "t, v",
    [
        (np.linspace(0, 1, 5), np.ones(4)),
        (np.array([0.0, 1.0, 1.0, 2.0]), np.ones(4)),
        (np.array([0.0, 2.0, 1.0, 3.0]), np.ones(4)),
        (np.linspace(0, 1, 4), np.array([1.0, np.nan, 1.0, 1.0])),
        (np.array([0.0]), np.array([1.0])),
    ],
)
def test_bad_series(t, v):
    with pytest.raises(MeasureError):
        time_mean(t, v, 0.0, 0.5)


# settling

def test_first_order_settling():
    tau, start = 2e-6, 1e-6
    t = np.linspace(0, 40e-6, 40001)
    v = np.where(t > start, 4.5 * (1 - np.exp(-(t - start) / tau)), 0.0)
    assert settle_time(t, v, start, 4.5, 0.02) == pytest.approx(tau * math.log(50), rel=1e-4)


def test_settling_from_above():
    tau = 1e-6
    t = np.linspace(0, 20e-6, 20001)
    v = 4.5 * (1 + 0.5 * np.exp(-t / tau))
    assert settle_time(t, v, 0.0, 4.5, 0.02) == pytest.approx(tau * math.log(25), rel=1e-4)


def test_settling_waits_for_the_last_exit():
    t = np.arange(0.0, 11.0)
    v = np.array([0, 4.5, 4.5, 4.0, 4.5, 4.5, 4.5, 4.5, 4.5, 4.5, 4.5])
    assert settle_time(t, v, 0.0, 4.5, 0.02) == pytest.approx(3 + 0.41 / 0.5)


def test_settled_from_the_start():
    t = np.linspace(0, 1, 11)
    assert settle_time(t, np.full(11, 4.5), 0.2, 4.5, 0.02) == 0.0


def test_never_settles():
    t = np.linspace(0, 10e-6, 1001)
    v = 4.5 * (1 - np.exp(-t / 5e-6))
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(t, v, 0.0, 4.5, 0.02)


# firing steps

# overshoot after the first crossing

def bumped(bumps, stop=20e-6):
    """A ramp to 4.50 V at 2 us, then 4.50 V with rectangular bumps of (start, length, height)."""
    t = np.unique(np.round(np.concatenate([np.arange(0.0, stop, 10e-9), [stop]]), 12))
    v = np.where(t < 2e-6, 4.5 * t / 2e-6, 4.5)
    for begin, length, height in bumps:
        v = v + np.where((t >= begin) & (t < begin + length), height, 0.0)
    return t, v


def test_overshoot_of_one_bump():
    t, v = bumped([(5e-6, 3e-6, 0.05)])
    assert overshoot(t, v, 4.5, 18e-6, 1e-6, 4.5) == pytest.approx(0.05, abs=2e-4)


def test_overshoot_averages_a_short_bump():
    t, v = bumped([(5e-6, 0.5e-6, 0.1)])
    assert overshoot(t, v, 4.5, 18e-6, 1e-6, 4.5) == pytest.approx(0.05, abs=2e-3)


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_overshoot_takes_the_larger_bump(first, second):
    t, v = bumped([(5e-6, 2e-6, first), (10e-6, 2e-6, second)])
    assert overshoot(t, v, 4.5, 18e-6, 1e-6, 4.5) == pytest.approx(0.05, abs=2e-4)


def test_overshoot_is_taken_from_the_final_mean():
    t, v = bumped([(5e-6, 3e-6, 0.05)])
    assert overshoot(t, v, 4.5, 18e-6, 1e-6, 4.52) == pytest.approx(0.03, abs=2e-4)


def test_overshoot_ignores_what_follows_the_end():
    t, v = bumped([(5e-6, 2e-6, 0.02), (18.5e-6, 1e-6, 0.2)])
    assert overshoot(t, v, 4.5, 18e-6, 1e-6, 4.5) == pytest.approx(0.02, abs=2e-4)


def test_overshoot_ignores_the_ramp_below_the_level():
    t, v = bumped([])
    v = np.where(t < 2e-6, v + 0.3 * np.sin(np.pi * t / 2e-6), v)
    assert overshoot(t, v, 4.5, 18e-6, 1e-6, 4.5) == pytest.approx(0.0, abs=1e-4)


def test_overshoot_of_a_dip_is_negative():
    t, v = bumped([])
    v = np.where(t >= 2e-6, 4.45, v)
    assert overshoot(t, v, 4.45, 18e-6, 1e-6, 4.5) == pytest.approx(-0.05, abs=1e-3)


@pytest.mark.parametrize("level, t_end, span", [(4.6, 18e-6, 1e-6), (4.5, 2.5e-6, 1e-6), (4.5, 30e-6, 1e-6),
                                                 (4.5, 18e-6, 0.0)])
def test_overshoot_cannot_be_taken(level, t_end, span):
    t, v = bumped([(5e-6, 3e-6, 0.05)])
    with pytest.raises(MeasureError):
        overshoot(t, v, level, t_end, span, 4.5)


def test_overshoot_of_a_garbled_record():
    t, v = bumped([(5e-6, 3e-6, 0.05)])
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        overshoot(t, v, 4.5, 18e-6, 1e-6, 4.5)
    t, v = bumped([(5e-6, 3e-6, 0.05)])
    with pytest.raises(MeasureError, match="increasing"):
        overshoot(t[::-1], v[::-1], 4.5, 18e-6, 1e-6, 4.5)


@pytest.mark.parametrize("level", [0.1 * VDD, 0.5 * VDD])
def test_firing_steps(level):
    slots = [2, 3, 7, 12]
    t = grid(15 * PERIOD, slots)
    step, droop = 30e-3, 0.1e-3 / 1e-9
    vout = 4.5 + sawtooth(t, slots, step, droop)
    pl1 = plate(t, slots)
    crossing = P1_DELAY + EDGE * level / VDD
    late = P1_DELAY + EDGE + STEP_RISE - crossing
    expected = step - droop * late
    assert firing_steps(t, vout, pl1, level, 25e-9) == pytest.approx([expected] * 4, abs=1e-9)


def test_firing_step_needs_its_settling_interval():
    slots = [2, 9]
    t = grid(9 * PERIOD + 20e-9, slots)
    vout = 4.5 + sawtooth(t, slots, 30e-3, 0.0)
    assert len(firing_steps(t, vout, plate(t, slots), VDD / 2, 25e-9)) == 1
    with pytest.raises(MeasureError, match="no firing"):
        firing_steps(t, vout, plate(t, [9]), VDD / 2, 25e-9)


# efficiency

def test_efficiency_of_known_ratio():
    t = np.linspace(0, 1e-6, 10001)
    vout = 4.5 + 0.01 * np.sin(2 * np.pi * t / PERIOD)
    iout = np.full_like(t, 40e-6)
    vdd = np.full_like(t, 1.8)
    idd = 250e-6 * (1 + np.sin(2 * np.pi * t / PERIOD))
    assert efficiency(t, vout, iout, vdd, idd, 0.0, 1e-6) == pytest.approx(0.4, rel=1e-4)


def test_efficiency_without_supply_power():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="supply delivers"):
        efficiency(t, np.full(11, 4.5), np.full(11, 4e-5), np.full(11, 1.8), np.full(11, -1e-4), 0.0, 1e-6)


# comparator trip

def comparator_record(vref, up_trip, down_trip, steps=20001):
    """FB ramps 20 mV either side of vref and back, FIRE = 1 while FB is below the trip of its direction."""
    t = np.linspace(0, 2e-3, steps)
    fb = vref - 20e-3 + 40e-3 * (1 - np.abs(t / 1e-3 - 1))
    peak = int(np.argmax(fb))
    fire = np.empty_like(t)
    fire[: peak + 1] = np.where(fb[: peak + 1] < up_trip, VDD, 0.0)
    fire[peak + 1 :] = np.where(fb[peak + 1 :] < down_trip, VDD, 0.0)

    # the latch is cleared until its first strobe
    fire[:50] = 0.0
    return t, fb, fire


def test_trip_offset_positive():
    vref = 1.2
    t, fb, fire = comparator_record(vref, vref + 3e-3, vref - 1e-3)
    assert trip_offset(t, fb, fire, vref, VDD / 2) == pytest.approx(1e-3, abs=5e-6)


def test_trip_offset_negative():
    vref = 1.2
    t, fb, fire = comparator_record(vref, vref - 1e-3, vref - 5e-3)
    assert trip_offset(t, fb, fire, vref, VDD / 2) == pytest.approx(-3e-3, abs=5e-6)


def test_trip_missing():
    vref = 1.2
    t, fb, fire = comparator_record(vref, vref + 30e-3, vref + 30e-3)
    with pytest.raises(MeasureError, match="never falls"):
        trip_offset(t, fb, fire, vref, VDD / 2)
    t, fb, fire = comparator_record(vref, vref, vref - 30e-3)
    with pytest.raises(MeasureError, match="never rises"):
        trip_offset(t, fb, fire, vref, VDD / 2)


def test_trip_needs_a_ramp_up_and_down():
    t = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError, match="ramp up and then down"):
        trip_offset(t, 1.2 + t, np.zeros_like(t), 1.2, VDD / 2)


# worst deviation

@pytest.mark.parametrize(
    "values, deviation, index",
    [
        ([4.49, 4.53], 0.03, 1),
        ([4.53, 4.49], 0.03, 0),
        ([4.46, 4.52], -0.04, 0),
        ([4.52, 4.46], -0.04, 1),
    ],
)
def test_worst_deviation(values, deviation, index):
    worst, at = worst_deviation(values, 4.5)
    assert worst == pytest.approx(deviation, abs=1e-12)
    assert at == index


def test_worst_deviation_needs_values():
    with pytest.raises(MeasureError):
        worst_deviation([], 4.5)
    with pytest.raises(MeasureError):
        worst_deviation([4.5, float("nan")], 4.5)


# post scripts

def run_post(script, folder, *arguments, environment=None):
    env = dict(os.environ) | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)} | (environment or {})
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def regulation_record(folder, stop=3e-6, step=20e-3, floor=4.49):
    slots = range(int(stop / PERIOD) - 1)
    t = grid(stop, slots)
    pl1 = plate(t, slots)
    vout = floor + sawtooth(t, slots, step, step / PERIOD) + step / PERIOD * (P1_DELAY + EDGE)
    write_record(folder / "regulation.txt", {
        "time": t,
        "vout": vout,
        "pl1": pl1,
        "idd": 100e-6 + 250e-6 * pl1 / VDD,
        "iload": np.full_like(t, 40e-6),
        "vdd": np.full_like(t, VDD),
    })
    return floor + step * (0.5 - STEP_RISE / (2 * PERIOD))


def test_regulation_script(tmp_path):
    mean = regulation_record(tmp_path)
    done, figures = run_post("regulation.py", tmp_path, "--skip-us", "0.5")
    assert done.returncode == 0, done.stderr
    step = 20e-3
    assert figures["vout_mean"] == pytest.approx(mean, abs=1e-6)
    assert figures["ripple_mv"] == pytest.approx(step * (1 - STEP_RISE / PERIOD) * 1e3, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(200, abs=0.01)
    assert figures["efficiency_pct"] == pytest.approx(mean * 40e-6 / (VDD * 200e-6) * 100, abs=0.01)
    late = EDGE * 0.9 + STEP_RISE
    assert figures["step_mv"] == pytest.approx(step * (1 - late / PERIOD) * 1e3, abs=1e-3)
    assert figures["firings"] == 49
    assert figures["firing_density"] == pytest.approx(1.0)


def test_regulation_skip(tmp_path):
    regulation_record(tmp_path)
    done, figures = run_post("regulation.py", tmp_path, "--skip-us", "1")
    assert done.returncode == 0, done.stderr
    assert figures["firings"] == 39


def enable_record(folder, fast_final, slow_final, tau=1e-6, bump=(0.0, 0.0, 0.0), mode_edges=(24e-6,)):
    en_time, slow_time, stop = 1.0125e-6, 21.0125e-6, 46e-6
    fast_slots = np.arange(int(en_time / PERIOD) + 1, int(slow_time / PERIOD))
    slow_slots = np.arange(fast_slots[-1] + 8, int(stop / PERIOD) - 1, 8)
    slots = np.concatenate([fast_slots, slow_slots])
    rises = slots * PERIOD + P1_DELAY + EDGE / 2
    en_edge = [en_time - EDGE / 2, en_time + EDGE / 2]
    t = grid(stop, slots, coarse=10e-9, extra=np.concatenate([rises, rises + EDGE, en_edge]))
    pl1 = plate(t, slots)
    en = np.interp(t, en_edge, [0.0, VDD])

    # zero-mean ripple over every cycle between P1 rises
    index = np.clip(np.searchsorted(rises, t, side="right") - 1, 0, None)
    since = t - rises[index]
    length = np.diff(np.append(rises, rises[-1] + 8 * PERIOD))[index]
    ripple = 5e-3 * np.where(since < EDGE, since / EDGE - 0.5, 0.5 - (since - EDGE) / (length - EDGE))
    ripple = np.where(t >= rises[0], ripple, 0.0)

    fast = fast_final * (1 - np.exp(-np.clip(t - en_time, 0, None) / tau))
    slow = slow_final + (fast_final - slow_final) * np.exp(-np.clip(t - slow_time, 0, None) / 1e-6)
    vout = np.where(t < slow_time, fast, slow) + ripple
    begin, length, height = bump
    vout = vout + np.where((t >= begin) & (t < begin + length), height, 0.0)

    # mode starts fast and toggles at each of mode_edges
    mode = VDD * (np.searchsorted(np.asarray(mode_edges), t, side="right") % 2 == 0)
    write_record(folder / "enable.txt", {"time": t, "vout": vout, "pl1": pl1, "en": en, "mode": mode})
    return tau * math.log(50)


@pytest.mark.parametrize("fast_final, slow_final, worst", [(4.52, 4.47, 30), (4.46, 4.51, 40)])
def test_enable_script(tmp_path, fast_final, slow_final, worst):
    settle = enable_record(tmp_path, fast_final, slow_final)
    done, figures = run_post("enable.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["vout_fast"] == pytest.approx(fast_final, abs=0.2e-3)
    assert figures["vout_slow"] == pytest.approx(slow_final, abs=0.2e-3)
    assert figures["settle_us"] == pytest.approx(settle * 1e6, abs=0.1)
    assert figures["worst_error_mv"] == pytest.approx(worst, abs=0.2)
    assert figures["overshoot_mv"] == pytest.approx(0, abs=0.5)
    assert (figures["mode_fast"], figures["mode_final"], figures["mode_changes"]) == (1, 0, 0)


# changes are counted from 10 us after the step to automatic mode, at 31.0125 us
@pytest.mark.parametrize("edges, fast, final, changes", [
    ((24e-6,), 1, 0, 0),
    ((), 1, 1, 0),
    ((24e-6, 33e-6, 40e-6), 1, 0, 2),
    ((24e-6, 40e-6), 1, 1, 1),
    ((18e-6,), 0, 0, 0),
])
def test_enable_script_mode(tmp_path, edges, fast, final, changes):
    enable_record(tmp_path, 4.51, 4.5, mode_edges=edges)
    done, figures = run_post("enable.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert (figures["mode_fast"], figures["mode_final"], figures["mode_changes"]) == (fast, final, changes)


@pytest.mark.parametrize("bump, above", [((5e-6, 3e-6, 0.04), 40), ((5e-6, 0.5e-6, 0.04), 20),
                                         ((30e-6, 3e-6, 0.04), 0)])
def test_enable_script_overshoot(tmp_path, bump, above):
    enable_record(tmp_path, 4.51, 4.5, tau=0.5e-6, bump=bump)
    done, figures = run_post("enable.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["overshoot_mv"] == pytest.approx(above, abs=1)


def test_enable_script_checks_the_enable_time(tmp_path):
    enable_record(tmp_path, 4.5, 4.5)
    done, figures = run_post("enable.py", tmp_path, "--en-us", "2.0125")
    assert done.returncode != 0
    assert "EN rises" in done.stderr
    assert figures == {}


def supply_records(folder, means):
    slots = range(int(9e-6 / PERIOD) - 1)
    t = grid(9e-6, slots)
    pl1 = plate(t, slots)
    level = np.select([t < 3e-6, t < 6e-6], means[:2], means[2])
    vout = level + 0.01 * np.sin(2 * np.pi * (t - P1_DELAY - EDGE / 2) / PERIOD)
    write_record(folder / "supply_ripple.txt", {"time": t, "vout": vout, "pl1": pl1})


@pytest.mark.parametrize(
    "means, strobe, p1, worst",
    [((4.5, 4.512, 4.49), 12, -10, 12), ((4.5, 4.485, 4.508), -15, 8, 15)],
)
def test_supply_ripple_script(tmp_path, means, strobe, p1, worst):
    supply_records(tmp_path, means)
    done, figures = run_post("supply_ripple.py", tmp_path, "--window-us", "3", "--skip-us", "0.5")
    assert done.returncode == 0, done.stderr
    assert figures["shift_strobe_mv"] == pytest.approx(strobe, abs=1e-3)
    assert figures["shift_p1_mv"] == pytest.approx(p1, abs=1e-3)
    assert figures["shift_mv"] == pytest.approx(worst, abs=1e-3)


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("script, record", [
    ("regulation.py", "regulation.txt"),
    ("enable.py", "enable.txt"),
    ("supply_ripple.py", "supply_ripple.txt"),
])
def test_scripts_fail_on_bad_records(tmp_path, script, record):
    regulation_record(tmp_path)
    enable_record(tmp_path, 4.5, 4.5)
    supply_records(tmp_path, (4.5, 4.5, 4.5))
    garble(tmp_path / record)
    arguments = {"regulation.py": ["--skip-us", "0.5"], "supply_ripple.py": ["--window-us", "3", "--skip-us", "0.5"]}
    done, figures = run_post(script, tmp_path, *arguments.get(script, []))
    assert done.returncode != 0
    assert "not a number" in done.stderr
    assert figures == {}

    (tmp_path / record).unlink()
    done, figures = run_post(script, tmp_path)
    assert done.returncode != 0
    assert "no such record" in done.stderr
    assert figures == {}


def test_scripts_need_the_run_folder(tmp_path):
    regulation_record(tmp_path)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "regulation.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert done.stdout == ""


# comparator offset post script

def offset_record(folder, up_trip, down_trip, vref=1.2):
    t = np.linspace(0, 20e-6, 4001)
    fb = vref + np.interp(t, [0, 10e-6, 20e-6], [-0.02, 0.02, -0.02])
    rising = t <= 10e-6
    fire = np.where(rising, fb < up_trip, fb < down_trip) * VDD
    write_record(folder / "offset.txt", {"time": t, "fb": fb, "fire": fire})


@pytest.mark.parametrize("up, down, offset", [(3e-3, -1e-3, 1.0), (-1e-3, -4e-3, -2.5)])
def test_comparator_offset_script(tmp_path, up, down, offset):
    offset_record(tmp_path, 1.2 + up, 1.2 + down)
    done, figures = run_post("comparator_offset.py", tmp_path, environment={"SIGNOFF_VREF": "1.2"})
    assert done.returncode == 0, done.stderr
    assert figures["offset_mv"] == pytest.approx(offset, abs=0.05)


def test_comparator_offset_script_fails_on_bad_records(tmp_path):
    offset_record(tmp_path, 1.203, 1.199)
    garble(tmp_path / "offset.txt")
    done, figures = run_post("comparator_offset.py", tmp_path, environment={"SIGNOFF_VREF": "1.2"})
    assert done.returncode != 0 and figures == {}

    (tmp_path / "offset.txt").unlink()
    done, figures = run_post("comparator_offset.py", tmp_path, environment={"SIGNOFF_VREF": "1.2"})
    assert done.returncode != 0 and "no such record" in done.stderr

    offset_record(tmp_path, 1.3, 1.3)
    done, figures = run_post("comparator_offset.py", tmp_path, environment={"SIGNOFF_VREF": "1.2"})
    assert done.returncode != 0 and figures == {}


@pytest.mark.parametrize("vref, reason", [("", "not set"), ("1.2V", "not a number")])
def test_comparator_offset_script_needs_vref(tmp_path, vref, reason):
    offset_record(tmp_path, 1.203, 1.199)
    done, figures = run_post("comparator_offset.py", tmp_path, environment={"SIGNOFF_VREF": vref})
    assert done.returncode != 0 and figures == {}
    assert "SIGNOFF_VREF" in done.stderr and reason in done.stderr
