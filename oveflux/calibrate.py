"""Two-point calibration of Oveflux codes, one line for each sign.

The converter's code against field is a line for each sign (the pedestal, the dead zone and the
ramp law's bow are absorbed by two points per sign). For the positive side the line runs through
the codes at +0.5 and +1 of full scale; for the negative side through -0.5 and -1. A code is
turned back into a field (in units of full scale) by the line of its sign, and the calibrated
error at the test fields (+-0.3 and +-0.75 of full scale) is that field's estimate less the field
applied, in % of full scale.

    field(n) = f_half + (n - N_half) * (f_full - f_half) / (N_full - N_half)

Inputs are {field_fs: code} mappings (field in units of full scale, code a signed integer).

Before the two points are read, the trim code (TRIM[4:0]) is found by a binary search for the code
whose count at +full scale is nearest 205. The same search serves any figure that rises or falls
with the trim code.
"""
import collections
import math
import numbers

CAL_POINTS = (0.5, 1.0)
TEST_POINTS = (0.3, 0.75)
FUNCTION_POINTS = (0.05, 0.3, 0.5, 0.75, 1.0)


class CalibrationError(ValueError):
    """Raised when codes are missing, not numbers, or cannot define a line."""


def _code(codes, field):
    for key, value in codes.items():
        if abs(float(key) - field) < 1e-9:
            if value is None or isinstance(value, bool):
                raise CalibrationError(f"code at {field:+g} FS is not a number: {value!r}")
            try:
                v = float(value)
            except (TypeError, ValueError):
                raise CalibrationError(f"code at {field:+g} FS is not a number: {value!r}") from None
            if not math.isfinite(v):
                raise CalibrationError(f"code at {field:+g} FS is not finite: {value!r}")
            return v
    raise CalibrationError(f"no code at {field:+g} FS")


def line(codes, sign):
    """(slope in FS per code, field at code 0) of the line for one sign (+1 or -1)."""
    if sign not in (1, -1):
        raise CalibrationError(f"sign must be +1 or -1, not {sign!r}")
    f_half, f_full = sign * CAL_POINTS[0], sign * CAL_POINTS[1]
    n_half, n_full = _code(codes, f_half), _code(codes, f_full)
    if n_full == n_half:
        raise CalibrationError(f"codes at {f_half:+g} and {f_full:+g} FS are equal ({n_full:g}): no line")
    slope = (f_full - f_half) / (n_full - n_half)
    return slope, f_half - n_half * slope


def field_of(codes, code, sign):
    """Field estimate (FS) of a code, by the line of the given sign."""
    slope, offset = line(codes, sign)
    return offset + slope * code


def errors_pct(codes):
    """Calibrated error (% FS) at each test field, as {field: error}."""
    out = {}
    for sign in (1, -1):
        for t in TEST_POINTS:
            f = sign * t
            out[f] = 100.0 * (field_of(codes, _code(codes, f), sign) - f)
    return out


def cal_error_pct(codes):
    """The largest calibrated error magnitude (% FS) at the test fields."""
    errs = errors_pct(codes)
    return max(abs(e) for e in errs.values())


def model_error_pct(transistor_codes, model_codes):
    """The largest difference (% FS) between two converters' calibrated fields at the test
    fields, each calibrated by its own lines (the model's against the transistors')."""
    worst = 0.0
    for sign in (1, -1):
        for t in TEST_POINTS:
            f = sign * t
            a = field_of(transistor_codes, _code(transistor_codes, f), sign)
            b = field_of(model_codes, _code(model_codes, f), sign)
            worst = max(worst, 100.0 * abs(b - a))
    return worst


def function_ok(codes):
    """1 when the codes at +-0.05 .. +-1 FS carry the field's sign and rise strictly with field."""
    fields = sorted(s * f for f in FUNCTION_POINTS for s in (1, -1))
    values = [_code(codes, f) for f in fields]
    signs_right = all((v > 0) if f > 0 else (v < 0) for f, v in zip(fields, values))
    rising = all(b > a for a, b in zip(values, values[1:]))
    return 1 if (signs_right and rising) else 0


def fs_codes(codes):
    """|code| at +1 and at -1 of full scale."""
    return abs(_code(codes, 1.0)), abs(_code(codes, -1.0))


TrimResult = collections.namedtuple("TrimResult", "code figure reads")
TrimResult.__doc__ = "Chosen trim code, its figure, and every (code, figure) read in order."


def _figure(value, code):
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CalibrationError(f"figure at trim code {code} is not a number: {value!r}")
    if not math.isfinite(value):
        raise CalibrationError(f"figure at trim code {code} is not finite: {value!r}")
    return value


def _whole(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not low <= value <= high:
        raise CalibrationError(f"{name} must be an integer in {low}..{high}, not {value!r}")
    return int(value)


def search_trim(read, target, rising, bits=5, start=None):
    """Trim code whose figure read(code) is nearest target, by a binary search, as a TrimResult."""
    if not callable(read):
        raise CalibrationError(f"read must be callable, not {read!r}")
    if isinstance(target, bool) or not isinstance(target, numbers.Real) or not math.isfinite(target):
        raise CalibrationError(f"target must be a finite number, not {target!r}")
    if not isinstance(rising, bool):
        raise CalibrationError(f"rising must be True or False, not {rising!r}")
    bits = _whole(bits, "bits", 1, 8)
    top = 2 ** bits - 1
    mid = 2 ** (bits - 1)
    code = mid if start is None else _whole(start, "start", 0, top)
    figures = {}

    # bracket the target, short of it at low and at or past it at high
    low, high = -1, top + 1
    while high - low > 1:
        if code not in figures:
            figures[code] = _figure(read(code), code)
        value = figures[code]
        past = value >= target if rising else value <= target
        if past:
            high = code
        else:
            low = code
        code = (low + high + 1) // 2

    # Compare every code read, not just the bracket ends, because a trim DAC with mismatch can
    # step back at a carry. A tie goes to the code nearer mid.
    best = min(figures, key=lambda c: (abs(figures[c] - target), abs(c - mid), c))
    return TrimResult(best, figures[best], tuple(figures.items()))


def trim_for_full_scale(read_fs_code, target=205):
    """Trim code whose |code| at +full scale, read_fs_code(trim), is nearest target."""
    if not callable(read_fs_code):
        raise CalibrationError(f"read_fs_code must be callable, not {read_fs_code!r}")

    def count(trim):
        value = read_fs_code(trim)
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise CalibrationError(f"full-scale code at trim code {trim} is not an integer: {value!r}")
        return abs(int(value))

    return search_trim(count, target, rising=False)


def main(argv=None):
    """Read 'field code' lines (field in FS) from a file or stdin; print the figures."""
    import argparse
    import sys
    ap = argparse.ArgumentParser(description="Two-point calibration of Oveflux codes")
    ap.add_argument("file", nargs="?", help="lines of 'field_fs code'; stdin if absent")
    args = ap.parse_args(argv)
    text = open(args.file).read() if args.file else sys.stdin.read()
    codes = {}
    for n, ln in enumerate(text.splitlines(), 1):
        ln = ln.split("#")[0].strip()
        if not ln:
            continue
        parts = ln.split()
        if len(parts) != 2:
            raise CalibrationError(f"line {n}: expected 'field code', got {ln!r}")
        try:
            codes[float(parts[0])] = int(parts[1])
        except ValueError:
            raise CalibrationError(f"line {n}: not numbers: {ln!r}") from None
    for f, e in sorted(errors_pct(codes).items()):
        print(f"err_{f:+.2f}FS_pct = {e:.4f}")
    print(f"cal_err_pct = {cal_error_pct(codes):.4f}")
    print(f"function_ok = {function_ok(codes)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
