import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def bench(environment, *arguments):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), *arguments], cwd=ROOT,
                          env=clean | environment, capture_output=True, text=True)


def test_missing_setting_fails():
    done = bench({})
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert done.stdout == ""


def test_unreadable_netlist_fails(tmp_path):
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                "SIGNOFF_NETLIST": str(CASES / "model_pump_garbled.spice"), "SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.2"}
    (tmp_path / "header.spice").write_text("* no models\n")
    done = bench(settings, "--capacity")
    assert done.returncode != 0
    assert done.stderr.startswith("model: ") and "has no w or l" in done.stderr
    assert " = " not in done.stdout
