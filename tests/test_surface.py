import math

import numpy as np
import pytest

from ufleak import leakage, surface


def synthetic(function):
    """A one-state, four-rail design run whose rails follow function(vdd, temp, k)."""
    points = []
    for band, (vdd, temp, k) in surface.design_points():
        value = function(vdd, temp, k)
        points.append({"band": band, "vdd": vdd, "temp": temp, "k": k,
                       "states": {"A": {"VPWR": value, "VPB": value / 10, "VGND": value, "VNB": 0.0}}})
    return {"cell": "test", "process": "tt", "points": points}


def law(vdd, temp, k):
    return 1e-12 * math.exp(0.04 * temp + 2 * vdd - 8 * (k - 1))


def test_exponential_law_is_fitted_closely():
    model = surface.fit(synthetic(law))
    for vdd, temp, k in [(1.7, 10.0, 1.02), (1.9, 100.0, 1.06), (1.62, -35.0, 1.0)]:
        assert surface.predict(model, "A", vdd, temp, k) == pytest.approx(1.1 * law(vdd, temp, k), rel=1e-3)


def test_rail_below_floor_everywhere_is_dropped():
    model = surface.fit(synthetic(law))
    for band in model["bands"]:
        assert band["states"]["A"]["VNB"]["dropped"]
        assert band["states"]["A"]["VNB"]["floored"] == 13
    assert surface.predict_rail(model, "A", "VNB", 1.8, 25.0) == 0.0


def test_negative_and_zero_rail_values_are_floored():
    """DR-3: wrong-sign round-off and zero are floored, never a NaN fit."""
    data = synthetic(law)
    band_points = [point for point in data["points"] if point["band"] == 0]
    band_points[0]["states"]["A"]["VPWR"] = -3.47e-18
    band_points[1]["states"]["A"]["VPWR"] = 0.0
    model = surface.fit(data)
    entry = model["bands"][0]["states"]["A"]["VPWR"]
    assert entry["floored"] == 2 and not entry["dropped"]
    assert all(math.isfinite(value) for value in entry["coefficients"])


def test_nan_current_fails_the_fit():
    data = synthetic(law)
    data["points"][5]["states"]["A"]["VPB"] = float("nan")
    with pytest.raises(surface.FitError, match="not finite"):
        surface.fit(data)


def test_too_few_points_fail():
    data = synthetic(law)
    data["points"] = [point for point in data["points"] if not (point["band"] == 2)] + \
        [point for point in data["points"] if point["band"] == 2][:9]
    with pytest.raises(surface.FitError, match="fewer than ten"):
        surface.fit(data)


def test_non_finite_prediction_fails():
    model = surface.fit(synthetic(law))
    model["bands"][1]["states"]["A"]["VPWR"]["coefficients"][0] = 1e6
    with pytest.raises(surface.FitError, match="not finite"):
        surface.predict(model, "A", 1.8, 25.0)


def test_bound_just_past_and_nan():
    assert surface.within(100e-12, 105e-12)
    assert not surface.within(100e-12, 105.01e-12)
    assert surface.within(10e-12, 9.5e-12)
    assert surface.within(1e-14, 1.0e-12 + 1e-14)
    assert not surface.within(1e-14, 1.02e-12 + 1e-14)
    assert not surface.within(float("nan"), 1e-12)
    assert not surface.within(1e-12, float("nan"))
    assert surface.ratio_to_bound(float("nan"), 1e-12) == math.inf


def test_terms_are_the_full_quadratic():
    row = surface.terms([(2.0, 3.0, 5.0)])[0]
    assert row.tolist() == [1, 2, 3, 5, 4, 9, 25, 6, 10, 15]
    assert np.linalg.matrix_rank(surface.terms(surface.box_behnken())) == 10
