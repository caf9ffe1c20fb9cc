"""Known-answer tests of oveflux.calibrate."""
import pytest

from oveflux import calibrate as cal


def ideal(gain=200.0, ped=4.0, bow=0.0):
    """Codes of a converter with a pedestal and an optional odd cubic bow, rounded."""
    out = {}
    for f in (0.05, 0.3, 0.5, 0.75, 1.0):
        for s in (1, -1):
            x = s * f
            out[x] = round(s * ped + gain * x + bow * gain * x ** 3)
    return out


def test_straight_lines_give_zero_error():
    codes = {x: 200 * x + (4 if x > 0 else -4) for x in ideal()}
    assert cal.cal_error_pct(codes) == pytest.approx(0.0, abs=1e-9)
    assert cal.function_ok(codes) == 1


def test_known_error_value_and_sign():
    # the line through (0.5, 100) and (1, 200) maps code 63 to 0.315 FS: +1.5 % FS at +0.3
    codes = {1.0: 200, 0.5: 100, 0.3: 63, 0.75: 150, -1.0: -200, -0.5: -100, -0.3: -60, -0.75: -150}
    errs = cal.errors_pct(codes)
    assert errs[0.3] == pytest.approx(1.5)
    assert errs[-0.3] == pytest.approx(0.0)
    assert errs[0.75] == pytest.approx(0.0)
    assert cal.cal_error_pct(codes) == pytest.approx(1.5)
    # a code too low reads as a negative error, not a positive one
    codes[0.3] = 57
    assert cal.errors_pct(codes)[0.3] == pytest.approx(-1.5)


def test_factor_of_two_in_gain_is_absorbed_but_half_point_is_not():
    a = {x: 2 * c for x, c in ideal().items()}
    assert cal.cal_error_pct(a) < 0.3
    b = dict(ideal())
    b[0.5] = b[0.5] * 2          # a calibration code off by a factor of 2
    assert cal.cal_error_pct(b) > 20


def test_worst_is_found_in_either_order():
    base = {1.0: 200, 0.5: 100, 0.3: 60, 0.75: 150, -1.0: -200, -0.5: -100, -0.3: -60, -0.75: -150}
    one = dict(base, **{})
    one[0.3] = 62            # +1.0 % FS
    one[-0.75] = -154        # -2.0 % FS on the negative side
    two = dict(base)
    two[0.3] = 64            # +2.0 % FS
    two[-0.75] = -152        # -1.0 % FS
    assert cal.cal_error_pct(one) == pytest.approx(2.0)
    assert cal.cal_error_pct(two) == pytest.approx(2.0)


def test_swapped_sign_fails_function():
    codes = ideal()
    codes[-0.05], codes[0.05] = codes[0.05], codes[-0.05]
    assert cal.function_ok(codes) == 0


def test_non_monotonic_fails_function():
    codes = ideal()
    codes[0.75] = codes[0.5]
    assert cal.function_ok(codes) == 0


def test_fs_codes_both_sides():
    codes = ideal()
    assert cal.fs_codes(codes) == (204, 204)
    codes[-1.0] = -190
    assert cal.fs_codes(codes) == (204, 190)


@pytest.mark.parametrize("bad", [None, "x", float("nan"), True])
def test_garbled_code_fails(bad):
    codes = ideal()
    codes[0.5] = bad
    with pytest.raises(cal.CalibrationError):
        cal.cal_error_pct(codes)


def test_missing_code_fails_with_its_field():
    codes = ideal()
    del codes[-0.75]
    with pytest.raises(cal.CalibrationError, match="-0.75"):
        cal.cal_error_pct(codes)


def test_equal_calibration_codes_fail():
    codes = ideal()
    codes[1.0] = codes[0.5]
    with pytest.raises(cal.CalibrationError, match="no line"):
        cal.cal_error_pct(codes)


def test_main_reads_lines_and_rejects_garbage(tmp_path, capsys):
    f = tmp_path / "codes.txt"
    f.write_text("".join(f"{x} {c}\n" for x, c in ideal().items()))
    assert cal.main([str(f)]) == 0
    out = capsys.readouterr().out
    assert "cal_err_pct = " in out and "function_ok = 1" in out
    f.write_text("0.5 100\n1.0 two hundred\n")
    with pytest.raises(cal.CalibrationError):
        cal.main([str(f)])


def falling(code):
    return 400 - 8 * code


def test_trim_falling_count_picks_nearest_neighbour():
    # 24 reads 208 and 25 reads 200: |3| beats |5|
    result = cal.search_trim(falling, 205, rising=False)
    assert (result.code, result.figure) == (24, 208)
    codes = [c for c, _ in result.reads]
    assert len(codes) <= 5 + 1 and len(set(codes)) == len(codes)
    assert codes[0] == 16
    assert cal.search_trim(falling, 205, rising=False, start=3).code == 24


def test_trim_swapped_direction_misses():
    assert cal.search_trim(falling, 205, rising=True).code != 24


def test_trim_rising_float_figure():
    result = cal.search_trim(lambda c: 10 + 2.5 * c, 50.0, rising=True)
    assert (result.code, result.figure) == (16, 50.0)


def test_trim_saturated_die_moves_up():
    # 511 up to code 27, then 230, 210, 190, 170
    result = cal.search_trim(lambda c: 511 if c < 28 else 790 - 20 * c, 205, rising=False)
    assert result.code == 29
    assert [f for _, f in result.reads].count(511) >= 2


def test_trim_step_back_at_carry_returns_nearest_read():
    def law(c):
        return falling(c) + (28 if c >= 16 else 0)
    result = cal.search_trim(law, 282, rising=False)
    reads = dict(result.reads)
    assert reads[result.code] == result.figure == law(result.code)
    assert abs(result.figure - 282) == min(abs(f - 282) for f in reads.values())


@pytest.mark.parametrize("target, code, rival, code_first", [
    (195, 20, 21, True), (205, 19, 20, False), (275, 13, 12, False), (285, 12, 11, True),
])
def test_trim_tie_goes_to_code_nearer_mid(target, code, rival, code_first):
    # both codes are 5 away from the target
    result = cal.search_trim(lambda c: 400 - 10 * c, target, rising=False)
    assert result.code == code
    order = [c for c, _ in result.reads]
    assert (order.index(code) < order.index(rival)) == code_first


@pytest.mark.parametrize("bad", [None, True, "12", float("nan"), float("inf")])
def test_trim_garbled_read_fails_with_code(bad):
    def law(c):
        return bad if c == 24 else falling(c)
    with pytest.raises(cal.CalibrationError, match="24"):
        cal.search_trim(law, 205, rising=False)


@pytest.mark.parametrize("kwargs", [
    {"bits": 0}, {"bits": 9}, {"bits": True}, {"bits": 2.0},
    {"start": -1}, {"start": 32}, {"start": 3.0},
    {"read": 5}, {"target": float("nan")}, {"target": None}, {"rising": "no"},
])
def test_trim_bad_arguments_fail(kwargs):
    args = dict(read=falling, target=205, rising=False)
    args.update(kwargs)
    with pytest.raises(cal.CalibrationError):
        cal.search_trim(**args)


def test_trim_for_full_scale_uses_magnitude():
    assert cal.trim_for_full_scale(falling).code == 24
    assert cal.trim_for_full_scale(lambda t: -falling(t)).code == 24


@pytest.mark.parametrize("bad", [208.0, None, True, "208"])
def test_trim_for_full_scale_rejects_non_integer(bad):
    with pytest.raises(cal.CalibrationError, match="trim code 16"):
        cal.trim_for_full_scale(lambda t: bad)


def test_model_error_of_a_known_pair():
    tr = {0.3: 100, 0.5: 130, 0.75: 170, 1.0: 210, -0.3: -100, -0.5: -130, -0.75: -170, -1.0: -210}
    same = dict(tr)
    assert cal.model_error_pct(tr, same) == 0.0
    # the model reads +0.3 FS two codes high: 2 codes of 80 a half FS is 1.25 % FS
    model = dict(tr)
    model[0.3] = 102
    assert cal.model_error_pct(tr, model) == pytest.approx(1.25)
    assert cal.model_error_pct(model, tr) == pytest.approx(1.25)
    # a larger miss on the negative side is the one reported, in either order
    model[-0.75] = -174
    assert cal.model_error_pct(tr, model) == pytest.approx(2.5)
    assert cal.model_error_pct(model, tr) == pytest.approx(2.5)


def test_model_error_needs_every_test_field():
    tr = {0.3: 100, 0.5: 130, 0.75: 170, 1.0: 210, -0.3: -100, -0.5: -130, -0.75: -170, -1.0: -210}
    model = dict(tr)
    del model[-0.3]
    with pytest.raises(cal.CalibrationError):
        cal.model_error_pct(tr, model)
    model = dict(tr)
    model[0.75] = "x"
    with pytest.raises(cal.CalibrationError):
        cal.model_error_pct(tr, model)
