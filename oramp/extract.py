"""Model parameters of one corner from block runs of the netlist that signoff gives."""

import math
from dataclasses import replace
from pathlib import Path

from oramp import blocks, model
from oramp.records import read_record

BENCHES = Path(__file__).resolve().parent.parent / "benches"
PERIOD = 50e-9
LAST_CYCLES = 40

# loads of the fit and of the test, as resistors at 4.5 V
HEAVY_OHM = 56.25e3
LIGHT_OHM = 450e3
TEST_OHM = 112.5e3
PUMP_LOAD_F = 100e-12


def capacitances(folder, header, netlist):
    """Flying and boost capacitance from the netlist's MIMs, step ratios and Cout from an ac run."""
    stages, (top, bottom) = blocks.flying_units(blocks.mim_units(netlist))
    text = blocks.simulate(BENCHES / "model_ac.sp", folder, header, netlist, "model_ac")
    values = blocks.printed(text, ["ratio1", "ratio2", "ratio3", "ratio_boost", "unit_f", "cout_f"])
    unit = values["unit_f"]
    flying = tuple(count * unit + blocks.plate_capacitance(netlist, f"n{k}", f"pl{k}")
                   for k, count in enumerate(stages, start=1))
    upper = top * unit + blocks.plate_capacitance(netlist, "nb", "nbm")
    lower = bottom * unit + blocks.plate_capacitance(netlist, "nbm", "plb")
    return {
        "flying": flying,
        "ratio": (values["ratio1"], values["ratio2"], values["ratio3"]),
        "boost": upper * lower / (upper + lower),
        "boost_ratio": values["ratio_boost"],
        "cout": values["cout_f"],
        "units": stages,
    }


def pump_runs(folder, header, netlist):
    blocks.simulate(BENCHES / "model_pump.sp", folder, header, netlist, "model_pump")
    heavy = read_record(Path(folder) / "pump_heavy.txt", ["vout", "pl1", "pl2", "vdd", "n1", "n2", "n3"])
    light = read_record(Path(folder) / "pump_light.txt", ["vout", "pl1"])
    return heavy, light


def pump_parameters(folder, header, netlist, vdd):
    """Every pump parameter of the model at one corner, with the outputs that the fit met."""
    caps = capacitances(folder, header, netlist)
    heavy, light = pump_runs(folder, header, netlist)

    totals = [c / a for c, a in zip(caps["flying"], caps["ratio"])]
    equivalent = (totals[0], totals[0] * totals[1] / (totals[0] + totals[1]), totals[1] * totals[2] / (totals[1] + totals[2]))
    taus = blocks.switch_time_constants(heavy, PERIOD, LAST_CYCLES)
    start = model.PumpParameters(
        vdd=vdd, flying=caps["flying"], ratio=caps["ratio"], boost=caps["boost"], boost_ratio=caps["boost_ratio"],
        switch=tuple(tau / c for tau, c in zip(taus, equivalent)),
        drop=blocks.output_drop(heavy, PERIOD, LAST_CYCLES), returned=0.0)

    targets = (blocks.final_mean(heavy, PERIOD, LAST_CYCLES), blocks.final_mean(light, PERIOD, LAST_CYCLES))
    loads = (model.resistive(HEAVY_OHM), model.resistive(LIGHT_OHM))
    fitted, misses = model.fit_returned(start, PUMP_LOAD_F, loads, targets)
    return fitted, caps, targets, misses


def figures_of(parameters, caps):
    """The parameters as printed figures."""
    result = {}
    for k in range(3):
        result[f"c{k + 1}_pf"] = parameters.flying[k] * 1e12
        result[f"ratio{k + 1}"] = parameters.ratio[k]
        result[f"rsw{k + 1}_ohm"] = parameters.switch[k]
    result["boost_pf"] = parameters.boost * 1e12
    result["boost_ratio"] = parameters.boost_ratio
    result["vd_v"] = parameters.drop
    result["returned_pc"] = parameters.returned * 1e12
    result["cout_pf"] = caps["cout"] * 1e12
    return result


def check_finite(figures):
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise model.ModelError(f"{', '.join(bad)} is not a number")
    return figures
