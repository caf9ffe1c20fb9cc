"""Known-answer tests of the offset budget arithmetic (benches/offset_sens.py)."""
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "offset_sens", Path(__file__).resolve().parents[1] / "benches/offset_sens.py")
offset_sens = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_sens)


def test_sigma_vth_of_known_devices():
    # 13.89 mV.um over sqrt(600 um^2): 0.567 mV; four times the area halves it
    assert offset_sens.sigma_vth_mv("pfet_01v8_lvt", 60, 10) == pytest.approx(0.5671, abs=1e-4)
    assert offset_sens.sigma_vth_mv("pfet_01v8_lvt", 120, 20) == pytest.approx(0.2835, abs=1e-4)
    assert offset_sens.sigma_vth_mv("nfet_01v8", 1, 1, 4) == pytest.approx(1.68)


def devices():
    return {"s_ra_x1": dict(block="ra", sigma_mv=2.0, inst="X1"),
            "s_am_x2": dict(block="am", sigma_mv=1.0, inst="X2")}


def test_budget_sums_in_quadrature_and_ranks_both_orders():
    sens = {"s_ra_x1": {0: 300.0}, "s_am_x2": {0: -400.0, 1: -4000.0}}
    rows, blocks = offset_sens.budget(devices(), sens, 0)
    assert [r[0] for r in rows] == pytest.approx([0.6, 0.4])
    assert sum(blocks.values()) ** 0.5 == pytest.approx(0.7211, abs=1e-4)
    # on the 1 mT range the ramp term divides by ten, the amplifier's is its own
    rows, blocks = offset_sens.budget(devices(), sens, 1)
    assert [r[1]["inst"] for r in rows] == ["X2", "X1"]
    assert blocks["ra"] ** 0.5 == pytest.approx(0.06)
    assert blocks["am"] ** 0.5 == pytest.approx(4.0)


def test_budget_fails_on_a_missing_device():
    with pytest.raises(ValueError, match="s_am_x2"):
        offset_sens.budget(devices(), {"s_ra_x1": {0: 300.0}}, 0)
