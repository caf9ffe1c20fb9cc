"""Known-answer tests of oveflux.modelfit (the model's parameters from block-bench figures)."""
import pytest

from oveflux import modelfit as fit


def test_gain_of_a_known_line():
    vin = [-0.1, -0.05, 0.0, 0.05, 0.1]
    assert fit.gain(vin, [10.2 * v + 0.003 for v in vin]) == pytest.approx(10.2)
    assert fit.gain(vin[::-1], [0.98 * v for v in vin[::-1]]) == pytest.approx(0.98)
    with pytest.raises(fit.FitError):
        fit.gain(vin, [-v for v in vin])
    with pytest.raises(fit.FitError):
        fit.gain([0.1, 0.1], [1.0, 1.0])
    with pytest.raises(fit.FitError):
        fit.gain(vin, [0.0, "x", 0.0, 0.0, 0.0])


def test_split_law_recovers_its_coefficients():
    v = [-0.12, -0.1, -0.05, 0.0, 0.05, 0.1, 0.12]
    k1, k3, resid = fit.split_law(v, [0.97 * a - 2.5 * a ** 3 for a in v])
    assert k1 == pytest.approx(0.97) and k3 == pytest.approx(-2.5) and resid < 1e-12
    with pytest.raises(fit.FitError):
        fit.split_law(v, [-0.97 * a for a in v])
    with pytest.raises(fit.FitError):
        fit.split_law(v[:2], [0.0, 0.0])


def test_split_sign_and_bad_currents():
    assert fit.split(11e-6, 9e-6) == pytest.approx(0.1)
    assert fit.split(9e-6, 11e-6) == pytest.approx(-0.1)
    for bad in ((0.0, 1e-5), (-1e-6, 1e-5), (float("nan"), 1e-5), (None, 1e-5)):
        with pytest.raises(fit.FitError):
            fit.split(*bad)


def test_split_x_holds_at_the_turning_point_and_the_limit():
    assert fit.split_x(0.1, 1.0, -2.0, 0.3) == pytest.approx(0.098)
    assert fit.split_x(-0.1, 1.0, -2.0, 0.3) == pytest.approx(-0.098)
    # the cubic turns at sqrt(1/6) = 0.408 V, where x = 0.272
    assert fit.split_x(1.0, 1.0, -2.0, 0.3) == pytest.approx(0.2722, abs=1e-4)
    assert fit.split_x(-1.0, 1.0, -2.0, 0.25) == pytest.approx(-0.25)


def test_comparator_delay_of_a_known_law():
    vref, d0a, d0b, d1 = 0.8, 1.5e-9, 1.7e-9, 0.06
    sa = [3.0e7, 3.3e7, 3.6e7, 3.9e7]
    sb = [3.9e7, 3.6e7, 3.3e7, 3.0e7]
    ta = [vref / s + d0a + d1 / s for s in sa]
    tb = [vref / s + d0b + d1 / s for s in sb]
    (a, b), d, resid = fit.comparator_delay(vref, ta, tb, sa, sb)
    assert a == pytest.approx(d0a, rel=1e-6) and b == pytest.approx(d0b, rel=1e-6)
    assert d == pytest.approx(d1, rel=1e-6) and resid < 1e-15
    # the sides swapped give the delays swapped
    (a2, b2), _, _ = fit.comparator_delay(vref, tb, ta, sb, sa)
    assert a2 == pytest.approx(d0b, rel=1e-6) and b2 == pytest.approx(d0a, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.comparator_delay(vref, ta, tb, [3e7] * 4, [3e7] * 4)
    with pytest.raises(fit.FitError):
        fit.comparator_delay(vref, ta, tb, [3e7, -3e7, 3e7, 3e7], sb)
    with pytest.raises(fit.FitError):
        fit.comparator_delay(vref, ta[:3], tb, sa, sb)


def _loop(w_in, n, dw0=30e-12, dw1=0.002, first=25e-12):
    """Widths at N2 of n passes of a loop whose shrink is dw0 + dw1 u, the first pass less."""
    u = [w_in, w_in - first]
    while len(u) < n:
        u.append(u[-1] - (dw0 + dw1 * u[-1]))
    return [w + 0.4e-9 for w in u]          # N2 carries a constant entry offset


def test_pass_table_of_a_known_loop():
    widths = _loop(8e-9, 120)
    (ku, ka), resid = fit.pass_table(8e-9, widths, knots=16)
    assert len(ku) == 16 and all(a < b for a, b in zip(ku, ku[1:]))
    # the top knot is the entry with N - 1/2 passes ahead, the next is pass 1
    assert ku[-1] == pytest.approx(8e-9) and ka[-1] == pytest.approx(119.5)
    assert ku[-2] == pytest.approx(8e-9 - 25e-12) and ka[-2] == pytest.approx(118.5)
    assert ka[0] == pytest.approx(0.5) and 0 < resid < 0.05
    # with w_min the knots cover the wider passes and the last pass stays the end
    (ku2, ka2), _ = fit.pass_table(8e-9, widths, knots=16, w_min=5e-9)
    assert ka2[0] == pytest.approx(0.5) and ku2[1] >= 5e-9 and ku2[2] - ku2[1] < ku[2] - ku[1]
    growing = [6e-9 + k * 10e-12 for k in range(20)]
    with pytest.raises(fit.FitError):
        fit.pass_table(6e-9, growing)
    with pytest.raises(fit.FitError):
        fit.pass_table(8e-9, widths[:5])
    with pytest.raises(fit.FitError):
        fit.pass_table(8e-9, widths[:10] + ["x"] + widths[11:])


def test_count_follows_the_passes_ahead():
    table = ([1e-9, 5e-9], [0.5, 100.5])        # 40 ps a pass
    assert fit.passes_ahead(3e-9, table) == pytest.approx(50.5)
    assert fit.count(3e-9, table) == 51
    assert fit.count(3.03e-9, table) == 52
    # beyond the knots the end segments carry on, and nothing counts below the end
    assert fit.passes_ahead(6e-9, table) == pytest.approx(125.5)
    assert fit.count(0.5e-9, table) == 0


def test_end_offset_fits_the_counts():
    table = ([1e-9, 5e-9], [0.5, 100.5])
    # counts of 51 at 50.5 and 52 at 50.8 passes ahead: every offset in (0.2, 0.5] fits, zero not
    runs = [(3e-9, 51), (3.012e-9, 52)]
    off, worst = fit.end_offset(runs, table)
    assert worst == 0 and 0.2 < off <= 0.5 and off == pytest.approx(0.2, abs=0.01)
    assert fit.end_offset(runs[::-1], table)[0] == pytest.approx(off)
    assert fit.end_offset([(3e-9, 51)], table) == (0.0, 0)
    # a run off by two counts is reported, not hidden
    _, worst = fit.end_offset(runs + [(3e-9, 53)], table)
    assert worst >= 1
    with pytest.raises(fit.FitError):
        fit.end_offset([(3e-9, 0)], table)
    with pytest.raises(fit.FitError):
        fit.end_offset([], table)
