import os
import subprocess
import sys
from pathlib import Path

import pytest

from oramp.coupling import CouplingError, Kit, Netlist, couplings, figures, parse_loads, read_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SMALL = CASES / "coupling_small.spice"
KIT_ROOT = CASES / "coupling_kit"
VICTIMS = ["fb", "vref"]
AGGRESSORS = ["pl1", "pl2", "pl3", "plb", "strobe", "fire", "clk"]


def small_figures(corner="tt", loads=None, victims=VICTIMS, aggressors=AGGRESSORS):
    rows = figures(read_netlist(SMALL), Kit(KIT_ROOT, corner), victims, aggressors, 1.8, loads or {}, 0.5e-15)
    return dict(rows)


def run_script(*args):
    return subprocess.run([sys.executable, str(ROOT / "oramp" / "coupling.py"), *map(str, args)],
                          capture_output=True, text=True)


# stand-in kit

def test_mim_values_follow_the_kit():
    kit = Kit(KIT_ROOT)
    # m3_1 loses 0.5 um a side: 9.5 * 9.5 + 0.25 * 2 * 19
    assert kit.capacitance("sky130_fd_pr__cap_mim_m3_1", 10.0, 10.0) == pytest.approx(99.75e-15)
    assert kit.capacitance("sky130_fd_pr__cap_mim_m3_2", 10.0, 10.0) == pytest.approx(110e-15)
    high = Kit(KIT_ROOT, "hh")
    assert high.capacitance("sky130_fd_pr__cap_mim_m3_2", 10.0, 10.0) == pytest.approx(220e-15)


def test_missing_kit_fails():
    with pytest.raises(CouplingError):
        Kit(CASES / "nokit")
    with pytest.raises(CouplingError):
        Kit(None)
    with pytest.raises(CouplingError, match="corner"):
        Kit(KIT_ROOT, "nokit")


def test_installed_kit_mim():
    kit = Kit(os.environ.get("PDK_ROOT"))
    lower = kit.capacitance("sky130_fd_pr__cap_mim_m3_1", 30.0, 30.0)
    upper = kit.capacitance("sky130_fd_pr__cap_mim_m3_2", 30.0, 30.0)
    assert 1.5e-15 < lower / 900 < 2.5e-15
    assert 1.5e-15 < upper / 900 < 2.5e-15
    assert kit.capacitance("sky130_fd_pr__cap_mim_m3_1", 60.0, 30.0) == pytest.approx(2 * lower, rel=0.02)


# couplings and shifts

def test_known_couplings():
    values = small_figures()
    assert values["fb_pl1_ff"] == pytest.approx(1.5)
    assert values["fb_pl3_ff"] == pytest.approx(0.75)
    assert values["fb_strobe_ff"] == pytest.approx(0.2)
    assert values["fb_pl2_ff"] == 0 and values["fb_fire_ff"] == 0 and values["fb_clk_ff"] == 0
    assert values["vref_clk_ff"] == pytest.approx(2.0)
    assert values["vref_plb_ff"] == pytest.approx(0.25)
    assert values["vref_pl1_ff"] == 0


def test_node_counts_mims_on_either_terminal():
    values = small_figures()
    assert values["fb_parasitic_ff"] == pytest.approx(790.25)
    assert values["fb_mim_ff"] == pytest.approx(209.75)
    assert values["fb_node_ff"] == pytest.approx(1000.0)
    assert values["vref_mim_ff"] == 0
    assert values["vref_node_ff"] == pytest.approx(1000.0)
    assert small_figures("hh")["fb_node_ff"] == pytest.approx(790.25 + 419.5)


def test_shifts():
    values = small_figures()
    assert values["fb_pl1_shift_mv"] == pytest.approx(2.7)
    assert values["fb_strobe_shift_mv"] == pytest.approx(0.36)
    assert values["vref_clk_shift_mv"] == pytest.approx(3.6)
    assert values["fb_max_shift_mv"] == pytest.approx(2.7)
    assert values["fb_output_shift_mv"] == pytest.approx(10.125)
    assert values["vref_output_shift_mv"] == pytest.approx(13.5)


def test_worst_in_both_orders():
    # the worst aggressor is first in the list on FB and last on VREF; the worst victim is VREF
    # without its load and FB with it
    plain = small_figures()
    assert plain["fb_max_coupling_ff"] == pytest.approx(1.5)
    assert plain["vref_max_coupling_ff"] == pytest.approx(2.0)
    assert plain["output_shift_mv"] == pytest.approx(13.5)
    loaded = small_figures(loads={"vref": 1e-12})
    assert loaded["vref_load_ff"] == pytest.approx(1000.0)
    assert loaded["vref_clk_shift_mv"] == pytest.approx(1.8)
    assert loaded["output_shift_mv"] == pytest.approx(10.125)
    reversed_order = small_figures(victims=VICTIMS[::-1], aggressors=AGGRESSORS[::-1])
    assert reversed_order["fb_max_coupling_ff"] == pytest.approx(1.5)
    assert reversed_order["output_shift_mv"] == pytest.approx(13.5)


def test_budget_count():
    values = small_figures()
    assert values["budget_ff"] == pytest.approx(0.5)
    assert values["fb_over_budget"] == 2
    assert values["vref_over_budget"] == 1


def test_mim_between_victim_and_aggressor_couples():
    netlist = Netlist([("fb", "vss", 100e-15)], [("strobe", "fb", "sky130_fd_pr__cap_mim_m3_2", 10.0, 10.0)],
                      {"fb", "vss", "strobe"})
    joined, node = couplings(netlist, Kit(KIT_ROOT), "fb", ["strobe"])
    assert joined["strobe"] == pytest.approx(110e-15)
    assert node["mim"] == pytest.approx(110e-15)


# faults

def test_missing_net_fails():
    with pytest.raises(CouplingError, match="clk"):
        figures(read_netlist(CASES / "coupling_no_clk.spice"), Kit(KIT_ROOT), VICTIMS, AGGRESSORS, 1.8, {}, 0.5e-15)
    with pytest.raises(CouplingError, match="vbias"):
        small_figures(victims=["fb", "vbias"])


@pytest.mark.parametrize("case", ["coupling_garbled.spice", "coupling_mim_no_size.spice", "no_such_netlist.spice",
                                  "node_cap_no_caps.spice", "empty.txt"])
def test_bad_netlists_fail(case):
    with pytest.raises(CouplingError):
        read_netlist(CASES / case)


@pytest.mark.parametrize("text", ["VREF", "VREF=", "VREF=1pF", "VOUT=1p", "=1p"])
def test_bad_loads_fail(text):
    with pytest.raises(CouplingError):
        parse_loads([text], VICTIMS)


def test_two_loads_on_one_net_fail():
    with pytest.raises(CouplingError):
        parse_loads(["VREF=1p", "vref=2p"], VICTIMS)


# script

def test_script_prints_figures():
    result = run_script(SMALL, "--pdk-root", KIT_ROOT, "--load", "VREF=1p")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["fb_strobe_ff"]) == pytest.approx(0.2)
    assert float(lines["vref_clk_shift_mv"]) == pytest.approx(1.8)
    assert float(lines["output_shift_mv"]) == pytest.approx(10.125)


def test_script_takes_names_in_any_case():
    result = run_script(SMALL, "--pdk-root", KIT_ROOT, "--victims", "Fb", "--aggressors", "pl1", "Strobe")
    assert result.returncode == 0, result.stderr
    assert "fb_pl1_ff = 1.5\n" in result.stdout


@pytest.mark.parametrize("args", [["no_such_netlist.spice"], [SMALL, "--aggressors", "PL4"],
                                  [CASES / "coupling_garbled.spice"], [SMALL, "--vdd", "0"],
                                  [SMALL, "--victims", "FB", "--aggressors", "FB"]])
def test_script_fails(args):
    result = run_script(*args, "--pdk-root", KIT_ROOT)
    assert result.returncode != 0
    assert result.stderr.startswith("coupling: ")
    assert result.stdout == ""


def test_script_fails_without_kit():
    result = run_script(SMALL, "--pdk-root", CASES / "nokit")
    assert result.returncode != 0 and "coupling:" in result.stderr
