"""Known-answer tests of the model runner (oveflux.model) and its parameter files."""
from pathlib import Path

import pytest

from oveflux import model

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def nominal():
    return model.read_params(CASES / "model_tt.params")


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def test_read_params_nominal(nominal):
    assert set(nominal) == set(model.PARAMS) | {"loop_w00_s", "loop_a00", "loop_w01_s", "loop_a01"}
    assert nominal["ramp_ca_f"] == pytest.approx(1.1e-12)
    assert nominal["gm_k3"] == pytest.approx(-2.0)


@pytest.mark.parametrize("text", [
    "vref_v 0.8\n",
    "vref_v = 0.8 V\n",
    "vref_v = abc\n",
    "vref_v = nan\n",
    "= 0.8\n",
    "vref_v = 0.8\nvref_v = 0.9\n",
])
def test_read_params_rejects_garbled(tmp_path, text):
    path = tmp_path / "bad.params"
    path.write_text("# comment\nloop_s = 18e-9  # loop period\n" + text)
    with pytest.raises(model.ModelError, match=r"bad\.params:\d"):
        model.read_params(path)


def test_nominal_codes(nominal, workdir):
    # +10 mT by hand: x = 0.098, trips 22.79 and 27.41 ns, pulse 5.226 ns, and
    # (5.226 - 0.15) / 0.032 = 158.6 passes ahead, so 159 count
    fields = [-40, -10, -5, 0.5, 5, 10, 40]
    codes = model.run_model(nominal, 0, fields, workdir)
    print("codes", dict(zip(fields, codes)))
    assert codes[fields.index(10)] == 159
    assert codes[fields.index(-10)] == -159
    assert codes[0] == -511 and codes[-1] == 511
    assert all(a < b for a, b in zip(codes, codes[1:]))
    assert codes[fields.index(0.5)] > 0 and codes[fields.index(-5)] < 0


def test_ranges_agree(nominal, workdir):
    # 1 mT at gain 10 drives the transconductor as 10 mT at gain 1
    assert model.run_model(nominal, 1, [1.0, -0.3], workdir) == \
        model.run_model(nominal, 0, [10.0, -3.0], workdir)


def test_many_fields_in_one_run(nominal, workdir):
    fields = [k * 0.1 for k in range(-100, 101)]
    codes = model.run_model(nominal, 0, fields, workdir)
    assert len(codes) == 201
    assert all(a <= b for a, b in zip(codes, codes[1:]))


def test_missing_parameter_is_named(nominal, workdir):
    params = {k: v for k, v in nominal.items() if k != "w_latch_s"}
    with pytest.raises(model.ModelError, match="w_latch_s"):
        model.run_model(params, 0, [1.0], workdir)


@pytest.mark.parametrize("name, value", [("vref_v", "0.8x"), ("ramp_ib_a", "-40e-6"),
                                         ("loop_a01", "inf"), ("loop_knots", "2.5")])
def test_garbled_parameter_is_named(nominal, workdir, name, value):
    params = dict(nominal)
    params[name] = value
    with pytest.raises(model.ModelError, match=name):
        model.run_model(params, 0, [1.0], workdir)


def test_parse_codes_needs_every_field():
    assert model.parse_codes("code 0 = 5\ncode 1 = -7\n", 2) == [5, -7]
    with pytest.raises(model.ModelError, match="field 1"):
        model.parse_codes("code 0 = 5\n", 2)
    with pytest.raises(model.ModelError):
        model.parse_codes("code 0 = 5\nERROR ovf_conv_tb: no VALID\n", 1)


def test_far_over_range_keeps_its_sign(nominal, workdir):
    # 100 mT puts 1 V on the transconductor, far past the cubic's turning point at 0.41 V
    assert model.run_model(nominal, 0, [100.0, -100.0], workdir) == [511, -511]


def test_missing_knot_is_named(nominal, workdir):
    params = dict(nominal, loop_knots=3)
    with pytest.raises(model.ModelError, match="loop_w02_s"):
        model.run_model(params, 0, [1.0], workdir)


@pytest.mark.parametrize("knot", [
    {"loop_a01": 0.0},          # no pass more at the top: no shrink
    {"loop_a01": -5.0},         # the pulse grows
    {"loop_w01_s": 0.1e-9},     # the knots out of order
])
def test_loop_table_that_does_not_rise_is_refused(nominal, workdir, knot):
    with pytest.raises(model.ModelError, match="knot 1"):
        model.run_model(dict(nominal, **knot), 0, [2.0], workdir)


def test_loop_that_never_ends_saturates(nominal, workdir):
    # a shrink of 0.0128 ps: 1e6 passes ahead at the top knot run past 1 ms
    params = dict(nominal, loop_a01=1e6)
    assert model.run_model(params, 0, [2.0, -2.0], workdir) == [511, -511]


def test_pulse_past_the_latch_limit_saturates(nominal, workdir):
    # +-10 mT makes a 5.2 ns pulse; with the latch limit at 5 ns the loop holds it
    assert model.run_model(dict(nominal, w_latch_s=5e-9), 0, [10.0, -10.0, 5.0], workdir) == \
        [511, -511, model.run_model(nominal, 0, [5.0], workdir)[0]]


def test_table_between_and_beyond_its_knots(nominal, workdir):
    # three knots on one line count as two; the top segment's slope carries on above the table
    mid = dict(nominal, loop_knots=3, loop_w01_s=6.55e-9, loop_a01=200,
               loop_w02_s=12.95e-9, loop_a02=400)
    fields = [-10.0, -3.0, 2.0, 10.0]
    assert model.run_model(mid, 0, fields, workdir) == model.run_model(nominal, 0, fields, workdir)
    low = dict(nominal, loop_w01_s=4.15e-9, loop_a01=125)
    assert model.run_model(low, 0, [10.0], workdir) == [159]


def test_numpy_numbers_pass_as_plain_floats(nominal, workdir):
    import numpy as np
    params = {k: np.float64(v) for k, v in nominal.items()}
    args = model.plusargs(params)
    assert all("np." not in a and "float64" not in a for a in args)
    assert model.run_model(params, 0, [10.0], workdir) == model.run_model(nominal, 0, [10.0], workdir)
