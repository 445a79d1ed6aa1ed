import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from oramp.records import read_record

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# the stub's output is 2.5 times its supply, which draws 100 uA through the 1 ohm source resistance
VDD = 1.8
IDD = VDD / (18e3 + 1)
VOUT = 2.5 * (VDD - IDD)


def run_deck(folder, deck, load):
    """The deck's own control lines on the stub frame, with the load set to `load` ohms."""
    text = (ROOT / "benches" / deck).read_text()
    text, count = re.subn(r"\brl=\S+", f"rl={load}", text, count=1)
    assert count == 1
    (folder / deck).write_text(text)
    shutil.copy(CASES / "regulation_frame_stub.inc", folder / "oramp_frame.inc")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return read_record(folder / "regulation.txt", ["vout", "iload", "idd"])


def post(folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "regulation.py"), "--skip-us", "1"],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD)),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    matches = filter(None, map(FIGURE.match, done.stdout.splitlines()))
    return {match[1]: float(match[2]) for match in matches}


# a load away from either deck's own value, as `--at rl=160.7k` sets it
@pytest.mark.parametrize("deck", ["regulation_fast.sp", "regulation_slow.sp"])
@pytest.mark.parametrize("load", [160.7e3, 112.5e3, 1.125e6])
def test_load_current_is_the_load_resistor_current(tmp_path, deck, load):
    record = run_deck(tmp_path, deck, load)
    assert record["vout"].mean() == pytest.approx(VOUT, rel=1e-6)
    assert record["iload"].mean() == pytest.approx(VOUT / load, rel=1e-4)
    assert record["idd"].mean() == pytest.approx(IDD, rel=1e-4)


@pytest.mark.parametrize("deck", ["regulation_fast.sp", "regulation_slow.sp"])
def test_efficiency_follows_the_load(tmp_path, deck):
    run_deck(tmp_path, deck, 160.7e3)
    figures = post(tmp_path)
    assert figures["efficiency_pct"] == pytest.approx(100 * VOUT * (VOUT / 160.7e3) / ((VDD - IDD) * IDD), rel=1e-5)
