from pathlib import Path

import pytest

from oramp.post import corner_parameter, run_post
from oramp.records import read_record

CASES = Path(__file__).parent / "cases"


def mean_vout(folder, vdd):
    record = read_record(folder / "good.txt", ["vout"])
    return {"vout_first": float(record["vout"][0]), "vdd_seen": vdd}


def test_prints_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    run_post("bench", mean_vout)
    assert capsys.readouterr().out.splitlines() == ["vout_first = 4.5", "vdd_seen = 1.62"]


@pytest.mark.parametrize("unset", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_missing_setting_fails(monkeypatch, unset):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv(unset)
    with pytest.raises(SystemExit, match=f"bench: .*{unset}.* not set"):
        run_post("bench", mean_vout)


def test_garbled_supply_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(SystemExit, match="SIGNOFF_VDD is not a number"):
        run_post("bench", mean_vout)


def test_missing_record_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit, match="^bench: "):
        run_post("bench", mean_vout)


def test_corner_parameter(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "1.25")
    assert corner_parameter("vref") == 1.25


@pytest.mark.parametrize("text, message", [(None, "not set"), ("", "not set"), ("1.2V", "not a number")])
def test_corner_parameter_fails(monkeypatch, text, message):
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    if text is not None:
        monkeypatch.setenv("SIGNOFF_VREF", text)
    with pytest.raises(ValueError, match=f"SIGNOFF_VREF.*{message}"):
        corner_parameter("vref")
