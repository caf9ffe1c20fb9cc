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


def test_comparator_delay_of_a_known_law():
    vref, d0a, d0b, d1 = 0.8, 1.5e-9, 1.7e-9, 0.06
    slopes_a = [3.0e7, 3.3e7, 3.6e7]
    slopes_b = [3.6e7, 3.3e7, 3.0e7]
    ta = [vref / s + d0a + d1 / s for s in slopes_a]
    tb = [vref / s + d0b + d1 / s for s in slopes_b]
    (a, b), d, resid = fit.comparator_delay(vref, [(ta, slopes_a), (tb, slopes_b)])
    assert a == pytest.approx(d0a, rel=1e-6) and b == pytest.approx(d0b, rel=1e-6)
    assert d == pytest.approx(d1, rel=1e-6) and resid < 1e-15
    # the sides swapped give the delays swapped
    (a2, b2), _, _ = fit.comparator_delay(vref, [(tb, slopes_b), (ta, slopes_a)])
    assert a2 == pytest.approx(d0b, rel=1e-6) and b2 == pytest.approx(d0a, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.comparator_delay(vref, [(ta, [3e7, 3e7, 3e7]), (tb, [3e7, 3e7, 3e7])])
    with pytest.raises(fit.FitError):
        fit.comparator_delay(vref, [(ta, [3e7, -3e7, 3e7])])


def test_shrink_law_of_a_known_loop():
    law = (30e-12, 0.002, 0.0)
    u = [6e-9]
    while len(u) < 60:
        u.append(u[-1] - (law[0] + law[1] * u[-1]))
    # the widths at N2 carry a constant entry offset of 0.4 ns
    (a, b, c), resid = fit.shrink_law(6e-9, [w + 0.4e-9 for w in u])
    assert a == pytest.approx(30e-12, rel=1e-4) and b == pytest.approx(0.002, rel=1e-3)
    assert abs(c) < 1e3 and resid < 1e-15
    growing = [6e-9 + k * 10e-12 for k in range(20)]
    with pytest.raises(fit.FitError):
        fit.shrink_law(6e-9, growing)
    with pytest.raises(fit.FitError):
        fit.shrink_law(6e-9, u[:5])


def test_passes_and_dead_zone_band():
    law = (50e-12, 0.0, 0.0)
    assert len(fit.passes(1.0e-9, law, 0.52e-9)) == 10
    assert len(fit.passes(1.03e-9, law, 0.52e-9)) == 11
    # counts of 10 from 1.0 ns and 11 from 1.02 ns bound the dead zone to 0.50-0.52 ns
    low, high = fit.dead_zone_band([(1.0e-9, 10), (1.02e-9, 11)], law)
    assert low == pytest.approx(0.50e-9) and high == pytest.approx(0.52e-9)
    low2, high2 = fit.dead_zone_band([(1.02e-9, 11), (1.0e-9, 10)], law)
    assert (low2, high2) == pytest.approx((low, high))
    with pytest.raises(fit.FitError):
        fit.dead_zone_band([(1.0e-9, 10), (1.0e-9, 12)], law)
    with pytest.raises(fit.FitError):
        fit.dead_zone_band([(1.0e-9, 0)], law)
    with pytest.raises(fit.FitError):
        fit.passes(1e-9, (-1e-12, 0.0, 0.0), 0.5e-9)


def test_tail_start_finds_the_collapse():
    widths = [8e-9 - 30e-12 * k for k in range(40)]
    for extra in (60e-12, 200e-12, 900e-12):
        widths.append(widths[-1] - extra)
    assert fit.tail_start(widths) == 39
    assert fit.tail_start(widths[:40]) == 40
    with pytest.raises(fit.FitError):
        fit.tail_start([8e-9 + 30e-12 * k for k in range(40)])


def test_dead_zone_fits_the_counts():
    law = (50e-12, 0.0, 0.0)
    # a loop whose threshold is 0.51 ns counts 10 from 1.0 ns and 11 from 1.02 ns and 1.04 ns
    runs = [(1.0e-9, 10), (1.02e-9, 11), (1.04e-9, 11)]
    w_dead, worst = fit.dead_zone(runs, law)
    assert 0.50e-9 < w_dead < 0.52e-9 and worst == 0
    assert fit.dead_zone(runs[::-1], law)[0] == pytest.approx(w_dead)
    # one run off by a count is reported, not hidden
    _, worst = fit.dead_zone(runs + [(1.0e-9, 12)], law)
    assert worst >= 1
    with pytest.raises(fit.FitError):
        fit.dead_zone([(1.0e-9, 0)], law)
    with pytest.raises(fit.FitError):
        fit.dead_zone([], law)
