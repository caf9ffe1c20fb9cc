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
