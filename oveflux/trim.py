"""Shrink per pass of the loop at a trim code.

The shrink per pass is the least-squares slope of the pulse width at N2 over the passes where the
width no longer depends on how the pulse entered.
"""
import math


class TrimError(RuntimeError):
    """A run that failed or printed what cannot be read."""


def bits(code):
    """TRIM0..TRIM4 levels (0 or 1) of a code."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
        raise TrimError(f"trim code {code!r} is not an integer from 0 to 31")
    return [(code >> k) & 1 for k in range(5)]


def shrink_per_pass(widths):
    """Shrink per pass (s) from {pass: width (s)}: minus the least-squares slope."""
    if len(widths) < 3:
        raise TrimError(f"need at least 3 pass widths, got {len(widths)}")
    points = []
    for n, w in sorted(widths.items()):
        if isinstance(w, bool) or not isinstance(w, (int, float)) or not math.isfinite(w) or w <= 0:
            raise TrimError(f"width at pass {n} is not a positive number: {w!r}")
        points.append((float(n), float(w)))
    mean_n = sum(n for n, _ in points) / len(points)
    mean_w = sum(w for _, w in points) / len(points)
    sxx = sum((n - mean_n) ** 2 for n, _ in points)
    sxy = sum((n - mean_n) * (w - mean_w) for n, w in points)
    return -sxy / sxx
