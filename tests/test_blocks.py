import math
from pathlib import Path

import numpy as np
import pytest

from oramp import blocks
from oramp.blocks import BlockError
from oramp.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_flat_pump_units_and_plate_term():
    units = blocks.mim_units(CASES / "model_pump_flat.spice")
    assert blocks.flying_units(units) == ([2, 2, 1], [1, 1])
    assert blocks.plate_capacitance(CASES / "model_pump_flat.spice", "n1", "pl1") == pytest.approx(1.0e-12)
    assert blocks.plate_capacitance(CASES / "model_pump_flat.spice", "n3", "pl3") == pytest.approx(0.5e-12)
    assert blocks.plate_capacitance(CASES / "model_pump_flat.spice", "n2", "pl2") == 0.0


def test_nested_pump_units():
    units = blocks.mim_units(CASES / "model_pump_nested.spice")
    assert blocks.flying_units(units) == ([2, 2, 2], [1, 1])


@pytest.mark.parametrize("case, message", [
    ("model_pump_no_stage.spice", "do not form three flying capacitors"),
    ("model_pump_garbled.spice", "has no w or l"),
    ("model_pump_small_unit.spice", "15 x 15 um"),
    ("missing.spice", "no such netlist"),
])
def test_bad_netlists_fail(case, message):
    with pytest.raises(BlockError, match=message):
        blocks.flying_units(blocks.mim_units(CASES / case))


def test_printed_values():
    text = "ratio1 = 9.9e-01\nNo. of Data Rows : 1\n  unit_f = 1.8e-12\nratio1 = 0.5\n"
    assert blocks.printed(text, ["ratio1", "unit_f"]) == {"ratio1": 0.5, "unit_f": 1.8e-12}
    with pytest.raises(BlockError, match="printed no cout_f"):
        blocks.printed(text, ["cout_f"])
    with pytest.raises(BlockError, match="printed no gain"):
        blocks.printed("gain = nan\n", ["gain"])


def test_noise_share():
    text = "\n".join([
        "onoise_total_r.xdiv.xrt1.x0.rbody = 3e-06",
        "onoise_total_r.xdiv.xrt1.x0.rbody_thermal = 3e-06",
        "onoise_total_r.xdiv.xrt2.x0.rbody = 4e-06",
        "onoise_total_r.xcmp.xload_fb.x0.rbody = 9e-04",
    ])
    assert blocks.noise_share(text, "onoise_total_r.xdiv.") == pytest.approx(5e-6)
    with pytest.raises(BlockError, match="no noise"):
        blocks.noise_share(text, "onoise_total_r.xcout.")


def test_expand_writes_out_includes_and_links_the_logic(tmp_path):
    (tmp_path / "inner.inc").write_text('.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/rtl/oramp_speed.sv"]\n')
    (tmp_path / "deck.sp").write_text("title\n.include inner.inc\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    text = blocks.expand(tmp_path / "deck.sp", folder)
    assert text.startswith("title\n.model logic")
    assert 'sim_args=["./cosim_oramp_speed"]' in text
    assert (folder / "cosim_oramp_speed").resolve() == (blocks.ROOT / "rtl" / "oramp_speed.sv").resolve()

    deck = blocks.compose(tmp_path / "deck.sp", folder, "/h.spice", "/n.spice", [("vdd", 1.8)])
    assert deck.split("\n")[:4] == ["title", '.include "/h.spice"', '.include "/n.spice"', ".param vdd=1.8"]

    (tmp_path / "broken.sp").write_text("title\n.include absent.inc\n")
    with pytest.raises(BlockError, match="no such file"):
        blocks.expand(tmp_path / "broken.sp", folder)


def every_cycle_record(tau_far=8e-9, tau_near=4e-9, cycles=30, drop=0.6):
    """Plates at 20 MHz; n1 relaxes to VDD after each P1 fall, n1 and n2 meet after each rise."""
    t = np.arange(0, cycles * 50e-9, 0.1e-9)
    phase = np.mod(t, 50e-9)
    pl1 = np.where(phase < 25e-9, 1.8, 0.0)
    after_rise, after_fall = phase, phase - 25e-9
    n1 = np.where(phase < 25e-9, 3.3 + 0.2 * np.exp(-after_rise / tau_near), 1.8 - 0.3 * np.exp(-after_fall / tau_far))
    n2 = np.where(phase < 25e-9, 3.3 - 0.2 * np.exp(-after_rise / tau_near), 4.8 + 0.1 * np.exp(-after_fall / tau_near))
    n3 = np.where(phase < 25e-9, 5.0 + drop, 4.8 - 0.1 * np.exp(-after_fall / tau_near))
    vout = 5.0 + 0.01 * np.sin(2 * np.pi * t / 50e-9)
    return {"time": t, "pl1": pl1, "pl2": 1.8 - pl1, "vdd": np.full_like(t, 1.8), "n1": n1, "n2": n2, "n3": n3, "vout": vout}


def test_switch_time_constants_of_known_exponentials():
    taus = blocks.switch_time_constants(every_cycle_record(), 50e-9, 20)
    assert taus == pytest.approx((8e-9, 4e-9, 4e-9), rel=0.01)
    taus = blocks.switch_time_constants(every_cycle_record(tau_far=4e-9, tau_near=8e-9), 50e-9, 20)
    assert taus == pytest.approx((4e-9, 8e-9, 8e-9), rel=0.01)


def test_settling_needs_a_decay():
    record = every_cycle_record()
    record["n1"] = np.full_like(record["time"], 1.8)
    with pytest.raises(MeasureError, match="exponential"):
        blocks.switch_time_constants(record, 50e-9, 20)


def test_output_drop_and_final_mean():
    record = every_cycle_record(drop=0.6)
    assert blocks.output_drop(record, 50e-9, 20) == pytest.approx(0.6, abs=0.011)
    assert blocks.final_mean(record, 50e-9, 20) == pytest.approx(5.0, abs=1e-4)
    record = every_cycle_record(drop=0.35)
    assert blocks.output_drop(record, 50e-9, 20) == pytest.approx(0.35, abs=0.011)


def test_spice_values():
    assert blocks.spice_value("1.5meg") == 1.5e6
    assert blocks.spice_value("30") == 30.0
    assert math.isclose(blocks.spice_value("2.1755e-16"), 2.1755e-16)
    with pytest.raises(BlockError):
        blocks.spice_value("3x")
