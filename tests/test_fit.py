"""Fits and tables, and their ranges."""

import pytest

from risotron import devices, fit, main_amp


def quadratic(x):
    return 1e-22 * (1 + 2 * x + 0.5 * x * x)


def test_a_quadratic_is_recovered():
    curve = fit.Polynomial([(x / 10, quadratic(x / 10)) for x in range(2, 10)])
    assert curve(0.55) == pytest.approx(quadratic(0.55), rel=1e-9)
    assert curve.residual < 1e-9


@pytest.mark.parametrize("x", [0.2 - 1e-6, 0.9 + 1e-6])
def test_just_outside_the_fitted_range_is_refused(x):
    curve = fit.Polynomial([(k / 10, quadratic(k / 10)) for k in range(2, 10)])
    assert curve(0.2) > 0 and curve(0.9) > 0
    with pytest.raises(fit.RangeError, match="outside the fitted range"):
        curve(x)


def test_a_fit_just_past_its_tolerance_fails():
    # one point 6% off a straight line cannot be met within 5% by a straight line through all
    points = [(x / 10, 1.0) for x in range(1, 8)] + [(0.8, 1.12)]
    with pytest.raises(fit.FitError, match="residual"):
        fit.Polynomial(points, degree=1, tolerance=0.05)
    assert fit.Polynomial(points, degree=1, tolerance=0.08).residual < 0.08


@pytest.mark.parametrize("points", [[(0.1, 1.0), (0.2, 1.0), (0.3, 1.0)], [(0.1, 1.0), (0.2, -1.0), (0.3, 1.0), (0.4, 1.0)],
                                    [(0.1, 1.0), (0.2, float("nan")), (0.3, 1.0), (0.4, 1.0)]])
def test_too_few_or_bad_points_fail(points):
    with pytest.raises(fit.FitError):
        fit.Polynomial(points)


def test_curve_interpolates_in_log_and_keeps_its_span():
    curve = fit.Curve([(1e-6, 1.0), (1e-4, 3.0)])
    assert curve(1e-5) == pytest.approx(2.0)
    for x in (0.99e-6, 1.01e-4):
        with pytest.raises(fit.RangeError):
            curve(x)
    with pytest.raises(fit.FitError, match="strictly increasing"):
        fit.Curve([(1e-6, 1.0), (1e-6, 2.0)])


def synthetic_table():
    """An hv PMOS table whose K is quadratic in Vov, from a square law with Id = 10 uA/V2 (W/L) Vov^2 / 2."""
    points = []
    for length in (8.0, 16.0):
        for k in range(12):
            vov = 0.1 + 0.08 * k
            current = 10e-6 / 2 * (20 / length) * vov ** 2
            gm = 2 * current / vov
            flicker = quadratic(vov) * gm ** 2 / (20e-6 * length * 1e-6 * devices.FREQUENCY)
            points.append(devices.MosPoint(length, 20.0, 0.7 + vov, current, gm, flicker, 4e-21 * gm))
    return devices.MosTable("pmos", "tt", points, 27)


def test_table_refers_the_fitted_flicker():
    table = synthetic_table()
    assert table.coefficient.low == pytest.approx(0.18)
    # 20 um by 8 um at Vov = 0.5 V: Id = 5 uA/V2 x 2.5 x 0.25
    current = 10e-6 / 2 * (20 / 8) * 0.25
    found = table.input_noise(20.0, 8.0, current, 1e-3)
    assert found["vov"] == pytest.approx(0.5, rel=1e-3)
    gm = 2 * current / 0.5
    expected = quadratic(0.5) * gm ** 2 / (20e-6 * 8e-6 * 1e3 * 1e-6)
    assert found["flicker"] == pytest.approx(expected, rel=1e-3)


def test_table_refuses_a_vov_just_outside_the_fit():
    table = synthetic_table()
    high = table.coefficient.high
    # a current whose Vov is 1% above the highest fitted one, still inside the Vgs table
    current = 10e-6 / 2 * (20 / 8) * (high * 1.01) ** 2
    with pytest.raises(fit.RangeError):
        table.input_noise(20.0, 8.0, current, 1e-3)
    low = table.coefficient.low
    current = 10e-6 / 2 * (20 / 8) * (low * 0.99) ** 2
    with pytest.raises(fit.RangeError, match="flicker coefficient"):
        table.input_noise(20.0, 8.0, current, 1e-3)


def test_table_refuses_an_uncharacterised_length():
    with pytest.raises(fit.RangeError, match="not one of the characterised"):
        synthetic_table().operating_point(20.0, 12.0, 1e-6)


@pytest.mark.parametrize("predicted, simulated, passes", [
    (1.099, 1.0, True), (0.901, 1.0, True), (1.0, 1.099, True), (1.0, 0.91, True),
    (1.101, 1.0, False), (0.899, 1.0, False), (1.0, 1.125, False), (1.0, 0.9, False),
])
def test_tolerance_both_orders(predicted, simulated, passes):
    miss = main_amp.compare("figure", predicted, simulated)
    assert (miss is None) == passes
    if not passes:
        assert f"{predicted:.4g}" in miss and f"{simulated:.4g}" in miss


@pytest.mark.parametrize("predicted, simulated", [(float("nan"), 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, float("inf"))])
def test_tolerance_refuses_garbled_figures(predicted, simulated):
    with pytest.raises(main_amp.ConfirmError):
        main_amp.compare("figure", predicted, simulated)
