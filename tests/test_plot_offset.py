import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plot_offset", ROOT / "oramp" / "plot_offset.py")
plot_offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_offset)


def write_samples(folder, texts):
    for number, text in enumerate(texts, start=1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir()
        (sample / "post.log").write_text(text)


def test_reads_every_sample(tmp_path):
    write_samples(tmp_path, ["offset_mv = -1.5\n", "offset_mv = 0.5\n", "note\noffset_mv = 2\n"])
    offsets = plot_offset.read_offsets(tmp_path)
    assert sorted(offsets) == [-1.5, 0.5, 2.0]
    assert offsets.std(ddof=1) == pytest.approx(1.7559, abs=1e-4)


@pytest.mark.parametrize("texts, message", [
    (["offset_mv = 1\n"], "1 samples"),
    ([], "0 samples"),
    (["offset_mv = 1\n", "offset_mv = abc\n"], "no single finite"),
    (["offset_mv = 1\n", "offset_mv = nan\n"], "no single finite"),
    (["offset_mv = 1\n", ""], "no single finite"),
    (["offset_mv = 1\n", "offset_mv = 1\noffset_mv = 2\n"], "no single finite"),
])
def test_bad_runs_fail(tmp_path, texts, message):
    write_samples(tmp_path, texts)
    with pytest.raises(ValueError, match=message):
        plot_offset.read_offsets(tmp_path)
