"""Model parameters from block-bench figures.

Each function takes what a block bench printed and returns parameters of the real-number model
(model/ovf_model.sv), in SI units.
"""
import math

import numpy as np


class FitError(ValueError):
    """Raised when figures are missing, not numbers, or cannot define a parameter."""


def _numbers(name, values, count=None):
    out = []
    for v in values:
        if v is None or isinstance(v, bool):
            raise FitError(f"{name}: {v!r} is not a number")
        try:
            x = float(v)
        except (TypeError, ValueError):
            raise FitError(f"{name}: {v!r} is not a number") from None
        if not math.isfinite(x):
            raise FitError(f"{name}: {v!r} is not finite")
        out.append(x)
    if count is not None and len(out) < count:
        raise FitError(f"{name}: need at least {count} values, got {len(out)}")
    return np.array(out)


def gain(vin, vout):
    """Differential gain: least-squares slope of output against input (V/V)."""
    x = _numbers("vin", vin, 2)
    y = _numbers("vout", vout, 2)
    if len(x) != len(y):
        raise FitError("vin and vout differ in length")
    if np.ptp(x) == 0:
        raise FitError("vin does not vary")
    slope, _ = np.polyfit(x, y, 1)
    if not slope > 0:
        raise FitError(f"gain {slope:g} is not positive")
    return float(slope)


def split_law(v, x):
    """(k1, k3, largest residual) of x = k1 v + k3 v^3 by least squares."""
    v = _numbers("v", v, 3)
    x = _numbers("x", x, 3)
    if len(v) != len(x):
        raise FitError("v and x differ in length")
    a = np.column_stack([v, v ** 3])
    (k1, k3), *_ = np.linalg.lstsq(a, x, rcond=None)
    if not k1 > 0:
        raise FitError(f"split slope {k1:g} is not positive")
    resid = float(np.max(np.abs(a @ np.array([k1, k3]) - x)))
    return float(k1), float(k3), resid


def split(i_p, i_n):
    """di/I of the transconductor's two output currents."""
    i_p, i_n = _numbers("i_p", [i_p])[0], _numbers("i_n", [i_n])[0]
    if not (i_p > 0 and i_n > 0):
        raise FitError(f"output currents {i_p:g}, {i_n:g} A are not both positive")
    return (i_p - i_n) / (i_p + i_n)


def split_x(v, k1, k3, x_max):
    """The model's split x = k1 v + k3 v^3, held at the cubic's turning point and at +-x_max."""
    v = float(v)
    if k1 * k3 < 0:
        v_turn = math.sqrt(-k1 / (3 * k3))
        v = min(max(v, -v_turn), v_turn)
    return min(max(k1 * v + k3 * v ** 3, -x_max), x_max)


def comparator_delay(vref, t_a, t_b, s_a, s_b):
    """(d0 of each side, d1, largest residual) of t = vref/s + d0 + d1/s on each side.

    t_a, t_b are the two comparators' crossing times and s_a, s_b the ramps' slopes (V/s) at the
    fields run. The pulse holds only the skew t_b - t_a, so d1 and d0b - d0a are fitted to it;
    the common delay is the mean of side A's rest.
    """
    ta, tb = _numbers("t_a", t_a, 2), _numbers("t_b", t_b, 2)
    sa, sb = _numbers("s_a", s_a, 2), _numbers("s_b", s_b, 2)
    if not len(ta) == len(tb) == len(sa) == len(sb):
        raise FitError("times and slopes differ in length")
    if np.any(sa <= 0) or np.any(sb <= 0):
        raise FitError("a slope is not positive")
    vref = _numbers("vref", [vref])[0]
    g = 1 / sb - 1 / sa
    if np.ptp(g) == 0:
        raise FitError("every slope pair is the same: no delay law")
    a = np.column_stack([np.ones(len(g)), g])
    (dd, v), *_ = np.linalg.lstsq(a, tb - ta, rcond=None)
    resid = float(np.max(np.abs(a @ np.array([dd, v]) - (tb - ta))))
    d0a = float(np.mean(ta - v / sa))
    return [d0a, d0a + float(dd)], float(v - vref), resid


LOOP_KNOTS = 32


def pass_table(w_in, widths, knots=LOOP_KNOTS, w_min=None):
    """Passes ahead against width from one long pulse's passes, as knots (widths, passes).

    w_in is the pulse at the loop's input (s); widths the pulse at N2 of each counted pass (s),
    first pass first. Pass k of the N counted is u_k = widths[k] - (widths[0] - w_in) wide and
    has a_k = N - k - 1/2 passes ahead of the loop's end, which lies half a pass below the last
    counted one. The knots are spread evenly over the passes at least w_min wide (all passes
    without it), and the last counted pass is the narrowest knot. Returns the knots narrowest
    first and the largest miss of the straight lines between them over those passes (passes).
    """
    w_in = _numbers("w_in", [w_in])[0]
    w = _numbers("widths", widths, 8)
    if isinstance(knots, bool) or not isinstance(knots, int) or knots < 2:
        raise FitError(f"knots {knots!r} is not an integer of 2 or more")
    u = w - (w[0] - w_in)
    if not np.all(np.diff(u) < 0):
        k = int(np.argmax(np.diff(u) >= 0))
        raise FitError(f"the pulse does not shrink from pass {k + 1} to pass {k + 2}")
    n = len(u)
    a = n - np.arange(n) - 0.5
    if knots > n:
        raise FitError(f"{knots} knots need at least as many passes, got {n}")
    use = n if w_min is None else int(np.sum(u >= _numbers("w_min", [w_min])[0]))
    if use < 2:
        raise FitError(f"fewer than two passes are at least {w_min!r} s wide")
    # the first pass shrinks less than the rest (the pulse enters from PULSE_N), so pass 1 is
    # a knot of its own
    idx = np.unique(np.concatenate((
        [0], np.round(np.linspace(1, use - 1, knots - 1 - (use < n))))).astype(int))
    if use < n:
        idx = np.append(idx, n - 1)
    ku, ka = u[idx][::-1], a[idx][::-1]
    resid = float(np.max(np.abs(np.interp(u[:use], ku, ka) - a[:use])))
    return (ku, ka), resid


def passes_ahead(w, table):
    """The passes ahead A(w) of a pulse w (s) wide: straight lines between the knots, and the
    end segments' slopes beyond them."""
    ku, ka = table
    w = float(w)
    if w < ku[0]:
        return float(ka[0] + (w - ku[0]) * (ka[1] - ka[0]) / (ku[1] - ku[0]))
    if w > ku[-1]:
        return float(ka[-1] + (w - ku[-1]) * (ka[-1] - ka[-2]) / (ku[-1] - ku[-2]))
    return float(np.interp(w, ku, ka))


def count(w, table, offset=0.0):
    """The loop's count of a pulse w (s) wide: every pass ahead of the end, ceil(A(w) + offset)."""
    return max(0, math.ceil(passes_ahead(w, table) + offset))


def end_offset(runs, table):
    """(offset, largest count error): the shift of the loop's end (passes) nearest zero that
    gives every run its count, or, when none does, the one with the fewest counts missed.

    runs: (w_in s, count) pairs; a run of count n needs n - 1 < A(w_in) + offset <= n.
    """
    runs = list(runs)
    if not runs:
        raise FitError("no runs")
    ahead = []
    for w_in, n in runs:
        w_in = _numbers("w_in", [w_in])[0]
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise FitError(f"count {n!r} is not a positive integer")
        ahead.append((passes_ahead(w_in, table), n))
    low = max(n - 1 - a for a, n in ahead)
    high = min(n - a for a, n in ahead)
    if low < high:
        # inside (low, high], nearest zero; an edge is kept a hundredth of the band inside
        inset = (high - low) / 100
        return float(min(max(0.0, low + inset), high)), 0
    cands = sorted({n - a for a, n in ahead} | {n - 1 - a + 1e-9 for a, n in ahead} | {0.0})
    def misses(off):
        errs = [abs(max(0, math.ceil(a + off)) - n) for a, n in ahead]
        return sum(errs), max(errs), abs(off)
    best = min(cands, key=misses)
    return float(best), misses(best)[1]
