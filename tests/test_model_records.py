from pathlib import Path

import pytest

from oramp import model
from oramp.model_records import current_load, firings_per_window, held, parameters
from oramp.records import RecordError

CASES = Path(__file__).parent / "cases"


def test_parameters_read_back():
    pump, loop = parameters(CASES / "model_parameters.json")
    assert pump.flying == (2.09e-11, 2.09e-11, 2.09e-11)
    assert pump.switch[2] == 465.0
    assert loop.tap == 0.26667 and loop.seed == 1


@pytest.mark.parametrize("case, message", [("model_parameters_garbled.json", "three stages"),
                                           ("absent.json", "no such parameter file")])
def test_bad_parameters_fail(case, message):
    with pytest.raises((RecordError, model.ModelError), match=message):
        parameters(CASES / case)


def test_slow_mode_fires_less_often():
    pump, loop = parameters(CASES / "model_parameters.json")
    fast = firings_per_window(pump, loop, 40e-6)
    assert 5 < fast < 20
    mean, ripple, record = held(pump, loop, current_load(4e-6), True, 2400, 20e-6)
    assert 4.49 < mean < 4.56
    assert ripple > 0.005
    allowed = record.firing[record.time > 20e-6]
    assert allowed.sum() < 0.125 * allowed.size / 2 + 1
