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


def comparator_delay(vref, sides):
    """(d0 of each side, d1, largest residual) of t = vref/s + d0 + d1/s.

    sides: a list, one entry a side, of (crossing times s, slopes V/s) at the fields run. Each side
    gets its own d0; the slope term d1 (V) is common.
    """
    if not sides:
        raise FitError("no sides")
    vref = _numbers("vref", [vref])[0]
    rows, y = [], []
    for k, (times, slopes) in enumerate(sides):
        t = _numbers(f"side {k} times", times, 2)
        s = _numbers(f"side {k} slopes", slopes, 2)
        if len(t) != len(s):
            raise FitError(f"side {k}: times and slopes differ in length")
        if np.any(s <= 0):
            raise FitError(f"side {k}: a slope is not positive")
        for ti, si in zip(t, s):
            row = [0.0] * len(sides) + [1.0 / si]
            row[k] = 1.0
            rows.append(row)
            y.append(ti - vref / si)
    a, y = np.array(rows), np.array(y)
    if np.ptp(a[:, -1]) == 0:
        raise FitError("every slope is the same: no delay law")
    sol, *_ = np.linalg.lstsq(a, y, rcond=None)
    resid = float(np.max(np.abs(a @ sol - y)))
    return [float(d) for d in sol[:-1]], float(sol[-1]), resid


def shrink_law(w_in, widths):
    """Shrink per pass against width from one pulse's passes.

    w_in is the pulse at the loop's input (s); widths the pulse at each pass (s), first pass first.
    The width of pass k is taken as u_k = widths[k] - (widths[0] - w_in), so that u_0 = w_in.
    Returns (dw0, dw1, dw2) of dw(u) = dw0 + dw1 u + dw2 u^2 and the largest residual (s).
    """
    w_in = _numbers("w_in", [w_in])[0]
    w = _numbers("widths", widths, 8)
    u = w - (w[0] - w_in)
    du = u[:-1] - u[1:]
    a = np.column_stack([np.ones(len(du)), u[:-1], u[:-1] ** 2])
    sol, *_ = np.linalg.lstsq(a, du, rcond=None)
    resid = float(np.max(np.abs(a @ sol - du)))
    if not np.all(a @ sol > 0):
        raise FitError("the fitted shrink per pass is not positive over the widths measured")
    return (float(sol[0]), float(sol[1]), float(sol[2])), resid


def passes(w_in, law, w_dead, limit=4096):
    """Widths u_0, u_1, ... of the model's loop from u_0 = w_in while u_k > w_dead (counted)."""
    dw0, dw1, dw2 = law
    u, out = float(w_in), []
    while u > w_dead:
        out.append(u)
        if len(out) > limit:
            raise FitError(f"more than {limit} passes: the shrink law does not end")
        step = dw0 + dw1 * u + dw2 * u * u
        if not step > 0:
            raise FitError(f"the shrink per pass is {step:g} s at {u:g} s")
        u -= step
    return out


def tail_start(widths, rise=1.25):
    """Index of the first pass of the loop's tail, where the pulse collapses.

    The tail starts at the first pass in the second half of the run whose shrink exceeds rise
    times the median shrink of the first half; a run without a tail gives len(widths).
    """
    w = _numbers("widths", widths, 8)
    dw = w[:-1] - w[1:]
    half = len(dw) // 2
    ref = float(np.median(dw[:half]))
    if not ref > 0:
        raise FitError("the pulse does not shrink over the first half of the run")
    for k in range(half, len(dw)):
        if dw[k] > rise * ref:
            return k
    return len(w)


def dead_zone(runs, law):
    """(dead zone, largest count error) that fits the runs' counts best.

    runs: (w_in s, count) pairs. The model counts pass k while u_k > w_dead. The dead zone is
    chosen among the runs' own model widths for the least total count error, then the least
    largest error; among equals the middle one is kept.
    """
    seqs, counts = [], []
    for w_in, n in runs:
        w_in = _numbers("w_in", [w_in])[0]
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise FitError(f"count {n!r} is not a positive integer")
        u = [w_in]
        for _ in range(n + 8):
            step = law[0] + law[1] * u[-1] + law[2] * u[-1] ** 2
            if not step > 0:
                break
            u.append(u[-1] - step)
        seqs.append(np.array(u))
        counts.append(n)
    if not seqs:
        raise FitError("no runs")
    edges = np.unique(np.concatenate(seqs))
    cands = (edges[:-1] + edges[1:]) / 2
    best, scores = [], []
    for c in cands:
        errs = [int(np.sum(u > c)) - n for u, n in zip(seqs, counts)]
        scores.append((sum(abs(e) for e in errs), max(abs(e) for e in errs)))
    top = min(scores)
    best = [c for c, sc in zip(cands, scores) if sc == top]
    return float(best[len(best) // 2]), top[1]


def dead_zone_band(runs, law):
    """(low, high) of the dead zones that give every run its measured count.

    runs: (w_in s, count) pairs. The model counts pass k while u_k > w_dead, so a run of count n
    (n >= 1) needs u_n <= w_dead < u_(n-1) of its own sequence.
    """
    low, high = -math.inf, math.inf
    dw0, dw1, dw2 = law
    for w_in, n in runs:
        w_in = _numbers("w_in", [w_in])[0]
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise FitError(f"count {n!r} is not a positive integer")
        u = [w_in]
        for _ in range(n):
            step = dw0 + dw1 * u[-1] + dw2 * u[-1] ** 2
            if not step > 0:
                raise FitError(f"the shrink per pass is {step:g} s at {u[-1]:g} s")
            u.append(u[-1] - step)
        low, high = max(low, u[n]), min(high, u[n - 1])
    if not low < high:
        raise FitError(f"no dead zone fits every run ({low:g} to {high:g} s)")
    return low, high
