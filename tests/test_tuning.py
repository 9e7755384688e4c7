import json
import math
import os

import pytest

from holm.tuning import TuningError, band_figures, coverage, load_curves

CASES = os.path.join(os.path.dirname(__file__), "cases")
VTUNE = [0.40, 0.60, 0.85, 1.10, 1.30]


def linear(offset, slope=0.1):
    return [[v, offset + slope * (v - 0.40)] for v in VTUNE]


def three_bands():
    # each band spans 0.09 GHz, centres 2.045, 2.000, 1.955 GHz
    return {0: linear(2.0), 1: linear(1.955), 2: linear(1.91)}


# FIGURES
def test_linear_bands():
    figures = band_figures(three_bands())
    assert figures["f_low_ghz"] == pytest.approx(1.91)
    assert figures["f_high_ghz"] == pytest.approx(2.09)
    assert figures["overlap_min_pct"] == pytest.approx(50.0)
    assert figures["band_range_min_pct"] == pytest.approx(100 * 0.09 / 2.045)
    assert figures["lock_band"] == 1
    assert figures["vtune_lock_v"] == pytest.approx(0.85)
    assert figures["kvco_mhz_v"] == pytest.approx(100.0)
    assert figures["kvco_flat_pct"] == pytest.approx(0.0, abs=1e-9)


def test_quadratic_slope_is_exact():
    curve = [[v, 1.9 + 0.2 * (v - 0.4) - 0.1 * (v - 0.4) ** 2] for v in VTUNE]
    figures = band_figures({0: curve}, target_ghz=1.95)
    vtune = figures["vtune_lock_v"]
    assert figures["kvco_mhz_v"] == pytest.approx(1000 * (0.2 - 0.2 * (vtune - 0.4)), rel=2e-3)


def test_kvco_flatness_of_an_s_curve():
    # slope 100 MHz/V at vmid, chord from 0.60 to 1.10 at 93.75 MHz/V
    grid = [0.40 + 0.05 * index for index in range(19)]
    curve = [[v, 2.0 + 0.1 * (v - 0.85) - 0.1 * (v - 0.85) ** 3] for v in grid]
    figures = band_figures({0: curve})
    assert figures["vtune_lock_v"] == pytest.approx(0.85)
    assert figures["kvco_mhz_v"] == pytest.approx(100.0, rel=0.005)
    assert figures["kvco_secant_mhz_v"] == pytest.approx(93.75)
    assert figures["kvco_flat_pct"] == pytest.approx(100 * (93.75 / figures["kvco_mhz_v"] - 1))
    assert -6.5 < figures["kvco_flat_pct"] < -5.5


def test_lock_band_nearest_vmid():
    # 2.000 GHz at 0.75 V in band 0 and at 1.00 V in band 1
    figures = band_figures({0: linear(1.965), 1: linear(1.94)})
    assert figures["lock_band"] == 0
    assert figures["vtune_lock_v"] == pytest.approx(0.75)

    # 2.000 GHz at 0.50 V in band 0 and at 1.00 V in band 1
    figures = band_figures({0: linear(1.99), 1: linear(1.94)})
    assert figures["lock_band"] == 1
    assert figures["vtune_lock_v"] == pytest.approx(1.00)


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_overlaps_in_both_orders(swap):
    # overlap 40 % between bands 0 and 1, 20 % between bands 1 and 2
    first, second = (0.036, 0.018) if not swap else (0.018, 0.036)
    curves = {0: linear(2.0)}
    curves[1] = linear(2.0 - 0.09 + first)
    curves[2] = linear(curves[1][0][1] - 0.09 + second)
    figures = band_figures(curves, target_ghz=curves[1][2][1])
    assert figures["overlap_min_pct"] == pytest.approx(20.0)


@pytest.mark.parametrize("swap", [False, True])
def test_narrowest_range_in_both_orders(swap):
    wide, narrow = 0.1, 0.05
    fast, slow = (wide, narrow) if not swap else (narrow, wide)
    curves = {0: linear(2.0, fast), 1: linear(1.94, slow)}
    narrow_centre = 1.94 + 0.045 / 2 if not swap else 2.0 + 0.045 / 2
    figures = band_figures(curves)
    assert figures["band_range_min_pct"] == pytest.approx(100 * 0.045 / narrow_centre)


def test_gap_gives_negative_overlap():
    curves = {0: linear(2.0), 1: linear(1.89)}
    figures = band_figures(curves)
    assert figures["overlap_min_pct"] == pytest.approx(-100 * 0.02 / 0.09)


def test_string_keys_from_json():
    with open(os.path.join(CASES, "vco_curves_three_bands.json")) as handle:
        curves = json.load(handle)
    assert band_figures(curves) == band_figures(three_bands())


# MALFORMED SWEEPS
def test_swapped_band_order_raises():
    curves = three_bands()
    curves[0], curves[2] = curves[2], curves[0]
    with pytest.raises(TuningError, match="not below"):
        load_curves(curves)


def test_non_monotonic_band_raises():
    curves = three_bands()
    curves[1][3][1] = curves[1][1][1]
    with pytest.raises(TuningError, match="does not rise"):
        band_figures(curves)


def test_missing_band_raises():
    curves = three_bands()
    del curves[1]
    with pytest.raises(TuningError, match="gap"):
        band_figures(curves)


def test_nan_raises():
    curves = three_bands()
    curves[2][0][1] = math.nan
    with pytest.raises(TuningError, match="not finite"):
        band_figures(curves)


@pytest.mark.parametrize("points", [[], [[0.4, 2.0]], [[0.4, 2.0, 1.0], [0.5, 2.1, 1.0]]])
def test_short_or_garbled_curve_raises(points):
    with pytest.raises(TuningError):
        band_figures({0: points})


def test_repeated_vtune_raises():
    with pytest.raises(TuningError, match="repeated"):
        band_figures({0: [[0.4, 1.9], [0.4, 1.95], [1.3, 2.1]]})


def test_coverage_without_a_lock_band():
    figures = coverage(three_bands())
    assert figures["f_high_ghz"] == pytest.approx(2.09)
    assert "lock_band" not in figures


def test_no_band_at_target_raises():
    with pytest.raises(TuningError, match="no band"):
        band_figures(three_bands(), target_ghz=2.5)


def test_empty_sweep_raises():
    with pytest.raises(TuningError):
        band_figures({})
