import os
import subprocess
import sys
from pathlib import Path

import pytest

from oramp.run_times import RunTimesError, log_seconds, render, table

ROOT = Path(__file__).resolve().parent.parent
START = 1.8e9


def run(folder, relative, start, seconds):
    """A tool's command and log files, the log written `seconds` after the command."""
    log = folder / relative
    log.parent.mkdir(parents=True, exist_ok=True)
    command = log.with_name(log.name + ".cmd")
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (START + start, START + start))
    os.utime(log, (START + start + seconds, START + start + seconds))


def signoff_folder(folder):
    run(folder, "spec/enable/tt/run.log", 0, 600)
    run(folder, "spec/enable/tt/post.log", 600, 6)
    run(folder, "spec/enable/ss_cold/run.log", 0, 900)
    run(folder, "spec/enable/ff_hot/run.log", 10, 300)
    run(folder, "spec/comparator_offset/tt_sample_1/run.log", 0, 20)
    run(folder, "spec/comparator_offset/tt_sample_2/run.log", 30, 40)
    run(folder, "spec/model/tt/command.log", 0, 120)
    run(folder, "drc/oramp_pump.log", 0, 30)
    run(folder, "cells/oramp_pump/netgen.log", 0, 6)
    run(folder, "faults/pl3/build.log", 0, 12)
    run(folder, "faults/pl3/run.log", 20, 0.5)
    run(folder, "faults/pl3/run/spec/model_capacity/tt/command.log", 20, 60)
    run(folder, "faults/pl3/run/spec/model_capacity/ss_cold/command.log", 20, 90)
    run(folder, "faults/pl3/run/cells/oramp_pump/extract.log", 10, 6)


def test_each_log_gives_its_seconds(tmp_path):
    signoff_folder(tmp_path)
    seconds = log_seconds(tmp_path)
    assert seconds[Path("spec/enable/ss_cold/run.log")] == pytest.approx(900)
    assert seconds[Path("spec/enable/tt/post.log")] == pytest.approx(6)
    assert len(seconds) == 14


def test_table_groups_benches_samples_and_faults(tmp_path):
    signoff_folder(tmp_path)
    benches, counts, others = table(tmp_path)
    assert benches["enable"] == {"tt": pytest.approx(606), "ss_cold": pytest.approx(900), "ff_hot": pytest.approx(300)}
    assert benches["comparator_offset"] == {"tt samples": pytest.approx(60)}
    assert counts == {"tt samples": 2}
    assert benches["model"] == {"tt": pytest.approx(120)}
    # a fault is its build and the runs nested in its rerun; the rerun's own log stops as it starts
    assert others == {"drc": pytest.approx(30), "cells": pytest.approx(6), "fault pl3": pytest.approx(168)}


def test_render_gives_minutes_and_the_total(tmp_path):
    signoff_folder(tmp_path)
    text = render("oramp", *table(tmp_path))
    assert "| run | tt | ss_cold | ff_hot | tt, 2 samples | total |" in text
    assert "| enable | 10.10 | 15.00 | 5.00 |  | 30.10 |" in text
    assert "| fault pl3 | | | | | 2.80 |" in text
    assert text.splitlines()[-1] == "| all | | | | | 36.50 |"


def test_a_log_older_than_its_command_fails(tmp_path):
    run(tmp_path, "spec/enable/tt/run.log", 100, -5)
    with pytest.raises(RunTimesError, match="older than its command"):
        log_seconds(tmp_path)


def test_a_run_without_its_log_fails(tmp_path):
    run(tmp_path, "spec/enable/tt/run.log", 0, 10)
    (tmp_path / "spec/enable/tt/run.log").unlink()
    with pytest.raises(RunTimesError, match="left no log"):
        log_seconds(tmp_path)


@pytest.mark.parametrize("make", [lambda path: None, lambda path: path.mkdir()])
def test_missing_or_empty_folder_fails(tmp_path, make):
    folder = tmp_path / "oramp"
    make(folder)
    done = subprocess.run([sys.executable, str(ROOT / "oramp" / "run_times.py"), str(folder)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "run_times:" in done.stderr
