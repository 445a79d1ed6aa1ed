import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("cout_share", ROOT / "benches" / "cout_share.py")
cout_share = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cout_share)

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CASE = CASES / "cout_extracted.spice"


def test_wiring_is_left_out_of_the_cell_only():
    text, dropped = cout_share.without_wiring(CASE.read_text())
    assert dropped == 2
    assert "Cw0" not in text and "Cw1" not in text and "+ 5p" not in text
    assert "xa1 VOUT VSS cout_unit" in text and "cunit top bottom 250p" in text
    assert text.count(".ends") == 2


@pytest.mark.parametrize("change, message", [
    (("oramp_cout VOUT", "other_cell VOUT"), "no subcircuit oramp_cout"),
    (("Cw0 VOUT VSS 20p\nCw1 VOUT VSS\n+ 5p\n", ""), "no C element"),
    (("xb1 VSS VOUT cout_unit", ".subckt inner a b"), "opens inside"),
])
def test_bad_netlists_fail(change, message):
    with pytest.raises(cout_share.ShareError, match=message):
        cout_share.without_wiring(CASE.read_text().replace(*change))


def test_wiring_share_known_answers():
    assert cout_share.wiring_share(525.0, 500.0) == pytest.approx(100 / 21)
    assert cout_share.wiring_share(550.0, 500.0) == pytest.approx(100 / 11)
    assert cout_share.wiring_share(500.0, 500.0) == 0.0


@pytest.mark.parametrize("total, mims", [(0.0, 500.0), (525.0, -1.0), (500.0, 525.0)])
def test_wiring_share_refuses_impossible_values(total, mims):
    with pytest.raises(cout_share.ShareError):
        cout_share.wiring_share(total, mims)


def run_bench(folder, netlist):
    header = folder / "header.spice"
    header.write_text("* no models\n")
    env = dict(os.environ) | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                              "SIGNOFF_NETLIST": str(netlist)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cout_share.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    return done, figures


def test_bench_measures_the_stand_in(tmp_path):
    done, figures = run_bench(tmp_path, CASE)
    assert done.returncode == 0, done.stderr
    assert figures["cout_pf"] == pytest.approx(525.0, rel=1e-3)
    assert figures["mim_pf"] == pytest.approx(500.0, rel=1e-3)
    assert figures["wiring_pct"] == pytest.approx(100 / 21, abs=0.01)


def test_bench_fails_without_a_netlist(tmp_path):
    done, figures = run_bench(tmp_path, tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "no such netlist" in done.stderr
    assert figures == {}
