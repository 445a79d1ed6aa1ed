import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from oramp import model
from oramp.model import ModelError, Pump, PumpParameters, SpeedController

RTL = Path(__file__).resolve().parent.parent / "rtl" / "oramp_speed.sv"


def ideal(vdd=1.8, c=20e-12, a=1.0):
    return PumpParameters(vdd=vdd, flying=(c, c, c), ratio=(a, a, a), boost=1e-12, boost_ratio=1.0,
                          switch=(0.0, 0.0, 0.0), drop=0.0, returned=0.0)


def no_load(vout):
    return 0.0


# pump, ideal limit


def test_open_circuit_is_four_vdd():
    assert model.every_cycle(ideal(), no_load, 100e-12, cycles=600) == pytest.approx(4 * 1.8, abs=1e-3)


def test_output_resistance_is_n_over_fc():
    # 3 / (20 MHz x 20 pF) = 7.5 kohm
    high = model.capacity(ideal(), 6.0)
    low = model.capacity(ideal(), 5.0)
    assert 1.0 / (low - high) == pytest.approx(7.5e3, rel=0.01)
    assert high == pytest.approx((7.2 - 6.0) / 7.5e3, rel=0.01)


def test_stage_gain_scales_with_c_over_c_plus_cs():
    # Cs = C/4, so a = 0.8 and the open-circuit output is (1 + 3a) VDD = 6.12 V
    output = model.every_cycle(ideal(a=0.8), no_load, 100e-12, cycles=800)
    assert output == pytest.approx((1 + 3 * 0.8) * 1.8, abs=2e-3)


def test_drop_and_returned_charge_lower_the_output():
    base = model.every_cycle(ideal(), no_load, 100e-12)
    dropped = model.every_cycle(replace(ideal(), drop=0.5), no_load, 100e-12)
    returned = model.every_cycle(replace(ideal(), returned=0.5e-12), no_load, 100e-12)
    assert base - dropped == pytest.approx(0.5, abs=2e-3)
    assert 0.02 < base - returned < 0.2


def test_transfer_settles_as_an_exponential():
    # 10 pF with 10 pF gives 5 pF, 1 kohm makes 5 ns; 2 V over two time constants moves 8.64665 pC
    assert model.transfer(3.0, 1.0, 10e-12, 10e-12, 1e3, 10e-9) == pytest.approx(8.64665e-12, rel=1e-5)
    assert model.transfer(1.0, 3.0, 10e-12, 10e-12, 1e3, 10e-9) == 0.0
    assert model.transfer(3.0, 1.0, 10e-12, None, 0.0, 10e-9, drop=0.5) == pytest.approx(15e-12)


def test_one_cycle_by_hand():
    # VDD 1.8 V, C 10 pF with no Cs, ideal switches, Vd 0.5 V, 1 pC returned, boost 1 pF, Cout 100 pF
    # P1 rises: n1 3.6 - 0.1 = 3.5, n2 1.2 + 0.1 = 1.3, n3 4.8 - 0.1 = 4.7, nb 3.2
    # n1 with n2: 2.4 each; n3 to nb: (10/11 pF)(1.0 V) = 0.909091 pC, n3 4.609091, nb 4.109091
    # n3 to VOUT: (9.090909 pF)(0.109091 V) = 0.991736 pC, n3 4.509917, VOUT 4.009917
    # P2 rises, P1 falls: n1 0.7, n2 4.1, n3 2.709917, nb 5.909091
    # rest: n1 refills to 1.8, n2 and n3 share at 3.404959
    parameters = replace(ideal(c=10e-12), drop=0.5, returned=1e-12)
    pump = Pump(parameters, 4.0, 100e-12, nodes=(1.8, 3.0, 3.0, 5.0))
    pump.half(True, no_load)
    assert (pump.v1, pump.v2, pump.v3, pump.vb, pump.vout) == pytest.approx((0.7, 4.1, 2.709917, 5.909091, 4.009917), abs=1e-6)
    pump.half(False, no_load)
    assert (pump.v1, pump.v2, pump.v3, pump.vb, pump.vout) == pytest.approx((1.8, 3.404959, 3.404959, 5.909091, 4.009917), abs=1e-6)


def test_load_drains_the_output():
    # 40 uA for 25 ns out of 100 pF is 10 mV
    pump = Pump(ideal(), 4.5, 100e-12, nodes=(1.8, 3.0, 3.0, 5.0))
    pump.half(False, lambda vout: 40e-6)
    assert pump.vout == pytest.approx(4.49, abs=1e-9)


@pytest.mark.parametrize("change", [dict(flying=(20e-12, 20e-12)), dict(ratio=(1.0, 1.2, 1.0)), dict(switch=(0.0, -1.0, 0.0)),
                                    dict(boost=0.0), dict(edge=30e-9)])
def test_bad_parameters_fail(change):
    with pytest.raises(ModelError):
        replace(ideal(), **change).check()


# fit


def test_fit_finds_a_known_returned_charge():
    truth = replace(ideal(), switch=(400.0, 400.0, 450.0), drop=0.6, returned=0.4e-12, ratio=(0.99, 0.99, 0.99))
    loads = (model.resistive(56.25e3), model.resistive(450e3))
    targets = [model.every_cycle(truth, load, 100e-12) for load in loads]
    fitted, misses = model.fit_returned(replace(truth, returned=0.0), 100e-12, loads, targets)
    assert fitted.returned == pytest.approx(0.4e-12, rel=1e-3)
    assert np.max(np.abs(misses)) < 1e-5


def test_fit_reports_what_it_cannot_meet():
    truth = replace(ideal(), drop=0.6)
    loads = (model.resistive(56.25e3), model.resistive(450e3))
    targets = [model.every_cycle(truth, load, 100e-12) for load in loads]
    targets[1] += 0.02
    _, misses = model.fit_returned(truth, 100e-12, loads, targets)
    assert misses[0] - misses[1] == pytest.approx(0.02, abs=2e-3)
    assert misses[0] > 0.005 and misses[1] < -0.005


def test_fit_needs_a_target_for_each_load():
    with pytest.raises(ModelError):
        model.fit_returned(ideal(), 100e-12, (no_load,), [])


# regulation loop


def loop(**change):
    values = dict(cout=500e-12, divider=4.5e6, tap=1.2 / 4.5, vref=1.2, offset=0.0, noise=0.0, seed=1)
    values.update(change)
    return model.LoopParameters(**values)


def regulated(parameters, **change):
    record = model.regulate(parameters, loop(**change), lambda t: model.resistive(112.5e3), 1000,
                            nodes=(1.8, 4.1, 4.1, 5.5))
    return model.window_mean(record, 2e-6, 50e-9), model.firing_density(record, 2e-6, 50e-9)


def test_loop_holds_the_trip_point():
    parameters = replace(ideal(), switch=(400.0, 400.0, 450.0), drop=0.6, returned=0.3e-12, ratio=(0.99, 0.99, 0.99))
    mean, density = regulated(parameters)
    assert 4.5 < mean < 4.53
    assert 0.05 < density < 0.5

    # an offset of +3.75 mV at the tap moves the output up by 14 mV
    shifted, _ = regulated(parameters, offset=3.75e-3)
    assert shifted - mean == pytest.approx(14e-3, abs=4e-3)


def test_noise_is_seeded():
    parameters = replace(ideal(), drop=0.6, returned=0.3e-12)
    assert regulated(parameters, noise=2e-3, seed=5) == regulated(parameters, noise=2e-3, seed=5)
    assert regulated(parameters, noise=2e-3, seed=5) != regulated(parameters, noise=2e-3, seed=6)


def test_no_firing_before_enable():
    record = model.regulate(ideal(), loop(), lambda t: model.resistive(112.5e3), 40, enable_at=0.2125e-6, vout=4.0)
    # EN rises before the fall at 225 ns, the controller moves at the third fall (325 ns),
    # and the first firing is at the rise at 350 ns
    assert record.time[record.firing][0] == pytest.approx(350e-9)


def test_window_mean_needs_two_firings():
    record = model.regulate(ideal(), loop(), lambda t: model.resistive(112.5e3), 100, vout=5.0)
    with pytest.raises(ModelError):
        model.window_mean(record, 0.0, 50e-9)


# speed controller


def run(controller, fires, slow=False, auto=True):
    modes, allows = [], []
    for fire in fires:
        controller.rise(fire)
        controller.fall(slow, auto)
        modes.append(controller.mode)
        allows.append(controller.allow)
    return modes, allows


def released(**thresholds):
    controller = SpeedController(**thresholds)
    controller.fall(False, False)
    controller.fall(False, False)
    return controller


def test_reset_release_takes_two_falls():
    controller = SpeedController()
    _, allows = run(controller, [False] * 3, auto=False)
    assert allows == [False, False, True]


def test_pin_slow_allows_one_cycle_in_eight():
    # the phase is 1 after the first update, so the eighth update makes it 0
    _, allows = run(released(), [False] * 24, slow=True, auto=False)
    assert [k for k, allow in enumerate(allows) if allow] == [7, 15, 23]


def test_quiet_window_goes_slow():
    modes, _ = run(released(), [False] * 70)
    assert modes[:63] == [True] * 63
    assert modes[63:] == [False] * 7


@pytest.mark.parametrize("firings, slow", [(4, True), (5, False)])
def test_window_threshold_both_sides(firings, slow):
    # ALLOW is still low in the first cycle after the release, so firing starts in the second
    fires = [1 <= k <= firings for k in range(64)]
    modes, _ = run(released(), fires)
    assert modes[63] is (not slow)


def test_three_firings_in_allowed_slots_go_fast():
    controller = released()
    run(controller, [False] * 64)
    assert controller.mode is False

    # fire every cycle: only allowed slots count, and the third returns to fast
    slots = 0
    for cycle in range(40):
        allowed = controller.allow
        modes, _ = run(controller, [True])
        slots += allowed
        if slots < 3:
            assert modes[0] is False, f"fast after {slots} allowed firings"
        else:
            assert modes[0] is True
            break
    assert slots == 3
    assert controller.streak == 0 and controller.window == 0 and controller.firings == 0


def test_a_quiet_slot_clears_the_streak():
    controller = released()
    run(controller, [False] * 64)
    pattern = [True, True, False, True, True]
    for fire in pattern:
        while not controller.allow:
            run(controller, [fire])
        run(controller, [fire])
        assert controller.mode is False
    while not controller.allow:
        run(controller, [True])
    run(controller, [True])
    assert controller.mode is True


def test_pin_mode_holds_the_automatic_state_empty():
    controller = released()
    run(controller, [True] * 10, auto=False)
    assert (controller.window, controller.firings, controller.streak, controller.auto_fast) == (0, 0, 0, True)


def test_thresholds_match_the_rtl():
    text = RTL.read_text()
    defaults = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text))
    assert int(defaults["WINDOW_CYCLES"]) == model.WINDOW_CYCLES
    assert int(defaults["SLOW_MAX_FIRINGS"]) == model.SLOW_MAX_FIRINGS
    assert int(defaults["FAST_RUN"]) == model.FAST_RUN
