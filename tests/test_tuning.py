import json
import math
import os

import pytest

from holm import tuning
from holm.tuning import (TuningError, band_figures, code_steps, coverage, gate_max, kvco_flatness,
                         load_curves, nearest_code, pushing)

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


def test_quadratic_slope_is_exact():
    curve = [[v, 1.9 + 0.2 * (v - 0.4) - 0.1 * (v - 0.4) ** 2] for v in VTUNE]
    figures = band_figures({0: curve}, target_ghz=1.95)
    vtune = figures["vtune_lock_v"]
    assert figures["kvco_mhz_v"] == pytest.approx(1000 * (0.2 - 0.2 * (vtune - 0.4)), rel=2e-3)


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


# KVCO FLATNESS
FINE = [round(0.50 + 0.05 * index, 2) for index in range(15)]


def test_flatness_of_a_straight_line():
    figures = kvco_flatness([[v, 2.0 + 0.1 * v] for v in FINE], 0.55, 1.15)
    assert figures["kvco_mean_mhz_v"] == pytest.approx(100.0)
    assert figures["kvco_flat_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_flatness_of_a_parabola_in_both_senses(sign):
    # slope 100 * (1 + sign * 0.2 * (v - 0.85)); mean over 0.55 to 1.15 is 100,
    # so the worst departure is sign * 6 % at 1.15 (and -sign * 6 % at 0.55)
    curve = [[v, 2.0 + 0.1 * (v - 0.85) + sign * 0.01 * (v - 0.85) ** 2] for v in FINE]
    figures = kvco_flatness(curve, 0.55, 1.15)
    assert figures["kvco_mean_mhz_v"] == pytest.approx(100.0)
    assert abs(figures["kvco_flat_pct"]) == pytest.approx(6.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_flatness_keeps_the_sign_of_a_step(sign):
    # a 1 MHz step centred on 0.85 V lifts (or sinks) the local slope there by
    # 10 MHz/V and the chord by 1/0.6 MHz/V
    curve = [[v, 2.0 + 0.1 * v] for v in FINE]
    middle = FINE.index(0.85)
    for index in range(middle, len(FINE)):
        curve[index][1] += sign * 1e-3 * (1 if index > middle else 0.5)
    figures = kvco_flatness(curve, 0.55, 1.15)
    assert figures["kvco_flat_pct"] == pytest.approx(100 * ((100 + sign * 10) / (100 + sign / 0.6) - 1))


def test_flatness_needs_samples_beyond_the_range():
    with pytest.raises(TuningError, match="beyond"):
        kvco_flatness([[v, 2.0 + 0.1 * v] for v in FINE if v >= 0.55], 0.55, 1.15)


def test_flatness_takes_the_nearest_samples_as_its_ends():
    # measured levels fall a few millivolts short of the source's
    curve = [[v - 0.006, 2.0 + 0.1 * v + 0.01 * (v - 0.85) ** 2] for v in FINE]
    figures = kvco_flatness(curve, 0.55, 1.15)
    assert figures["kvco_mean_mhz_v"] == pytest.approx(100.0)
    assert abs(figures["kvco_flat_pct"]) == pytest.approx(6.0)


def test_flatness_needs_samples_at_the_ends():
    with pytest.raises(TuningError, match="no samples"):
        kvco_flatness([[v, 2.0 + 0.1 * v] for v in FINE], 0.575, 1.15)


def test_flatness_of_a_falling_curve_raises():
    with pytest.raises(TuningError, match="does not rise"):
        kvco_flatness([[v, 2.0 - 0.1 * v] for v in FINE], 0.55, 1.15)


# CODE STEPS
def test_code_steps_of_a_unit_array():
    # amplitude in proportion to the conductance of 20 + code units
    figures = code_steps([0.01 * (20 + code) for code in range(64)])
    assert figures["code_step_max_pct"] == pytest.approx(5.0)
    assert figures["code_step_max_at"] == 0
    assert figures["code_step_min_pct"] == pytest.approx(100 / 82)
    assert figures["code_step_min_at"] == 62


@pytest.mark.parametrize("code", [5, 40])
def test_code_steps_find_a_reversal_anywhere(code):
    amplitudes = [0.01 * (20 + index) for index in range(64)]
    amplitudes[code + 1] = amplitudes[code] * 0.9
    figures = code_steps(amplitudes)
    assert figures["code_step_min_pct"] == pytest.approx(-10.0)
    assert figures["code_step_min_at"] == code


def test_code_steps_leave_out_codes_below_the_floor():
    # no oscillation up to code 9, then 0.2 V rising by 0.01 V a code
    amplitudes = [1e-4] * 10 + [0.2 + 0.01 * index for index in range(54)]
    figures = code_steps(amplitudes, floor=0.35)
    assert figures["code_step_max_at"] == 25
    assert figures["code_step_max_pct"] == pytest.approx(100 * 0.01 / 0.35)
    assert code_steps(amplitudes)["code_step_max_pct"] > 1000


@pytest.mark.parametrize("amplitudes", [[0.5] * 63, [0.5] * 65, [0.5] * 63 + [math.nan], [0.5] * 63 + [-0.1]])
def test_code_steps_refuse_a_short_or_garbled_sweep(amplitudes):
    with pytest.raises(TuningError):
        code_steps(amplitudes)


def test_code_steps_refuse_a_sweep_that_never_reaches_the_floor():
    with pytest.raises(TuningError, match="no code"):
        code_steps([0.1] * 64, floor=0.35)


def test_nearest_code():
    amplitudes = [0.01 * (20 + code) for code in range(64)]
    assert nearest_code(amplitudes, 0.6) == 40
    assert nearest_code(amplitudes, 0.604) == 40
    assert nearest_code(amplitudes, 0.606) == 41
    with pytest.raises(TuningError):
        nearest_code([], 0.6)


# PUSHING AND GATE VOLTAGE
def test_pushing_sign_and_scale():
    assert pushing(1.45, 2.000e9, 1.55, 2.0005e9) == pytest.approx(5.0)
    assert pushing(1.45, 2.0005e9, 1.55, 2.000e9) == pytest.approx(-5.0)
    with pytest.raises(TuningError):
        pushing(1.55, 2.0e9, 1.45, 2.0e9)
    with pytest.raises(TuningError):
        pushing(1.45, math.nan, 1.55, 2.0e9)


@pytest.mark.parametrize("swap", [False, True])
def test_gate_max_finds_the_worst_device_in_both_orders(swap):
    phase = [0.0, 1.57, 3.14, 4.71]
    gate_low = [1.0 + 0.3 * math.sin(x) for x in phase]
    gate_high = [1.5 + 0.35 * math.sin(x) for x in phase]
    channel = [0.4] * 4
    bulk = [0.0] * 4
    devices = {"low": (gate_low, [channel, bulk]), "high": (gate_high, [channel, bulk])}
    if swap:
        devices = dict(reversed(list(devices.items())))
    worst, where = gate_max(devices)
    assert where == "high"
    assert worst == pytest.approx(1.85, abs=1e-3)


def test_gate_max_counts_a_negative_gate_voltage():
    worst, where = gate_max({"switch": ([0.0, 0.0], [[1.2, 1.9]])})
    assert worst == pytest.approx(1.9)


@pytest.mark.parametrize("devices", [{}, {"a": ([1.0, 1.1], [])}, {"a": ([1.0, 1.1], [[0.0]])},
                                     {"a": ([1.0, math.nan], [[0.0, 0.0]])}])
def test_gate_max_refuses_missing_waveforms(devices):
    with pytest.raises(TuningError):
        gate_max(devices)


# CORE COVERAGE MARGIN
@pytest.mark.parametrize("low, high, expected", [(1.90, 2.20, 50.0), (1.80, 2.07, 20.0), (1.96, 2.20, -10.0),
                                                 (1.80, 2.04, -10.0)])
def test_coverage_margin_takes_the_nearer_end(low, high, expected):
    margin = tuning.coverage_margin_mhz({"f_low_ghz": low, "f_high_ghz": high})
    assert margin == pytest.approx(expected, abs=1e-9)


def test_coverage_margin_needs_both_ends():
    with pytest.raises(KeyError):
        tuning.coverage_margin_mhz({"f_low_ghz": 1.9})
