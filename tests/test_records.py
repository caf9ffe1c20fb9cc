"""Known-answer tests of the model records' own figures (model/records.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import records  # noqa: E402
from oveflux import model  # noqa: E402


def test_cal_errors_of_a_known_curve():
    # a straight line of 160 counts a FS with a pedestal of 40, and +0.3 FS read 2 counts high
    codes = {f: round(40 * (1 if f > 0 else -1) + 160 * f) for f in (-1, -0.5, -0.3, 0.3, 0.5, 1)}
    codes[0.3] += 2
    codes[0.02] = 42
    errs = records.cal_errors(codes)
    assert 0.02 not in errs
    assert errs[0.3] == pytest.approx(100 * 2 / 160)
    assert errs[-0.3] == pytest.approx(0.0)
    assert errs[1] == pytest.approx(0.0) and errs[-0.5] == pytest.approx(0.0)


def test_offsets_read_every_sample(tmp_path):
    for k, (a, b) in {1: (-0.2, 0.01), 2: (0.5, -0.03)}.items():
        d = tmp_path / "offset" / f"tt_sample_{k}"
        d.mkdir(parents=True)
        (d / "run.log").write_text(f"offset10_mT = {a}\noffset1_mT = {b}\n")
    got = records.offsets(tmp_path, "tt")
    assert got == {1: {"offset10_mT": -0.2, "offset1_mT": 0.01},
                   2: {"offset10_mT": 0.5, "offset1_mT": -0.03}}


def test_offsets_fail_on_a_missing_figure_or_no_samples(tmp_path):
    with pytest.raises(model.ModelError):
        records.offsets(tmp_path, "tt")
    d = tmp_path / "offset" / "tt_sample_1"
    d.mkdir(parents=True)
    (d / "run.log").write_text("offset10_mT = -0.2\n")
    with pytest.raises(model.ModelError):
        records.offsets(tmp_path, "tt")


def test_params_of_a_missing_run_fails(tmp_path):
    with pytest.raises(model.ModelError):
        records.params_of(tmp_path, 10, "tt")
