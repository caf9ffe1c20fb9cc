"""Known-answer tests of the drift bench's own figures (benches/drift.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import drift  # noqa: E402


def codes(gain_pos, gain_neg, ped=50):
    return {1.0: ped + gain_pos, 0.5: ped + gain_pos / 2, -0.5: -ped - gain_neg / 2,
            -1.0: -ped - gain_neg}


def test_sensitivity_of_known_lines():
    s = drift.sensitivity(codes(160, 150))
    assert s[1] == pytest.approx(160) and s[-1] == pytest.approx(150)


def test_drift_takes_the_worst_change_either_way():
    by_temp = {27: codes(160, 160), -40: codes(168, 160), 85: codes(160, 144)}
    # +5 % on the positive side at -40 C, -10 % on the negative side at 85 C
    assert drift.drift_pct(by_temp) == pytest.approx(10.0)
    by_temp = {27: codes(160, 160), -40: codes(144, 160), 85: codes(160, 168)}
    assert drift.drift_pct(by_temp) == pytest.approx(10.0)
    assert drift.drift_pct({27: codes(160, 160), 85: codes(160, 160)}) == 0.0


def test_drift_needs_the_reference_and_the_calibration_fields():
    with pytest.raises(KeyError):
        drift.drift_pct({-40: codes(160, 160), 85: codes(160, 160)})
    broken = codes(160, 160)
    del broken[0.5]
    with pytest.raises(Exception):
        drift.drift_pct({27: codes(160, 160), 85: broken})


def test_header_at_changes_the_one_temperature_line():
    text = "* tt\n.temp 27\n.param vdd=1.8\n"
    assert drift.header_at(text, -40) == "* tt\n.temp -40\n.param vdd=1.8\n"
    with pytest.raises(RuntimeError):
        drift.header_at("* tt\n.param vdd=1.8\n", 85)
    with pytest.raises(RuntimeError):
        drift.header_at(text + ".temp 30\n", 85)
