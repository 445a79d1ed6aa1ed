import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from oramp.measure import MeasureError
from oramp.stress import (NFET, PFET, Element, NetlistError, array_figures, capacitor_arrays, flatten, junctions,
                          read_subcircuits, terminal_pairs, worst_difference, worst_forward)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# netlist reading

def test_flatten_names_nodes_by_path():
    elements = {element.name: element for element in flatten(read_subcircuits([CASES / "stress_cells.spice"]), "top")}
    assert elements["xa.xs"] == Element("xa.xs", NFET, ("VDD", "xa.g", "mid", "VDD"))
    assert elements["xb.xs"] == Element("xb.xs", NFET, ("mid", "xb.g", "VOUT", "mid"))
    assert elements["xb.xp"] == Element("xb.xp", PFET, ("xb.g", "VOUT", "PLATE", "PLATE"))
    assert elements["xa.xdnw"].nodes == ("VSS", "VDD")
    assert "rbleed" not in elements


def test_capacitor_arrays_group_units():
    arrays = capacitor_arrays(flatten(read_subcircuits([CASES / "stress_cells.spice"]), "top"))
    assert arrays == {("mid", "PLATE"): ["xa.xc1", "xa.xc2"], ("VOUT", "PLATE"): ["xb.xc1", "xb.xc2"],
                      ("VOUT", "VSS"): ["xload"]}


def test_the_pump_and_passives():
    cells = ["oramp", "oramp_pump", "oramp_stage", "oramp_pump_out", "oramp_divider", "oramp_cout"]
    elements = flatten(read_subcircuits([ROOT / "cells" / f"{cell}.spice" for cell in cells]), "oramp")
    assert sum(element.model in (NFET, PFET) for element in elements) == 3 * 5 + 5
    arrays = capacitor_arrays(elements)
    assert len(arrays[("xpump.n3", "PL3")]) == 11
    assert arrays[("xpump.nb", "xpump.nbm")] == ["xpump.xo.xcb_top"]
    assert len(arrays[("VOUT", "VSS")]) == len(arrays[("VSS", "VOUT")]) == 138


def test_array_figures_take_nodes_in_either_order():
    arrays = {("VOUT", "VSS"): ["xa1", "xa2"], ("VSS", "VOUT"): ["xb1"], ("fb", "VSS"): ["xc1"]}
    grouped = array_figures(arrays, {("VOUT", "VSS"): "cout_v", ("fb", "VSS"): "tap_v"})
    assert grouped == {"cout_v": [("xa1 and 1 more, VOUT to VSS", "VOUT", "VSS"), ("xb1, VSS to VOUT", "VSS", "VOUT")],
                       "tap_v": [("xc1, fb to VSS", "fb", "VSS")]}
    signals = {"VOUT": np.full(11, 4.6), "fb": np.full(11, 1.2)}
    worst = worst_difference(T, signals, grouped["cout_v"])
    assert (worst.value, worst.label) == pytest.approx((4.6, "xa1 and 1 more, VOUT to VSS"))


@pytest.mark.parametrize("arrays, message", [
    ({("VOUT", "VSS"): ["xa1"], ("fb", "VOUT"): ["xf1"]}, "no figure: fb to VOUT"),
    ({("VSS", "VOUT"): ["xb1"]}, "no MIM capacitor for tap_v"),
])
def test_array_figures_fail_on_unknown_or_missing_arrays(arrays, message):
    with pytest.raises(NetlistError, match=message):
        array_figures(arrays, {("VOUT", "VSS"): "cout_v", ("fb", "VSS"): "tap_v"})


def test_terminal_pairs_follow_drain_gate_source_body():
    pairs = terminal_pairs([Element("m", NFET, ("d", "g", "s", "b"))])
    assert [pair[1:] for pair in pairs["vgs"]] == [("g", "s")]
    assert [pair[1:] for pair in pairs["vgd"]] == [("g", "d")]
    assert [pair[1:] for pair in pairs["vgb"]] == [("g", "b")]
    assert [pair[1:] for pair in pairs["vds"]] == [("d", "s")]


def test_junction_directions():
    found = junctions([Element("n", NFET, ("d", "g", "s", "b")), Element("p", PFET, ("d", "g", "s", "w")),
                       Element("dnw", "sky130_fd_pr__model__parasitic__diode_ps2dn", ("VSS", "pocket"))])
    assert [pair[1:] for pair in found] == [("b", "d"), ("b", "s"), ("d", "w"), ("s", "w"), ("VSS", "w"),
                                            ("VSS", "pocket")]


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nxm x y sub\n", "not closed"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "opens inside"),
    (".ends\n", "without .subckt"),
    ("+ w=1\n", "continuation"),
])
def test_bad_netlists(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=message):
        read_subcircuits([path])


def test_port_count_mismatch(tmp_path):
    path = tmp_path / "ports.spice"
    path.write_text(".subckt top a b\nx1 a b leaf\n.ends\n.subckt leaf a b c\n.ends\n")
    with pytest.raises(NetlistError, match="2 nodes for the 3 ports"):
        flatten(read_subcircuits([path]), "top")


def test_missing_netlist(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        read_subcircuits([tmp_path / "absent.spice"])


# worst difference and forward bias

T = np.linspace(0.0, 1e-6, 11)


def test_worst_difference_known_answer():
    signals = {"a": np.full(11, 5.0), "b": np.full(11, 1.0)}
    signals["a"][7] = 7.5
    worst = worst_difference(T, signals, [("a over b", "a", "b"), ("a over ground", "a", "VSS")])
    assert (worst.value, worst.label, worst.time) == pytest.approx((7.5, "a over ground", 0.7e-6))


@pytest.mark.parametrize("low_first", [True, False])
def test_worst_difference_in_both_orders(low_first):
    signals = {"a": np.full(11, 3.0), "b": np.full(11, 1.0), "c": np.full(11, 6.0)}
    pairs = [("small", "a", "b"), ("large", "c", "a")]
    worst = worst_difference(T, signals, pairs if low_first else pairs[::-1])
    assert (worst.value, worst.label) == pytest.approx((3.0, "large"))


def test_worst_difference_takes_the_magnitude():
    signals = {"a": np.full(11, 1.0), "b": np.full(11, 2.0)}
    signals["a"][3] = -4.0
    worst = worst_difference(T, signals, [("a to b", "a", "b")])
    assert (worst.value, worst.time) == pytest.approx((6.0, 0.3e-6))


@pytest.mark.parametrize("low_first", [True, False])
def test_worst_forward_keeps_the_sign(low_first):
    signals = {"anode": np.full(11, 1.0), "cathode": np.full(11, 3.0), "other": np.full(11, 1.5)}
    pairs = [("deep", "anode", "cathode"), ("shallow", "anode", "other")]
    worst = worst_forward(T, signals, pairs if low_first else pairs[::-1])
    assert (worst.value, worst.label) == pytest.approx((-0.5, "shallow"))
    signals["anode"][5] = 2.2
    worst = worst_forward(T, signals, pairs if low_first else pairs[::-1])
    assert (worst.value, worst.label, worst.time) == pytest.approx((0.7, "shallow", 0.5e-6))


def test_missing_node_and_bad_values():
    signals = {"a": np.ones(11), "nan": np.ones(11)}
    signals["nan"][2] = np.nan
    with pytest.raises(MeasureError, match="node b is not in the record"):
        worst_difference(T, signals, [("a to b", "a", "b")])
    with pytest.raises(MeasureError, match="nan"):
        worst_difference(T, signals, [("a to nan", "a", "nan")])
    with pytest.raises(MeasureError, match="no node pairs"):
        worst_difference(T, signals, [])
    with pytest.raises(MeasureError, match="no junctions"):
        worst_forward(T, signals, [])


# stress post script

LEVELS = {"vdd": 1.8, "pl1": 0.0, "pl2": 1.8, "pl3": 0.0, "plb": 1.8, "n1": 2.0, "n2": 3.5, "n3": 4.5, "nb": 6.0,
          "nbm": 3.9, "g1": 3.5, "g2": 4.5, "g3": 6.0, "vout": 4.6, "fb": 1.2}


def stress_record(folder, drop=None):
    t = np.round(np.linspace(0.0, 10e-6, 1001), 12)
    columns = {"time": t} | {name: np.full(t.size, level) for name, level in LEVELS.items()}

    # g3 peaks at 9 V at 6 us, n3 dips to 2.9 V at 8 us, and P1 fires twice
    columns["g3"][600] = 9.0
    columns["n3"][800] = 2.9
    columns["pl1"][(t > 3e-6) & (t < 3.02e-6) | (t > 5e-6) & (t < 5.02e-6)] = 1.8
    if drop:
        del columns[drop]
    names = list(columns)
    with open(folder / "stress.txt", "w") as stream:
        stream.write(" " + "".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(stream, np.column_stack([columns[name] for name in names]), fmt="% .7e")


def run_stress(folder, *arguments):
    env = dict(os.environ) | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "stress.py"), *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    return done, figures


def test_stress_script(tmp_path):
    stress_record(tmp_path)
    done, figures = run_stress(tmp_path, "--from-us", "1")
    assert done.returncode == 0, done.stderr
    assert figures["vgs_max_v"] == pytest.approx(4.5)
    assert figures["vgd_max_v"] == pytest.approx(5.5)
    assert figures["vgb_max_v"] == pytest.approx(5.5)
    assert figures["vds_max_v"] == pytest.approx(5.5)
    expected = {"mim_c1_v": 2.0, "mim_c2_v": 1.7, "mim_c3_v": 4.5, "mim_boost_top_v": 2.1, "mim_boost_bottom_v": 2.1,
                "mim_cout_v": 4.6, "mim_feed_v": 3.4, "mim_tap_v": 1.2, "mim_max_v": 4.6, "forward_max_v": 3.0,
                "n3_max_v": 4.5, "nb_max_v": 6.0, "vout_max_v": 4.6, "window_firings": 2}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name
    assert "vgd_max_v from xpump.x3.xms gate xpump.g3, drain xpump.n2 at 6.0000 us" in done.stdout
    assert "vds_max_v from xpump.x3.xmn drain xpump.g3, source xpump.n2 at 6.0000 us" in done.stdout
    assert "forward_max_v from xpump.x3.xmp drain xpump.g3 to n-well xpump.nb at 6.0000 us" in done.stdout


def test_stress_window_leaves_out_the_start(tmp_path):
    stress_record(tmp_path)
    done, figures = run_stress(tmp_path, "--from-us", "7")
    assert done.returncode == 0, done.stderr
    assert figures["vgs_max_v"] == pytest.approx(3.1)
    assert figures["forward_max_v"] == pytest.approx(1.6)
    assert figures["window_firings"] == 0
    assert "forward_max_v from xpump.x2.xmp drain xpump.g2 to n-well xpump.n3 at 8.0000 us" in done.stdout


@pytest.mark.parametrize("case, message", [("garbled", "not a number"), ("missing", "no such record"),
                                           ("column", "no column g2"), ("window", "outside the record"),
                                           ("cells", "no such netlist")])
def test_stress_script_fails(tmp_path, case, message):
    stress_record(tmp_path, drop="g2" if case == "column" else None)
    arguments = ["--from-us", "11" if case == "window" else "1"]
    if case == "garbled":
        lines = (tmp_path / "stress.txt").read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        (tmp_path / "stress.txt").write_text("\n".join(lines) + "\n")
    if case == "missing":
        (tmp_path / "stress.txt").unlink()
    if case == "cells":
        arguments += ["--cells", str(tmp_path)]
    done, figures = run_stress(tmp_path, *arguments)
    assert done.returncode != 0
    assert message in done.stderr
    assert figures == {}


# trip point post script

def trip_record(folder, up_trip, down_trip, tap=0.2664, start=0.0):
    """VOUT at rest, then 36 mV above and below 4.5 V, FIRE = 1 while VOUT is below the trip of its direction."""
    t = np.round(np.linspace(start, 24.5e-6, 12251), 12)
    vout = np.interp(t, [0, 0.5e-6, 12.5e-6, 24.5e-6], [4.464, 4.464, 4.536, 4.464])
    rising = t <= 12.5e-6
    fire = np.where(vout < np.where(rising, up_trip, down_trip), 1.8, 0.0)

    # the latch comes out of the operating point half set and clears at its first strobe
    fire[t < 0.03e-6] = 0.9
    fire[(t >= 0.03e-6) & (t < 0.05e-6)] = 0.0
    names = ["time", "vout", "fb", "fire"]
    with open(folder / "trip.txt", "w") as stream:
        stream.write(" " + "".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(stream, np.column_stack([t, vout, tap * vout, fire]), fmt="% .7e")


def run_trip(folder, vref="1.2"):
    env = dict(os.environ) | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": vref}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "trip_mismatch.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    return done, figures


@pytest.mark.parametrize("up, down, trip_mv", [(4.506, 4.498, 2.0), (4.497, 4.483, -10.0)])
def test_trip_script(tmp_path, up, down, trip_mv):
    trip_record(tmp_path, up, down)
    done, figures = run_trip(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["trip_mv"] == pytest.approx(trip_mv, abs=0.01)
    assert figures["trip_v"] == pytest.approx(4.5 + trip_mv / 1e3, abs=1e-5)
    assert figures["tap_ratio"] == pytest.approx(0.2664, rel=1e-6)
    assert figures["divider_mv"] == pytest.approx((1.2 / 0.2664 - 4.5) * 1e3, abs=0.01)
    # the comparator's own offset is FB at the trips against VREF, whatever the divider's ratio
    assert figures["offset_mv"] == pytest.approx((0.2664 * (up + down) / 2 - 1.2) * 1e3, abs=0.01)


@pytest.mark.parametrize("case, message", [("garbled", "not a number"), ("missing", "no such record"),
                                           ("start", "not at the operating point"), ("never", "never falls"),
                                           ("vref", "SIGNOFF_VREF")])
def test_trip_script_fails(tmp_path, case, message):
    trip_record(tmp_path, 4.6 if case == "never" else 4.503, 4.499, start=0.1e-6 if case == "start" else 0.0)
    if case == "garbled":
        lines = (tmp_path / "trip.txt").read_text().splitlines()
        lines[4000] = lines[4000].replace("e", "x", 1)
        (tmp_path / "trip.txt").write_text("\n".join(lines) + "\n")
    if case == "missing":
        (tmp_path / "trip.txt").unlink()
    done, figures = run_trip(tmp_path, vref="" if case == "vref" else "1.2")
    assert done.returncode != 0
    assert message in done.stderr
    assert figures == {}
